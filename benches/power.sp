* duitune power: both supplies at codes 1, 16 and 31, q 1 and 10, search running, then power-down
.include analog/duitune_biquad.spice
.include analog/duitune_core.spice
.include benches/next_stage.spice
.include benches/code_lines.spice
.include build/synth/duitune_ctrl.spice
* the floating sources of unused pairs need rshunt; reltol 1e-3 for speed, with gear steps
* because trapezoidal ones stopped with a time step too small at a ref edge
.option rshunt=1e12 klu reltol=1e-3 method=gear

* supplies ramp up in 0.5 us; vddb feeds the bench's drivers and forcing cells and is not counted
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})
vddb vddb 0 pwl(0 0 0.5u {vddd})

* 5 mhz reference through 200 ohm and 50 ff of wire; it runs for 1.2 us of power-down and then
* stops low, between edges. A kit buffer as its driver made the time step collapse on the buffer's
* inner node at ref edges.
vrefp refpulse 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
brefs refsource 0 v = v(refpulse)*(time < 9.45u ? 1 : 0)
rref refsource ref 200
cref ref 0 50f

* enable falls at 8.25 us; power-down current is averaged from 8.85 to 9.45 us with ref running
* and from 10.05 to 10.65 us with it stopped
vens ens 0 pwl(0 {vddd} 8.250u {vddd} 8.251u 0)
xben en ens vddb 0 sg13g2_buf_1

* logic inputs: reset until 0.6 us, then start held high, so the search begins once the logic is
* ready, 20 ref cycles after en, and runs through every segment; q_code 3
vrst rsts 0 pwl(0 0 0.6u 0 0.601u {vddd})
xbrst rst_n rsts vddb 0 sg13g2_buf_1
vstart starts 0 pwl(0 0 0.65u 0 0.651u {vddd})
xbstart start starts vddb 0 sg13g2_buf_1
vqh qh 0 {vddd}

* search logic on the kit's cells, driving its output buffers into the estimated t-line load
xlogic ref rst_n start en 0 qh qh dec
+ lt31 lt30 lt29 lt28 lt27 lt26 lt25 lt24 lt23 lt22 lt21 lt20 lt19 lt18 lt17 lt16 lt15 lt14 lt13 lt12 lt11 lt10 lt9 lt8 lt7 lt6 lt5 lt4 lt3 lt2 lt1
+ lth ltq lq4 lq3 lq2 lq1 lq0 trim4 trim3 trim2 trim1 trim0 tone sfall sen busy done range
+ lc6 lc5 lc4 lc3 lc2 lc1 lc0 vddd 0 duitune_ctrl
xlines
+ lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16
+ lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 lbh lbq
+ lt1 lt2 lt3 lt4 lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16
+ lt17 lt18 lt19 lt20 lt21 lt22 lt23 lt24 lt25 lt26 lt27 lt28 lt29 lt30 lt31 lth ltq
+ vddd 0 code_lines_loaded

* code and q forced through kit cells, one segment each 0.5 us from 5.2 us
vs1 s1 0 {vddd}
vs2 s2 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs3 s3 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs4 s4 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs5 s5 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs6 s6 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs7 s7 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs8 s8 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs9 s9 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs10 s10 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs11 s11 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs12 s12 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs13 s13 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs14 s14 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs15 s15 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs16 s16 0 pwl(0 0 5.700u 0 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u 0)
vs17 s17 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs18 s18 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs19 s19 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs20 s20 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs21 s21 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs22 s22 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs23 s23 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs24 s24 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs25 s25 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs26 s26 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs27 s27 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs28 s28 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs29 s29 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs30 s30 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
vs31 s31 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u {vddd} 6.700u {vddd} 6.701u {vddd} 7.200u {vddd} 7.201u 0 7.700u 0 7.701u 0)
xcode
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 th tq
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 0 0
+ vddb 0 code_lines
vsq1 sq1 0 pwl(0 {vddd} 5.700u {vddd} 5.701u {vddd} 6.200u {vddd} 6.201u {vddd} 6.700u {vddd} 6.701u 0 7.200u 0 7.201u 0 7.700u 0 7.701u 0)
xbq1 qsel1 sq1 vddb 0 sg13g2_buf_1
xbq2 qsel2 0 vddb 0 sg13g2_buf_1
xbq3 qsel3 0 vddb 0 sg13g2_buf_1
xbq5 qsel5 0 vddb 0 sg13g2_buf_1
vsq10 sq10 0 pwl(0 0 5.700u 0 5.701u 0 6.200u 0 6.201u 0 6.700u 0 6.701u {vddd} 7.200u {vddd} 7.201u {vddd} 7.700u {vddd} 7.701u {vddd})
xbq10 qsel10 sq10 vddb 0 sg13g2_buf_1

* measurement windows: 1 to 6 are one ref period near each segment's end, 7 and 8 are power-down
vwindow window 0 pwl(0 0 5.450u 0 5.451u 1 5.650u 1 5.651u 0 5.950u 0 5.951u 2 6.150u 2 6.151u 0 6.450u 0 6.451u 3 6.650u 3 6.651u 0 6.950u 0 6.951u 4 7.150u 4 7.151u 0 7.450u 0 7.451u 5 7.650u 5 7.651u 0 7.950u 0 7.951u 6 8.150u 6 8.151u 0 8.850u 0 8.851u 7 9.450u 7 9.451u 0 10.050u 0 10.051u 8 10.650u 8)

* search tone on the logic's request, 60 mvpp differential through 5 kohm a side
ecm cm 0 vdda 0 0.5
btp inpx cm v = 0.015*v(tone)/{vddd}*sin(2*pi*5e6*(time-100.5n))
btn innx cm v = -0.015*v(tone)/{vddd}*sin(2*pi*5e6*(time-100.5n))
rinp inpx inp 5k
rinn innx inn 5k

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
tran 1n 10.65u 0 2n uic
let ia = -vdda#branch
let id = -vddd#branch
let va = v(vdda)
let vd = v(vddd)
let mark = v(window)
wrdata power_wave.txt ia id va vd mark
.endc
.end
