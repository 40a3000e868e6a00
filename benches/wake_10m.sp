* duitune wake_10m: wake-up from the power-down floor at the 10 mhz code, q 5 or q 10
.include analog/duitune_biquad.spice
.include analog/duitune_core.spice
.include benches/next_stage.spice
.include benches/code_lines.spice
.include benches/control_drivers.spice
* the operating point in power-down converges with the bias extracted; the floating sources of
* unused pairs need rshunt
.option rshunt=1e12 klu noopiter
.nodeset v(bpp)=0.6 v(bpn)=0.6 v(xcore.n2p)=0.6 v(xcore.n2n)=0.6 v(vcm)=0.6 v(xcore.vdum)=0.6

* code in quarter slices, q setting and tone frequency; a row sets code and q
.param code=82 q=5 fref=10e6 vpp=0.06
.param twake=0.2u

* both supplies at the corner's vdd
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* search tone, 60 mvpp differential through 5 kohm a side
ecm cm 0 vdda 0 0.5
btp inpx cm v = {vpp/4}*sin(2*pi*{fref}*time)
btn innx cm v = {-vpp/4}*sin(2*pi*{fref}*time)
rinp inpx inp 5k
rinn innx inn 5k

* the transient starts from the operating point in power-down, the floor of any long power-down
vens ens 0 pwl(0 0 {twake} 0 {twake+1n} {vdd})
xcontrol ens en qsel1 qsel2 qsel3 qsel5 qsel10 ref sen sfall trim4 trim3 trim2 trim1 trim0
+ vddd 0 control_drivers q={q} level={vdd}
xcode
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vddd 0 code_drivers slices={floor(code/4)} half={floor(code/2)-2*floor(code/4)}
+ quarter={code-2*floor(code/2)} level={vdd}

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
save bpp bpn xcore.n2p xcore.n2n vcm en

* raw time points, at most 5 ns apart, a tenth of the tone's half-cycle
tran 5n 4.2u 0 5n
let bp = v(bpp)-v(bpn)
let cm = (v(bpp)+v(bpn))/2
let cm2 = (v(xcore.n2p)+v(xcore.n2n))/2
wrdata wake_10m_wave.txt bp cm v(en) cm2 v(vcm)
.endc
.end
