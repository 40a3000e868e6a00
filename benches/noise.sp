* duitune noise: output noise 1 to 20 mhz at the 5 mhz code, q 2, from .noise
.include analog/duitune_biquad.spice
.include analog/duitune_core.spice
.include benches/next_stage.spice
.include benches/code_lines.spice
.include benches/control_drivers.spice
* gmin stepping converges from these guesses; the floating sources of unused pairs need rshunt.
* KLU is left off because it breaks .noise.
.option rshunt=1e12 noopiter
.nodeset v(bpp)=0.6 v(bpn)=0.6 v(xcore.n2p)=0.6 v(xcore.n2n)=0.6 v(vcm)=0.6 v(xcore.vdum)=0.6
+ v(xcore.vbn)=0.26 v(xcore.vbn_q)=0.18 v(xcore.vbp_q)=0.86 v(xcore.vbn_cmfb)=0.26
+ v(xcore.vbp_cm1)=0.75 v(xcore.vbp_cm2)=0.75
.param code=31

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input from a 10 kohm differential source
ecm cm 0 vdda 0 0.5
vinp inpx cm dc 0 ac 0.5
vinn innx cm dc 0 ac -0.5
rinp inpx inp 5k
rinn innx inn 5k

* control pins through kit cells
xcontrol vddd en qsel1 qsel2 qsel3 qsel5 qsel10 ref sen sfall trim4 trim3 trim2 trim1 trim0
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

* confirm by ac at that code
alterparam code=$code5
reset
op
ac dec 100 2e6 12e6
let h = mag((v(bpp)-v(bpn))/(v(inp)-v(inn)))
let peak = h eq vecmax(h)
let f0 = vecmax(peak*real(frequency))
let f0mhz = f0/1e6
echo "f0_code_mhz = $&f0mhz"

* output noise; the source resistors are the driving stage's and count
noise v(bpp,bpn) vinp dec 40 1e6 20e6
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
