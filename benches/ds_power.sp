* duitune ds_power: both supplies at codes 1 to 31 at q 1, then back down at q 10, search logic left out
.include analog/duitune_biquad.spice
.include analog/duitune_core.spice
.include benches/next_stage.spice
.include benches/code_lines.spice
.include benches/control_drivers.spice
* The search logic is left out, and its VDDD power with it. With the logic as its kit cells on
* transistors, 12 us of this deck lost the time step at a ref edge on every try (1 ns, 2 ns and
* smooth edges, klu or sparse, reltol 1e-3 or 1e-4), at times from 0.8 to 5.8 us.
* the floating sources of unused pairs need rshunt
.option rshunt=1e12 klu method=gear

* supplies ramp up in 0.5 us; vddb feeds the bench's drivers and forcing cells and is not counted
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})
vddb vddb 0 pwl(0 0 0.5u {vddd})

* 5 mhz reference through 200 ohm and 50 ff of wire, rising at 0.1 us and every 0.2 us after,
* with smooth edges of about 1.7 ns from 10 to 90 % that follow the supply ramp
bref refsource 0 v = v(vddd)*0.5*(1+tanh(40*sin(2*pi*5e6*(time-101n))))
rref refsource ref 200
cref ref 0 50f

* enable high throughout
xben en vddb vddb 0 sg13g2_buf_1

* slicer idle and trim at zero, as between searches
xslicer sen sfall trim4 trim3 trim2 trim1 trim0 vddb 0 slicer_drivers sense=0 level={vddd}

* code and q forced through kit cells, one segment each 0.5 us from 6.2 us: codes 1, 4, 8, 12, 16,
* 20, 24, 28 and 31 at q 1, then the same codes down at q 10. The vdda current still settles by
* about 10 % from 3 to 5 us after power-up, so the first segment starts at 6.2 us.
vs1 s1 0 {vddd}
vs2 s2 0 pwl(0 0 6.700u 0 6.701u {vddd} 14.700u {vddd} 14.701u 0)
vs3 s3 0 pwl(0 0 6.700u 0 6.701u {vddd} 14.700u {vddd} 14.701u 0)
vs4 s4 0 pwl(0 0 6.700u 0 6.701u {vddd} 14.700u {vddd} 14.701u 0)
vs5 s5 0 pwl(0 0 7.200u 0 7.201u {vddd} 14.200u {vddd} 14.201u 0)
vs6 s6 0 pwl(0 0 7.200u 0 7.201u {vddd} 14.200u {vddd} 14.201u 0)
vs7 s7 0 pwl(0 0 7.200u 0 7.201u {vddd} 14.200u {vddd} 14.201u 0)
vs8 s8 0 pwl(0 0 7.200u 0 7.201u {vddd} 14.200u {vddd} 14.201u 0)
vs9 s9 0 pwl(0 0 7.700u 0 7.701u {vddd} 13.700u {vddd} 13.701u 0)
vs10 s10 0 pwl(0 0 7.700u 0 7.701u {vddd} 13.700u {vddd} 13.701u 0)
vs11 s11 0 pwl(0 0 7.700u 0 7.701u {vddd} 13.700u {vddd} 13.701u 0)
vs12 s12 0 pwl(0 0 7.700u 0 7.701u {vddd} 13.700u {vddd} 13.701u 0)
vs13 s13 0 pwl(0 0 8.200u 0 8.201u {vddd} 13.200u {vddd} 13.201u 0)
vs14 s14 0 pwl(0 0 8.200u 0 8.201u {vddd} 13.200u {vddd} 13.201u 0)
vs15 s15 0 pwl(0 0 8.200u 0 8.201u {vddd} 13.200u {vddd} 13.201u 0)
vs16 s16 0 pwl(0 0 8.200u 0 8.201u {vddd} 13.200u {vddd} 13.201u 0)
vs17 s17 0 pwl(0 0 8.700u 0 8.701u {vddd} 12.700u {vddd} 12.701u 0)
vs18 s18 0 pwl(0 0 8.700u 0 8.701u {vddd} 12.700u {vddd} 12.701u 0)
vs19 s19 0 pwl(0 0 8.700u 0 8.701u {vddd} 12.700u {vddd} 12.701u 0)
vs20 s20 0 pwl(0 0 8.700u 0 8.701u {vddd} 12.700u {vddd} 12.701u 0)
vs21 s21 0 pwl(0 0 9.200u 0 9.201u {vddd} 12.200u {vddd} 12.201u 0)
vs22 s22 0 pwl(0 0 9.200u 0 9.201u {vddd} 12.200u {vddd} 12.201u 0)
vs23 s23 0 pwl(0 0 9.200u 0 9.201u {vddd} 12.200u {vddd} 12.201u 0)
vs24 s24 0 pwl(0 0 9.200u 0 9.201u {vddd} 12.200u {vddd} 12.201u 0)
vs25 s25 0 pwl(0 0 9.700u 0 9.701u {vddd} 11.700u {vddd} 11.701u 0)
vs26 s26 0 pwl(0 0 9.700u 0 9.701u {vddd} 11.700u {vddd} 11.701u 0)
vs27 s27 0 pwl(0 0 9.700u 0 9.701u {vddd} 11.700u {vddd} 11.701u 0)
vs28 s28 0 pwl(0 0 9.700u 0 9.701u {vddd} 11.700u {vddd} 11.701u 0)
vs29 s29 0 pwl(0 0 10.200u 0 10.201u {vddd} 11.200u {vddd} 11.201u 0)
vs30 s30 0 pwl(0 0 10.200u 0 10.201u {vddd} 11.200u {vddd} 11.201u 0)
vs31 s31 0 pwl(0 0 10.200u 0 10.201u {vddd} 11.200u {vddd} 11.201u 0)
xcode
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 0 0
+ vddb 0 code_lines
vsq1 sq1 0 pwl(0 {vddd} 10.700u {vddd} 10.701u 0)
xbq1 qsel1 sq1 vddb 0 sg13g2_buf_1
xbq2 qsel2 0 vddb 0 sg13g2_buf_1
xbq3 qsel3 0 vddb 0 sg13g2_buf_1
xbq5 qsel5 0 vddb 0 sg13g2_buf_1
vsq10 sq10 0 pwl(0 0 10.700u 0 10.701u {vddd})
xbq10 qsel10 sq10 vddb 0 sg13g2_buf_1

