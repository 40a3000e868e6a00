* duitune power: both supplies at codes 1, 16 and 31, q 1 and 10, search running, then power-down
.include analog/duitune_biquad.spice
.include analog/duitune_core.spice
.include benches/next_stage.spice
.include build/synth/duitune_ctrl.spice
* the floating sources of unused pairs need rshunt; reltol 1e-3 for speed, with gear steps
* because trapezoidal ones stopped with a time step too small at a ref edge
.option rshunt=1e12 klu reltol=1e-3 method=gear

* supplies ramp up in 0.5 us; vddb feeds the bench's drivers and forcing cells and is not counted
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})
vddb vddb 0 pwl(0 0 0.5u {vddd})

* 5 mhz reference through 200 ohm and 50 ff of wire; it keeps running in power-down. A kit buffer
* as its driver made the time step collapse on the buffer's inner node at ref edges.
vrefs refsource 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
rref refsource ref 200
cref ref 0 50f

* enable falls at 6.25 us; power-down current is averaged from 6.85 to 7.45 us
vens ens 0 pwl(0 {vddd} 6.25u {vddd} 6.251u 0)
xben en ens vddb 0 sg13g2_buf_1

* logic inputs: reset until 0.6 us, search started at 3 us, q_code 3
vrst rsts 0 pwl(0 0 0.6u 0 0.601u {vddd})
xbrst rst_n rsts vddb 0 sg13g2_buf_1
vstart starts 0 pwl(0 0 3u 0 3.001u {vddd} 3.3u {vddd} 3.301u 0)
xbstart start starts vddb 0 sg13g2_buf_1
vqh qh 0 {vddd}

* search logic on the kit's cells, driving its output buffers into the estimated t-line load
xlogic ref rst_n start en 0 qh qh dec
+ lt31 lt30 lt29 lt28 lt27 lt26 lt25 lt24 lt23 lt22 lt21 lt20 lt19 lt18 lt17 lt16 lt15 lt14 lt13 lt12 lt11 lt10 lt9 lt8 lt7 lt6 lt5 lt4 lt3 lt2 lt1
+ lq4 lq3 lq2 lq1 lq0 trim4 trim3 trim2 trim1 trim0 tone sfall sen busy done range lc4 lc3 lc2 lc1 lc0 vddd 0 duitune_ctrl
xblt1 lb1 lt1 vddd 0 sg13g2_buf_1
clb1 lb1 0 15f
xblt2 lb2 lt2 vddd 0 sg13g2_buf_1
clb2 lb2 0 15f
xblt3 lb3 lt3 vddd 0 sg13g2_buf_1
clb3 lb3 0 15f
xblt4 lb4 lt4 vddd 0 sg13g2_buf_1
clb4 lb4 0 15f
xblt5 lb5 lt5 vddd 0 sg13g2_buf_1
clb5 lb5 0 15f
xblt6 lb6 lt6 vddd 0 sg13g2_buf_1
clb6 lb6 0 15f
xblt7 lb7 lt7 vddd 0 sg13g2_buf_1
clb7 lb7 0 15f
xblt8 lb8 lt8 vddd 0 sg13g2_buf_1
clb8 lb8 0 15f
xblt9 lb9 lt9 vddd 0 sg13g2_buf_1
clb9 lb9 0 15f
xblt10 lb10 lt10 vddd 0 sg13g2_buf_1
clb10 lb10 0 15f
xblt11 lb11 lt11 vddd 0 sg13g2_buf_1
clb11 lb11 0 15f
xblt12 lb12 lt12 vddd 0 sg13g2_buf_1
clb12 lb12 0 15f
xblt13 lb13 lt13 vddd 0 sg13g2_buf_1
clb13 lb13 0 15f
xblt14 lb14 lt14 vddd 0 sg13g2_buf_1
clb14 lb14 0 15f
xblt15 lb15 lt15 vddd 0 sg13g2_buf_1
clb15 lb15 0 15f
xblt16 lb16 lt16 vddd 0 sg13g2_buf_1
clb16 lb16 0 15f
xblt17 lb17 lt17 vddd 0 sg13g2_buf_1
clb17 lb17 0 15f
xblt18 lb18 lt18 vddd 0 sg13g2_buf_1
clb18 lb18 0 15f
xblt19 lb19 lt19 vddd 0 sg13g2_buf_1
clb19 lb19 0 15f
xblt20 lb20 lt20 vddd 0 sg13g2_buf_1
clb20 lb20 0 15f
xblt21 lb21 lt21 vddd 0 sg13g2_buf_1
clb21 lb21 0 15f
xblt22 lb22 lt22 vddd 0 sg13g2_buf_1
clb22 lb22 0 15f
xblt23 lb23 lt23 vddd 0 sg13g2_buf_1
clb23 lb23 0 15f
xblt24 lb24 lt24 vddd 0 sg13g2_buf_1
clb24 lb24 0 15f
xblt25 lb25 lt25 vddd 0 sg13g2_buf_1
clb25 lb25 0 15f
xblt26 lb26 lt26 vddd 0 sg13g2_buf_1
clb26 lb26 0 15f
xblt27 lb27 lt27 vddd 0 sg13g2_buf_1
clb27 lb27 0 15f
xblt28 lb28 lt28 vddd 0 sg13g2_buf_1
clb28 lb28 0 15f
xblt29 lb29 lt29 vddd 0 sg13g2_buf_1
clb29 lb29 0 15f
xblt30 lb30 lt30 vddd 0 sg13g2_buf_1
clb30 lb30 0 15f
xblt31 lb31 lt31 vddd 0 sg13g2_buf_1
clb31 lb31 0 15f

