* duitune loop: search against a 5 mhz reference, ring-down at q 5, power-down, wake-up at q 2
* the floating sources of unused pairs need rshunt. Trapezoidal steps at reltol 1e-3 took 3 us of
* this deck from 4 down to 2.5 minutes, and the largest step keeps 100 steps a tone period.
.option rshunt=1e12 klu reltol=1e-3 method=trap

.param fref=5e6 vpp=0.06
* the search begins at the 20th ref edge after reset and its longest run is 108 cycles, with one
* cycle to spare; the ring-down then has 6.5 cycles at q 5, power-down lasts 0.6 us, and the
* wake-up is read against its last three periods, 1.5 us after en rises
.param tdone={0.6u + 130/fref}
.param tq2={tdone + 5.5/fref} tpd={tdone + 6.5/fref + 0.5n} twake={tpd + 0.6u}
.param tstop={twake + 1.5u + 3/fref} tmax={0.01/fref}
.csparam tstop={tstop} tmax={tmax}
.include benches/loop_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bpp bpn inp inn gate en done range c6 c5 c4 c3 c2 c1 c0
set stop = "$&tstop"
set step = "$&tmax"
tran 1n $stop 0 $step uic
linearize bpp bpn inp inn gate en done range c6 c5 c4 c3 c2 c1 c0
let bp = v(bpp)-v(bpn)
let cm = (v(bpp)+v(bpn))/2
let in = v(inp)-v(inn)
wrdata loop_wave.txt bp cm in gate en done range c6 c5 c4 c3 c2 c1 c0
.endc
.end
