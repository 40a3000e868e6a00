* duitune ds_logic_power: the search logic alone on VDDD, during a search and with the code held
.include build/synth/duitune_ctrl.spice
.include benches/code_lines.spice
* gear steps and reltol 1e-3 as in the power bench, which runs the same cells
.option klu reltol=1e-3 method=gear

* supplies ramp up in 0.5 us; vddb feeds the bench's drivers and is not counted
vddd vddd 0 pwl(0 0 0.5u {vddd})
vddb vddb 0 pwl(0 0 0.5u {vddd})

* 5 mhz reference through 200 ohm and 50 ff of wire, as in the power bench
vrefs refsource 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
rref refsource ref 200
cref ref 0 50f

* en high throughout, reset until 0.6 us, then start held high, so the search begins once the logic
* is ready, 20 ref cycles after en; q_code 3. DEC is held low, so every decision points the same
* way: the search climbs to the top code and ends there with range_err; the logic's draw once held
* does not depend on which code it holds.
xben en vddb vddb 0 sg13g2_buf_1
vrst rsts 0 pwl(0 0 0.6u 0 0.601u {vddd})
xbrst rst_n rsts vddb 0 sg13g2_buf_1
vstart starts 0 pwl(0 0 0.65u 0 0.651u {vddd})
xbstart start starts vddb 0 sg13g2_buf_1
xbdec dec 0 vddb 0 sg13g2_buf_1
vqh qh 0 {vddd}

* the logic, driving its code lines through kit buffers into the estimated t-line load, as in the
* power bench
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
