* duitune loop circuit: core, next stage, search logic in d_cosim and the search tone, timed by the
* deck's parameters fref, tpd, twake and tq2
.include analog/duitune_biquad.spice
.include analog/duitune_core.spice
.include benches/next_stage.spice
.include benches/code_lines.spice

* supplies ramp up in 0.5 us, so the run starts from a real power-on rather than an operating point
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})

* reference through 200 ohm and 50 ff of wire, first rising edge half a period in; enable through a
* kit cell
vrefs refsource 0 pulse(0 {vddd} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rref refsource ref 200
cref ref 0 50f
vens ens 0 pwl(0 {vddd} {tpd-1n} {vddd} {tpd} 0 {twake-1n} 0 {twake} {vddd})
xben en ens vddd 0 sg13g2_buf_1

* search tone: a sine in phase with ref, 60 mvpp differential, through 5 kohm a side, while the
* logic asks for it; the bench applies it again from power-down on for the wake-up
vwake wake 0 pwl(0 0 {tpd-1n} 0 {tpd} 1)
bgate gate 0 v = v(tone)/{vddd} + v(wake)
ecm cm 0 vdda 0 0.5
btp inpx cm v = {vpp/4}*v(gate)*sin(2*pi*{fref}*(time-{0.5/fref+0.5n}))
btn innx cm v = {-vpp/4}*v(gate)*sin(2*pi*{fref}*(time-{0.5/fref+0.5n}))
rinp inpx inp 5k
rinn innx inn 5k

* logic inputs: reset until 0.6 us, then start held high, so the search begins at the first edge
* at which the logic is ready; q_code 3 (q 5) for the search and ring-down, then 1 (q 2) for wake-up
vrst rsts 0 pwl(0 0 0.6u 0 0.601u {vddd})
vstart starts 0 pwl(0 0 0.65u 0 0.651u {vddd})
vq2 qc2 0 0
vq1 qc1 0 pwl(0 {vddd} {tq2} {vddd} {tq2+1n} 0)
vq0 qc0 0 {vddd}
aadc [ref rsts starts en qc2 qc1 qc0 dec] [dclk drst dstart den dq2 dq1 dq0 ddec] tologic
.model tologic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* search logic
alogic [dclk drst dstart den dq2 dq1 dq0 ddec]
+ [dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1
+ dqs10 dqs5 dqs3 dqs2 dqs1 dtr4 dtr3 dtr2 dtr1 dtr0 dtone dsfall dsen dbusy ddone drange dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl
.model ctrl d_cosim delay=1e-12 simulation="ivlng" sim_args=["$ROOT/build/rtl/duitune_cosim.vvp"]

* logic outputs through kit cells; code[1] and code[0] drive the half and quarter slices
adac [dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1
+ dqs10 dqs5 dqs3 dqs2 dqs1 dtr4 dtr3 dtr2 dtr1 dtr0 dtone dsfall dsen ddone drange dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [at31 at30 at29 at28 at27 at26 at25 at24 at23 at22 at21 at20 at19 at18 at17 at16 at15 at14 at13 at12 at11 at10 at9 at8 at7 at6 at5 at4 at3 at2 at1
+ aqs10 aqs5 aqs3 aqs2 aqs1 atr4 atr3 atr2 atr1 atr0 tone asfall asen done range c6 c5 c4 c3 c2 c1 c0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
xlines
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15 at16
+ at17 at18 at19 at20 at21 at22 at23 at24 at25 at26 at27 at28 at29 at30 at31 c1 c0
+ vddd 0 code_lines
xbq1 qsel1 aqs1 vddd 0 sg13g2_buf_1
xbq2 qsel2 aqs2 vddd 0 sg13g2_buf_1
xbq3 qsel3 aqs3 vddd 0 sg13g2_buf_1
xbq5 qsel5 aqs5 vddd 0 sg13g2_buf_1
xbq10 qsel10 aqs10 vddd 0 sg13g2_buf_1
xbsen sen asen vddd 0 sg13g2_buf_1
xbsf sfall asfall vddd 0 sg13g2_buf_1
xbtr4 trim4 atr4 vddd 0 sg13g2_buf_1
xbtr3 trim3 atr3 vddd 0 sg13g2_buf_1
xbtr2 trim2 atr2 vddd 0 sg13g2_buf_1
xbtr1 trim1 atr1 vddd 0 sg13g2_buf_1
xbtr0 trim0 atr0 vddd 0 sg13g2_buf_1

xcore vdda vddd 0 inp inn bpp bpn ref en
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ qsel1 qsel2 qsel3 qsel5 qsel10 sen sfall trim4 trim3 trim2 trim1 trim0 dec vcm duitune_core

* next stage
xnext bpp bpn vdda 0 next_stage
