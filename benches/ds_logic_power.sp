* duitune ds_logic_power: the search logic alone on VDDD, during a search and with the code held
.include build/synth/duitune_ctrl.spice
* gear steps and reltol 1e-3 as in the power bench, which runs the same cells
.option klu reltol=1e-3 method=gear

* supplies ramp up in 0.5 us; vddb feeds the bench's drivers and is not counted
vddd vddd 0 pwl(0 0 0.5u {vddd})
vddb vddb 0 pwl(0 0 0.5u {vddd})

* 5 mhz reference through 200 ohm and 50 ff of wire, as in the power bench
vrefs refsource 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
rref refsource ref 200
cref ref 0 50f

* en high throughout, reset until 0.6 us, search started at 3 us, q_code 3. DEC is held low, so
* every decision points the same way: the search runs its whole length, ends with range_err, and
* holds its code; the logic's draw once held does not depend on which code it holds.
xben en vddb vddb 0 sg13g2_buf_1
vrst rsts 0 pwl(0 0 0.6u 0 0.601u {vddd})
xbrst rst_n rsts vddb 0 sg13g2_buf_1
vstart starts 0 pwl(0 0 3u 0 3.001u {vddd} 3.3u {vddd} 3.301u 0)
xbstart start starts vddb 0 sg13g2_buf_1
xbdec dec 0 vddb 0 sg13g2_buf_1
vqh qh 0 {vddd}

* the logic, driving its code lines through kit buffers into the estimated t-line load, as in the
* power bench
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

* windows of ten ref periods: 1 in the search's code steps, 2 with the code held
vwindow window 0 pwl(0 0 12.0u 0 12.001u 1 14.0u 1 14.001u 0 26.0u 0 26.001u 2 28.0u 2 28.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vddd window busy done vddd#branch
tran 1n 28.1u 0 2n uic
let id = -vddd#branch
let vd = v(vddd)
let vbusy = v(busy)
let vdone = v(done)
let mark = v(window)
wrdata ds_logic_power_wave.txt id vd vbusy vdone mark
.endc
.end