* measurement windows, one ref period near the end of each segment
vwindow window 0 pwl(0 0 6.450u 0 6.451u 1 6.650u 1 6.651u 0 6.950u 0 6.951u 2 7.150u 2 7.151u 0 7.450u 0 7.451u 3 7.650u 3 7.651u 0 7.950u 0 7.951u 4 8.150u 4 8.151u 0 8.450u 0 8.451u 5 8.650u 5 8.651u 0 8.950u 0 8.951u 6 9.150u 6 9.151u 0 9.450u 0 9.451u 7 9.650u 7 9.651u 0 9.950u 0 9.951u 8 10.150u 8 10.151u 0 10.450u 0 10.451u 9 10.650u 9 10.651u 0
+ 10.950u 0 10.951u 10 11.150u 10 11.151u 0 11.450u 0 11.451u 11 11.650u 11 11.651u 0 11.950u 0 11.951u 12 12.150u 12 12.151u 0 12.450u 0 12.451u 13 12.650u 13 12.651u 0 12.950u 0 12.951u 14 13.150u 14 13.151u 0 13.450u 0 13.451u 15 13.650u 15 13.651u 0 13.950u 0 13.951u 16 14.150u 16 14.151u 0 14.450u 0 14.451u 17 14.650u 17 14.651u 0 14.950u 0 14.951u 18 15.150u 18 15.151u 0)

* input at its common mode through 5 kohm a side
ecm cm 0 vdda 0 0.5
rinp cm inp 5k
rinn cm inn 5k

xcore vdda vddd 0 inp inn bpp bpn ref en
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ qsel1 qsel2 qsel3 qsel5 qsel10 sen sfall trim4 trim3 trim2 trim1 trim0 dec vcm duitune_core

* next stage, on a supply of its own because its current is not the ip's
vddl vddl 0 pwl(0 0 0.5u {vdd})
xnext bpp bpn vddl 0 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda vddd window vdda#branch vddd#branch
* the raw time points go out as they are, since a fixed grid would miss the cells' sub-ns spikes
tran 1n 15.2u 0 2n uic
let ia = -vdda#branch
let id = -vddd#branch
let va = v(vdda)
let vd = v(vddd)
let mark = v(window)
wrdata ds_power_wave.txt ia id va vd mark
.endc
.end
