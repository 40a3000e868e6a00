* duitune first decision: bit 6's trial (code 64, 16 slices, q 1) against a 2 mhz reference and its sine tone
.include analog/duitune_biquad.spice
.include analog/duitune_core.spice
.include benches/next_stage.spice
.include benches/code_lines.spice
.include benches/control_drivers.spice
* gmin stepping converges from these guesses; the floating sources of unused pairs need rshunt
.option rshunt=1e12 klu noopiter
.nodeset v(bpp)=0.6 v(bpn)=0.6 v(xcore.n2p)=0.6 v(xcore.n2n)=0.6 v(vcm)=0.6 v(xcore.vdum)=0.6
+ v(xcore.vbn)=0.26 v(xcore.vbn_q)=0.18 v(xcore.vbp_q)=0.86 v(xcore.vbn_cmfb)=0.26
+ v(xcore.vbp_cm1)=0.75 v(xcore.vbp_cm2)=0.75
.param code=16 vpp=0.06 fref=2e6 tref=250.5n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* search tone: 60 mvpp differential sine in phase with ref, through 5 kohm a side, scaled by the
* logic's tone request; it runs from t = 0 with its phase set, because a start at 250 ns stopped
* the fast_hot run on a time step too small
ecm cm 0 vdda 0 0.5
xbtone tone vddd vddd 0 sg13g2_buf_1
btp inpx cm v = {vpp/4}*v(tone)/{vddd}*sin(2*pi*{fref}*(time-{tref}))
btn innx cm v = {-vpp/4}*v(tone)/{vddd}*sin(2*pi*{fref}*(time-{tref}))
rinp inpx inp 5k
rinn innx inn 5k

* control pins through kit cells, the slicer clocked on ref's rising edges
xbias vddd en qsel1 qsel2 qsel3 qsel5 qsel10 vddd 0 bias_drivers q=1 level={vddd}
xslicer sen sfall trim4 trim3 trim2 trim1 trim0 vddd 0 slicer_drivers sense=1 level={vddd}

* 2 mhz reference through 200 ohm and 50 ff of wire
vrefs refsource 0 pulse(0 {vddd} 250n 1n 1n 249n 500n)
rref refsource ref 200
cref ref 0 50f

xcode
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vddd 0 code_drivers slices={code} level={vddd}

xcore vdda vddd 0 inp inn bpp bpn ref en
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ qsel1 qsel2 qsel3 qsel5 qsel10 sen sfall trim4 trim3 trim2 trim1 trim0 dec vcm duitune_core

* next stage
xnext bpp bpn vdda 0 next_stage

.control
set num_threads=1
save bpp bpn dec
tran 1n 4.0u 0 2n
let bp = v(bpp)-v(bpn)
* the slicer samples at ref's rising edges, 250.5 ns plus whole periods
meas tran s1 find bp at=3.2505u
meas tran s2 find bp at=3.7505u
meas tran d1 find v(dec) at=3.45u
meas tran d2 find v(dec) at=3.95u
let lead = (s1+s2)/2*1e3
echo "lead_mv = $&lead"
let decision = (d1+d2)/2
echo "dec_v = $&decision"
.endc
.end
