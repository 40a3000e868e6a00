* duitune wake: fixed 5 mhz code, q 2, wake-up from the power-down floor and after 20 us of power-down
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
.param code=31 vpp=0.06 fref=5e6
* The transient starts in power-down, from its operating point, which is the floor that a power-down
* of any length reaches, and wakes at 0.2 us. A second power-down runs from 5.2 to 25.2 us with the
* tone paused. Each wake-up is followed by 5 us, so its settled level is read well after it.
.param twake1=0.2u tpd2=5.2u twake2=25.2u

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* search tone, 60 mvpp differential through 5 kohm a side, as in the loop
vgate gate 0 pwl(0 1 {tpd2+0.2u} 1 {tpd2+0.201u} 0 {twake2-0.5u} 0 {twake2-0.499u} 1)
ecm cm 0 vdda 0 0.5
btp inpx cm v = {vpp/4}*v(gate)*sin(2*pi*{fref}*time)
btn innx cm v = {-vpp/4}*v(gate)*sin(2*pi*{fref}*time)
vinp inpx inpa dc 0 ac 0.5
vinn innx inna dc 0 ac -0.5
rinp inpa inp 5k
rinn inna inn 5k

* control pins through kit cells
* the dc value keeps the ac search for the code out of power-down
vens ens 0 dc {vddd} pwl(0 0 {twake1} 0 {twake1+1n} {vddd}
+ {tpd2} {vddd} {tpd2+1n} 0 {twake2} 0 {twake2+1n} {vddd})
xcontrol ens en qsel1 qsel2 qsel3 qsel5 qsel10 ref sen sfall trim4 trim3 trim2 trim1 trim0
+ vddd 0 control_drivers q=2 level={vddd}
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
set wr_singlescale
set wr_vecnames
save bpp bpn inp inn en

* code whose f0 lies nearest 5 mhz, from the slope at code 31
alterparam code=31
reset
op
ac dec 20 1e6 40e6
let h = mag((v(bpp)-v(bpn))/(v(inp)-v(inn)))
let peak = h eq vecmax(h)
let f31 = vecmax(peak*real(frequency))
let code5 = floor(31*5e6/f31 + 0.5)
set code5 = "$&code5"
echo "code = $code5"

alterparam code=$code5
reset
* raw time points, at most 20 ns apart; the post reads each peak between them
tran 20n 30.2u
let bp = v(bpp)-v(bpn)
let cm = (v(bpp)+v(bpn))/2
wrdata wake_wave.txt bp cm v(en)
.endc
.end