* code and q forced through kit cells, one segment each 0.5 us from 3.2 us
vs1 s1 0 {vddd}
xbt1 t1 s1 vddb 0 sg13g2_buf_1
vs2 s2 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt2 t2 s2 vddb 0 sg13g2_buf_1
vs3 s3 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt3 t3 s3 vddb 0 sg13g2_buf_1
vs4 s4 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt4 t4 s4 vddb 0 sg13g2_buf_1
vs5 s5 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt5 t5 s5 vddb 0 sg13g2_buf_1
vs6 s6 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt6 t6 s6 vddb 0 sg13g2_buf_1
vs7 s7 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt7 t7 s7 vddb 0 sg13g2_buf_1
vs8 s8 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt8 t8 s8 vddb 0 sg13g2_buf_1
vs9 s9 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt9 t9 s9 vddb 0 sg13g2_buf_1
vs10 s10 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt10 t10 s10 vddb 0 sg13g2_buf_1
vs11 s11 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt11 t11 s11 vddb 0 sg13g2_buf_1
vs12 s12 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt12 t12 s12 vddb 0 sg13g2_buf_1
vs13 s13 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt13 t13 s13 vddb 0 sg13g2_buf_1
vs14 s14 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt14 t14 s14 vddb 0 sg13g2_buf_1
vs15 s15 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt15 t15 s15 vddb 0 sg13g2_buf_1
vs16 s16 0 pwl(0 0 3.700u 0 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u 0)
xbt16 t16 s16 vddb 0 sg13g2_buf_1
vs17 s17 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt17 t17 s17 vddb 0 sg13g2_buf_1
vs18 s18 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt18 t18 s18 vddb 0 sg13g2_buf_1
vs19 s19 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt19 t19 s19 vddb 0 sg13g2_buf_1
vs20 s20 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt20 t20 s20 vddb 0 sg13g2_buf_1
vs21 s21 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt21 t21 s21 vddb 0 sg13g2_buf_1
vs22 s22 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt22 t22 s22 vddb 0 sg13g2_buf_1
vs23 s23 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt23 t23 s23 vddb 0 sg13g2_buf_1
vs24 s24 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt24 t24 s24 vddb 0 sg13g2_buf_1
vs25 s25 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt25 t25 s25 vddb 0 sg13g2_buf_1
vs26 s26 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt26 t26 s26 vddb 0 sg13g2_buf_1
vs27 s27 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt27 t27 s27 vddb 0 sg13g2_buf_1
vs28 s28 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt28 t28 s28 vddb 0 sg13g2_buf_1
vs29 s29 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt29 t29 s29 vddb 0 sg13g2_buf_1
vs30 s30 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt30 t30 s30 vddb 0 sg13g2_buf_1
vs31 s31 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u {vddd} 4.700u {vddd} 4.701u {vddd} 5.200u {vddd} 5.201u 0 5.700u 0 5.701u 0)
xbt31 t31 s31 vddb 0 sg13g2_buf_1
xbth th 0 vddb 0 sg13g2_buf_1
xbtq tq 0 vddb 0 sg13g2_buf_1
vsq1 sq1 0 pwl(0 {vddd} 3.700u {vddd} 3.701u {vddd} 4.200u {vddd} 4.201u {vddd} 4.700u {vddd} 4.701u 0 5.200u 0 5.201u 0 5.700u 0 5.701u 0)
xbq1 qsel1 sq1 vddb 0 sg13g2_buf_1
xbq2 qsel2 0 vddb 0 sg13g2_buf_1
xbq3 qsel3 0 vddb 0 sg13g2_buf_1
xbq5 qsel5 0 vddb 0 sg13g2_buf_1
vsq10 sq10 0 pwl(0 0 3.700u 0 3.701u 0 4.200u 0 4.201u 0 4.700u 0 4.701u {vddd} 5.200u {vddd} 5.201u {vddd} 5.700u {vddd} 5.701u {vddd})
xbq10 qsel10 sq10 vddb 0 sg13g2_buf_1

* measurement windows: 1 to 6 are one ref period near each segment's end, 7 is power-down
vwindow window 0 pwl(0 0 3.450u 0 3.451u 1 3.650u 1 3.651u 0 3.950u 0 3.951u 2 4.150u 2 4.151u 0 4.450u 0 4.451u 3 4.650u 3 4.651u 0 4.950u 0 4.951u 4 5.150u 4 5.151u 0 5.450u 0 5.451u 5 5.650u 5 5.651u 0 5.950u 0 5.951u 6 6.150u 6 6.151u 0 6.85u 0 6.851u 7 7.45u 7)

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
tran 1n 7.45u 0 2n uic
let ia = -vdda#branch
let id = -vddd#branch
let va = v(vdda)
let vd = v(vddd)
let mark = v(window)
wrdata power_wave.txt ia id va vd mark
.endc
.end
