* duitune tuning: f0 against code at q 5, peak of |bp/in|, and q at each setting at the 5 mhz code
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
.param code=31 q=5 half=0 quarter=0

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
+ vddd 0 control_drivers q={q} level={vddd}
xcode
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ vddd 0 code_drivers slices={code} half={half} quarter={quarter} level={vddd}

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
save bpp bpn inp inn

* coarse sweep at code 31 places the fine grids; each ac solves its own operating point
alterparam code=31
reset
ac dec 20 1e6 40e6
let h = mag((v(bpp)-v(bpn))/(v(inp)-v(inn)))
let peak = h eq vecmax(h)
let fcoarse = vecmax(peak*real(frequency))
set funit = "$&fcoarse"

* fine grids, 2 % steps over +-10 % of f0 predicted from the coarse peak, which lies within about
* 6 % of the true one; code 1 fell outside its +-10 % at fast_hot, so its grid is +-40 %
foreach c 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 1
  alterparam code=$c
  reset
  let span = 0.1 + 0.3*($c eq 1)
  let fa = $funit*$c/31*(1-span)
  let fb = $funit*$c/31*(1+span)
  let points = 11 + 30*($c eq 1)
  set fas = "$&fa"
  set fbs = "$&fb"
  set points = "$&points"
  ac lin $points $fas $fbs
  let h = mag((v(bpp)-v(bpn))/(v(inp)-v(inn)))
  wrdata tuning_code{$c}.txt h
end

* top code, 31 slices with the half and quarter slices on
alterparam code=31
alterparam half=1
alterparam quarter=1
reset
let fa = $funit*(31.75/31)*0.9
let fb = $funit*(31.75/31)*1.1
set fas = "$&fa"
set fbs = "$&fb"
ac lin 11 $fas $fbs
let h = mag((v(bpp)-v(bpn))/(v(inp)-v(inn)))
wrdata tuning_top.txt h
alterparam half=0
alterparam quarter=0

* q at each setting, at the code whose f0 lies nearest 5 mhz
let code5 = floor(31*5e6/$funit + 0.5)
set code5 = "$&code5"
echo "code_5mhz = $code5"
foreach qs 1 2 3 5 10
  alterparam code=$code5
  alterparam q=$qs
  reset
  ac dec 400 1e6 25e6
  let h = mag((v(bpp)-v(bpn))/(v(inp)-v(inn)))
  wrdata tuning_q{$qs}.txt h
end
.endc
.end
