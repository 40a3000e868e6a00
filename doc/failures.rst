Design failures
===============

Each failure met while the first circuit was brought up, with its cause and the fix that the design
or bench now carries. The figures quoted come from the runs that showed each failure, most of them
single runs at tt outside CI that were not kept. The benches in the verification chapter give the
current figures.

Transconductor and filter
-------------------------

Q far from its setting
   With the Q diode counts first chosen in proportion to Q (8, 16, 26, 48 and 120 unit tails), the
   filter at code 16 gave Q of 1.30, 2.32, 3.39, 5.07 and 8.5 in an AC run at tt. The cause is the output
   conductance of the arrays on node 1, which adds to Gm2 and is not scaled by the Q line. The
   NMOS input devices reach a gm/gds of only about 25 at the 0.2 V that the input common mode
   leaves across them, so the unit's differential gm/gds is near 30, well short of the plan's 50.
   The counts were refitted to 1/Q = a/K + b from those runs (6, 13, 22, 47 and 180), and again
   to 6, 13, 22, 42 and 124 when the first release's NMOS pair went to W/L 0.75. The second
   release's resized unit and its 2 µA Q feed changed both terms, and its counts (5, 13, 23, 48
   and 124, as in ``analog/bias.spice``) are centred over the three corners rather than fitted at
   tt (verification chapter, unit sizing).

Node 1 common mode 10 mV low
   The common-mode loop of node 1 has only about 30 dB of gain at DC (``cmfb`` bench), because Gm2 feeds its own
   node and the N and P tails of the Q line differ by about 12 %. Node 1 sits 9 to 10 mV below VCM
   at tt. This is within the input range of every block and is left as it is in the first cut.

Bias
----

Tail currents 34 % high, P above N
   Weak-inversion unit devices gain about 6 % of current for every 0.1 V of drain voltage, and the
   sink that pulls the P reference out of its diode sat at 0.7 V against the core diode's 0.25 V.
   A cascode with its gate on VCM now holds that drain near the core diode's, the resistor was
   retuned and the VBN and CMFB diodes were widened.

VCM late after enable
   The first keeper, a complementary diode pair, held VCM at 0.50 V in power-down, and the divider's
   own capacitance gives a time constant of about 0.25 µs, so VCM settled 0.72 µs after EN. The
   keeper is now two equal PMOS diodes in series, which sit at VDDA/2 at every corner.

VCM lagging a supply ramp
   VCM lagged a 10 µs ramp through the divider's RC and took 0.9 µs to settle. A 0.33 pF cmim from
   VDDA to VCM, equal to the divider's body capacitance, makes VCM follow the ramp.

Power-down kick on the integrating nodes
   On entering power-down, node 1's common mode rose by about 90 mV at tt and 140 mV at fast_hot,
   and VCM with it, and the 40 nA keeper needed about 10 µs to bring both back. The bias pulled
   VDUM to VDDA in power-down. The dummy pairs' drains sit on VDUM and their gates on the
   integrating nodes, so the 0.6 V step turned the dummy channels on under their gates and pushed
   their charge onto the nodes and through the hold gates onto VCM. VDUM is now held at VCM by a
   transmission gate in power-down, and the VDUM diode pair has a series switch at each end so
   that no current flows through the gate. The lift is now about 3 mV at tt (fixed-code run
   outside CI, power-down from 0.8 to 5.8 µs).

VCM sinking in a long power-down at fast_hot
   With VDUM held at VCM, the subthreshold leakage of the 132 N tails at fast_hot flows through
   the dummy and main pairs from VCM, which the 40 nA keeper cannot supply. After 20 µs of
   power-down at fast_hot node 1's common mode had fallen from 0.62 to 0.20 V, and wake-up took
   1.95 µs against 0.45 µs at tt (``wake`` bench, a run outside CI on the schematic arrays).
   It is not mended. A stiffer keeper costs power-down current at tt, and a class-AB keeper is
   later work.

Slicer
------

Offset from a minimum-length tail
   With a minimum-length tail the input pair ran in strong inversion (gm/Id about 5 /V), and the
   estimated offset sigma was 4.2 mV, mostly from the latch NMOS and the precharge timing. A weak
   0.3/3 µm tail keeps the pair near weak inversion, whose gain hides the latch's mismatch.

Decision toggling near threshold
   A NAND input loads the StrongARM's outputs differently with the stored state. On pin A that
   gave −7.7 mV of offset on a symmetric circuit, and on pin B DEC toggled every cycle across
   0.87 mV of the ramp. Two kit inverters now sit between each StrongARM output and the latch.

Slicer bench too slow and too fragile
   One slow ramp over ±30 mV at fine resolution would take over 10 minutes, so the bench narrows
   its ramps in three passes. Some mismatch samples stopped with a time step too small next to the
   clock source, whatever drove it. ``rshunt=1e10`` with ``chgtol=1e-16`` in the deck cured every
   recorded case, at about twice the run time, and moves no offset. At 5.0 minutes a sample in
   CI the 30 samples were among the longest jobs, so the slicer, trim and trim_range benches now
   find the threshold by successive approximation from operating points and then run a fine ramp
   of ±0.09 mV only (40, 36 and 72 s a sample, runs of c7e77c2 and 2f34ae8). That ramp keeps every
   decision near the threshold, where regeneration is slow, and raised the energy per decision
   that it read from about 237 to 272 fJ, so the energy is now read from the 5 mV delay steps.

Trim step spread with units on the input nodes
   Minimum gates switched onto the StrongARM's input nodes alone gave a step of 0.42 mV at
   slow_cold, 0.58 mV at tt and 0.74 mV at fast_hot, so no unit size reached ±10 mV at slow_cold
   with a residual 3σ under 1.5 mV at tt. The units now load the latch outputs, with a smaller
   opposing share on the input nodes whose shift grows faster from cold to hot, and the step at
   slow_cold is 4 % below tt.

Trim step compressed at high codes
   Units added to one latch output only raised its load with the code, and the first step was 15 %
   above the average of 15. A set bit now also takes as many units off the other output, which
   keeps both loads constant.

Trim bench stopped on a complete transient
   The check that a transient reached its stop time compared 4e-7 with 4e-7 and failed on
   rounding. The checks now allow 1 ns.

Trim search read every trial as undecided
   A ``let`` into the const plot failed while the vector did not exist there yet, and ngspice went
   on with a warning, so the search ended at code 0. The vector is now created before the search.

Slicer sample stopped at a clock edge
   With the trim in place, mismatch sample 13 of the slicer bench stopped with a time step too
   small at the REF node 1.1 µs into its delay steps (CI run of commit 7f53aab). The same deck
   passed with 100 fF instead of 50 fF of wire on REF, with a 5 ns largest step, and with 2 ns
   clock edges; 100 fF was kept.

Slicer bench four times slower with the trim
   The trim's gates and select cells raised a mismatch sample of the slicer bench from about 1.5
   to 5.7 minutes, most of it in the delay steps at full-scale trim, so the 30 samples cost about
   170 CPU minutes. Those steps now run in ``trim_range``, which has no samples.

Search logic and co-simulation
------------------------------

Co-simulation hung
   ngspice's Icarus interface keeps each port in one 32-bit word, so a 45-bit output port hung the
   run. The wrapper has one 8-bit input and two output ports of 31 and 14 bits, which the A-device
   still lists as one vector.

Wrong module driven
   d_cosim drives the first root module it finds, and compiling the kit's cell models makes every
   kit cell a root. The logic is compiled with ``iverilog -s duitune_cosim``.

Double clocking
   With the input bridge's low and high thresholds apart, every slow edge passes through an unknown
   state, and Verilog counts 0 to x and x to 1 as two rising edges. Both thresholds are VDDD/2.

Kit cell models unreadable by Yosys
   Yosys stops at the kit models' specify blocks and unnamed primitives, even with
   ``read_verilog -lib``. The Makefile keeps only the port declarations, which give the same pin
   order as the kit's SPICE subcircuits.

Runt reset before the falling-edge vote
   The first tone check made the slicer clock as SEN AND (REF XOR SFALL). SFALL, registered just
   after REF's falling edge, then gave the StrongARM only the flip-flop's clock-to-output delay,
   a few hundred picoseconds, of reset before the falling-edge evaluation, and a runt pulse when
   it fell. The clock is now a kit mux selected by REF between SEN and SFALL, and the logic changes
   each enable only while REF deselects it.

Missing tone not flagged near zero residual
   With no tone at the filter, the logic bench's missing_tone test found range_err low in 1 of
   its 16 searches (5 MHz, part 7, a residual offset after trim of +0.12 mV). The filter's noise
   at the slicer, 0.10 to 0.18 mV rms at Q = 1 to 5, then flips single decisions. A falling-edge
   vote differs from its step's majority of three, which sets tone_seen, and the trials read
   neither all lead nor all lag, so range_err stays low. A run outside CI with 200 parts at each
   of 2 and 5 MHz left 77 of the 400 searches unflagged, every one with a residual within
   ±0.22 mV. The steps at Q = 5 now run one trim step short of the trim found, and only they
   count as showing the tone, so with no tone their decisions all read the way the untrimmed
   slicer read. Running the whole search one step short was tried first: at 0.2 MHz the trials
   at Q = 1 see about 1 mV of tone, less than the step's extra offset, and the search ended at
   code 31 instead of code 1. With the step at Q = 5 alone every missing-tone case is flagged.

En synchroniser unknown from time zero
   With the en flip-flops cleared asynchronously by rst_n & en, the first Icarus runs left them
   unknown until en fell for the first time: an event simulator sees no falling edge on a clear
   that is low from time zero, so the clear never acted. The testbenches now start with en high
   and drop it just after reset is asserted, which every later clear follows.

References above the range inside it after the resize
   The logic bench's outside_range test kept the first release's references of 12 and 14 MHz,
   which the second release's unit reaches (15.5 MHz at the top code at tt). The model placed the
   lock at codes 99 and 116, the searches ended there with range_err low as they should, and all
   16 cases failed on the missing range flag. The test now uses 18 and 21 MHz.

Search
------

First decision at 2 MHz short of three sigma
   With a 50 mVpp sine tone, bit 4's trial at Q = 1 gave 7.2 mV at the slicer against a 2 MHz
   reference, under the 7.5 mV of three offset sigmas. The array's gain is 0.87 at Q = 1 and 0.82
   at Q = 2, not the unity that the search budget assumed. The tone is now 60 mVpp, which puts
   about 25 mV on node 1 at Q = 2, the amplitude of the budget, and gives 8.7 mV.

Benches
-------

Operating point of the whole filter
   The sources of unused pairs float, so direct Newton and source stepping failed, and the
   transient fallback took about a minute for each code. The filter decks now set ``rshunt`` to
   1 TΩ, give node sets for the main nodes, skip the first Newton attempt (``noopiter``) and use
   KLU, which brings an operating point down to about 12 s.

Loop start from an operating point
   The logic's outputs are unknown before the co-simulation starts, so the operating point failed
   with the select lines at mid-supply. The loop and power benches now ramp both supplies from 0
   in 0.5 µs and start the transient from zero (``uic``), as a power-on does.

Loop deck too slow
   With gear integration at reltol 1e-4, 3 µs of the loop took 4 minutes, so the whole run would
   take over 30 minutes. Trapezoidal steps at reltol 1e-3 took 2.5 minutes, and the timeline was
   shortened from 23.1 to 21.3 µs.

Power deck stopped at a REF edge
   With trapezoidal steps at reltol 1e-3 the power deck stopped with a time step too small at a
   REF edge, at 1.7 µs and at 7.3 µs in two runs. Gear steps at the same tolerance pass, at about
   1.7 minutes for each microsecond of the deck, so the windows were shortened to one REF period.

Power-down current read as nothing
   The power deck first wrote its supply currents on a 1 ns grid, which misses the standard
   cells' sub-nanosecond current spikes at REF edges. The VDDD current in power-down read
   −0.001 µA. Written at the simulator's own time points it reads 0.33 µA, the two synchroniser
   flip-flops on REF, as the first review had estimated.

Next stage counted as the IP's power
   The next-stage array and its bias sat on VDDA, so power-down read 13.9 µA. The next stage has
   its own supply in the power deck.

Search tone twice its level
   The first decks put half the intended differential amplitude on each input, which doubled the
   tone. The THD bench therefore ran at 60 mVpp instead of 30 mVpp. Each side now carries a
   quarter of the peak-to-peak level.

Noise figure missing
   A ``save`` line limited the vectors, so ngspice kept no ``onoise_total``. The noise deck saves
   everything.

Control-language variables
   ``tuning_code$c.txt`` expands the variable ``c.txt``, and a ``meas ... when h=hmax`` never
   crosses its own maximum. Variables are written ``{$c}``, and the peak is found with
   ``vecmax``.

Wake bench at 1 ns steps through the power-down
   ngspice takes the smaller of TSTEP and a fiftieth of the run as the largest step when none is
   given, so ``tran 1n 26.6u`` crawled through 20 µs of power-down at 1 ns steps and had not ended
   after 20 minutes. With ``tran 20n 26.6u`` the tone still sets fine steps where it runs, and the
   bench takes about 3 minutes at tt.

Found code read on the last trial
   Once the tone followed the logic's ``tone`` output, it stopped on the same REF edge on which the
   held code replaced the last trial, and ``loop_post`` read the code at that instant. Three
   mismatch runs reported code 16 while the ring-down ran at code 15. The code is now read half a
   REF period after the tone stops.

Noise analysis under KLU
   The model bench's first deck ran .noise with ``option klu``, which ngspice does not support
   for noise, and no ``onoise_total`` was made. The noise runs now have a deck of their own
   without KLU.

Model search one code low
   The first search on the model ended on code 14 at tt and 5 MHz where the transistor loop ends
   on code 15. The model took the tone's phase at the core's input pins, but the tone comes
   through 5 kΩ a side into Gm1's input capacitance, which lags it by about 4° at 5 MHz. The
   model now carries that divider, and ends on the loop's code at every corner.

Offset samples not in the table
   The search first read the slicer's 30 offsets from the signoff table, which holds only the
   row's sigma with its sample count. It now reads the sigma and the count from that row.

Logic bench read the outputs before reset
   The cocotb bench started its REF and monitors in the same time step as it asserted reset, so
   the first read found every output unknown. Reset is now asserted 1 ns before REF starts.

Second crossing from the residual
   The first listed-miss rule looked for the crossing of the Q = 5 samples plus the part's
   residual offset over all codes. At 0.5 MHz the samples above code 21 are smaller than the
   −0.30 mV residual of part 2, which gave a second sign change, and the lock test stopped. The
   rule now looks only at the two codes that bracket the model's own crossing.

Model bench void under the planted gyrator fault
   In the CI run of dc088fd the faults check ran the model bench on the circuit with Gm3's tails on
   the Q line. At fast_hot the model of that circuit has no resonance at code 1, and the bench
   looked for the 5 MHz code by computing f0 at every code, so it stopped with an error after
   printing an f0 error of 62.8 %. A run that gives no value does not count as a catch, and the
   faults check failed. The model now finds its peak on a wide grid before the fine one, and
   places the 5 MHz code from f0(31) and compares only its neighbours, as the tuning bench does.
   ``signoff sim signoff/duitune.toml model --corner tt,slow_cold,fast_hot`` on d2e7977 then gave
   f0 errors of 71.0, 73.6 and 62.8 % with the patch applied and 0.029, 0.032 and 0.027 % without
   it. The whole ``.ci/run`` was not repeated on that commit; in the CI run of bf1452c the faults
   check caught the fault through model_f0, at 62.8 to 73.6 % over the three corners.

Power window taking a sample on a marker ramp
   The power reader averaged every sample whose window marker read within 0.01 of the window's
   number. The marker ramps in 1 ns from 0 to each higher window and passes through the lower
   numbers on the way, so a time point landing on a ramp joined a window it is far from, and the
   trapezoidal average then spanned the gap: in a datasheet power run it turned 37.5 µW into
   29.6 µW. The reader now averages only the longest unbroken run of marked samples, for the power
   bench and the datasheet's power curve alike, and a test plants a lone ramp sample. The power
   bench's waveforms from the CI run of dc088fd (tt and tt at 85 °C) were read again: every window
   there is one unbroken run, so that run's power and power-down figures stand.

Second release
--------------

Node 1 and VDUM collapsed at slow_cold
   The first cut of the resized unit (P tails of 0.5/2 at 333 nA) gave no response at slow_cold
   at the Q 5 and Q 10 settings below code 17: node 1 sat at 19 mV and VDUM at 0.18 V. The P
   tail is left about 0.11 V by the stack at 1.14 V, and at that current a W/L of 0.25 needs more.
   Once the tails of the off slices fall out of saturation, their dummies sink more from VDUM
   than they source, and VDUM and the node it feeds through the CMFB run to VSS. Every P tail,
   including the Q and CMFB diodes that mirror it, is now 1/1 at the same area, and every code
   works at every corner.

Half and quarter slices too strong
   Tails of a half and a quarter of the unit's current gave 2.39 to 2.50 and 1.36 to 1.47 quarter
   slices, against the rows' 1.5 to 2.5 and 0.5 to 1.5, because the pairs run near moderate
   inversion, where gm grows more slowly than the current. The half and quarter slices now stack
   three and six unit tails, a third and a sixth of the current, which give 1.72 to 1.81 and 0.96
   to 1.03 quarter slices (``array`` bench, schematic).

Off slices load the nodes at fast_hot
   An off slice's main pair has no tail current, so its shared source floats to the gate voltage.
   Its channels then sit at zero VGS and zero VDS and conduct about Ioff/UT between OUTP and OUTN,
   12 nS a slice at fast_hot against 0.16 nS at tt (``make unit``). At the 5 MHz code about 26 of
   33 slices are off, so this adds about half of the on slices' own loss to node 1 and is one
   reason Q still falls at fast_hot. It is not mended in this release. Pulling the floating source
   to a rail would change the gate capacitance between on and off, which the dummy exists to
   keep constant.

Tuning bench over its time-out at slow_cold
   Every code of the tuning bench solved its operating point twice, once in ``op`` and again in
   ``ac``, and the run at slow_cold passed 30 minutes on a loaded machine. The ``op`` lines were
   removed, because each AC analysis solves its own.

Planted gyrator fault leaves no resonance at slow_cold
   The CI run of f5359d8 failed its faults check: with Gm3's N tails on the Q line, the model
   bench at slow_cold gave no value, and a run that gives no value is no catch. At the Q 5
   setting that line carries about 42 nA a unit against the 333 nA of the resized unit, so at
   slow_cold node 1 falls to 12 mV and node 2 rises to 0.85 V. The core's response then rises
   from 0.2 MHz to the sweep's top at 42.4 MHz, and the model, built from the arrays at that
   operating point, follows it: at 40 MHz its magnitude is 0.0140, 0.0149 and 0.0174 at codes 8,
   16 and 31 against the core's 0.0143, 0.0149 and 0.0167 (read between the core's samples at
   37.6 and 42.4 MHz), and it has no peak below 9.5 GHz. Neither has an f0, so the bench has no
   f0 error to give at that corner. At tt and fast_hot the fault moves model_f0 to 61.6 and
   54.5 % against at most 2 % (``signoff sim signoff/duitune.toml model --corner tt,fast_hot`` on
   commit 019c8be with the patch applied, outside CI). The fault stays planted and is listed in
   ``signoff/pending``. In the CI run of 891ef37, where the model bench also measures the slicer's
   sampling instant and the lock range, the faulty bench stopped at fast_hot as well, with the
   peak at 0.30 MHz on the edge of its frequency grid after the sampling step, and gave 62.1 % at
   tt. Which of the bench's sweeps gave that peak at fast_hot was not looked into.

Layout builds of the faults check delete each other's PCell module
   The CI run of 8698fb9 failed: the gm_array faults check builds its two planted copies with
   ``make layout`` side by side, and one build stopped with ``FileNotFoundError:
   /tmp/bondpad_code_pre.py``. The kit's PCell library writes each preprocessed PCell module into
   the temporary folder under a fixed name and deletes it once loaded, so two klayout runs that
   share that folder can delete each other's file. Every klayout run of the Makefile now has its
   own TMPDIR under its build tree. The earlier CI run of 891ef37 passed with the same race left
   open.

VCM sinks in a long power-down at fast_hot
   Each N tail is off in power-down, with its gate on VSS, but at ff and 85 °C the 132 tails of the
   four arrays still leak 0.52 µA out of the held nodes at mid-supply (operating point with EN low
   and VCM forced to VDDA/2), against the 46 nA that the two-diode keeper could give. Node 1's
   common mode sank to a floor of 0.184 V (operating point with EN low), and wake-up from it took
   1.95 µs. The keeper is now class AB: a string of four diodes sets one follower's gate a VGS
   above mid-supply and the other's a VSG below it, and the followers, eight times the string's
   devices, draw 43 nA at tt together with the string but source the leakage with a droop of a
   few tens of millivolts. The floor is 0.571 V at fast_hot, 0.597 V at tt and 0.570 V at
   slow_cold, and wake-up from it takes 1.06 µs at fast_hot (commit 3cc92f4, outside CI).

Enable track beside VCM in the first bias layout
   The first placement of the bias cell sorted each row's channel tracks by name, which put the EN
   track beside VCM in three rows (40 fF of coupling) and VCM beside VBP_Q and VDDA on the trunks.
   The enable edges then held VCM about 24 mV high through power-down, and the extracted start-up
   at tt read 0.89 µs against the 1 µs limit. VCM and VDUM now run between the VDDA and VSS tracks,
   and with pgate, ngate, kick and degen take the top tracks of each channel, which no riser
   crosses. The Q line's cascode and its switch moved into the core row. Start-up at tt is 0.40 µs
   from EN and 0.57 µs on a supply ramp (``signoff run signoff/bias.toml`` on commit 7d80a8a).

A drawn block's configuration with undrawn neighbours
   The CMFB bench simulates both amplifiers inside the filter, so it also needs the bias cell and
   the slicer. Listed as cells without a layout in ``signoff/cmfb.toml`` they failed the row,
   because in a configuration of kind analog a row fails when a cell of its bench has no
   layout, and given through
   ``spice.include`` they lost the kit cells that they use. Until they were drawn the deck
   included their schematics itself. Now ``signoff/cmfb.toml`` lists both with their layouts, so
   the CMFB bench runs on every block extracted.

Systematic slicer offset from the track order
   The first slicer layout ran its core tracks sn, sp, on, op, CLK, so the clock track lay beside
   op alone. That put 1.20 fF from CLK on op against 0.43 fF on on, and sp and sn had unequal
   neighbours as well. The mean offset over 30 mismatch samples at tt was +6.7 mV (a build that was
   not committed). The tracks now run CLK, on, sn, sp, op, CLK, so each node has its mirror's
   neighbours, with one riser for the INN drains on the axis. The offset with no mismatch fell to
   +2.25 mV, and the mean over the samples is +2.41 mV (``signoff run signoff/slicer.toml`` on
   commit 39e2500), mostly because sp has two risers against sn's one. The trim cancels it, and
   the trim search reached code 13 of 15 at tt.

A layout script that exits without a layout
   ``klayout -zz -r`` exits 0 after ``raise SystemExit(...)`` and writes no GDS, so a failed
   slicer build looked like a good one. The script raises RuntimeError instead, and ``make
   layout-slicer`` then fails.

Power deck stopped at REF edges with a second reference pulse
   The power deck reads power-down current with REF at 10 MHz. Run with a second pulse source at
   10 MHz whose edges fell on the 5 MHz pulse's edges, it stopped with a time step too small at a
   REF edge 1.3 to 2.9 µs into the run, at 27 and 85 °C, long before that pulse was switched in;
   the same deck with the 5 MHz pulse alone ran through (4 µs test runs on the tree of
   882c499). Breakpoints of the two sources that coincide but for rounding, which leave the
   simulator a step of about 1e-21 s, are the likely cause; it was not traced further. The 10 MHz pulse now runs 25 ns late, and the search itself runs at
   5 MHz, because a deck with REF at 10 MHz throughout also stopped at REF edges at reltol 1e-3.

Trim range lost to the slicer's wiring
   With the slicer drawn, about 18 fF of wiring on each latch output diluted the latch-side trim
   units' shift, and the input-side units, which pull the other way, kept theirs, so the trim
   step fell from about 0.8 to 0.41 mV at tt and the trim range to 5.58 mV at slow_cold against
   the trim_range row's 10 mV. The latch units are now 0.41 µm long in place of 0.285 µm: the
   range is 11.04 mV at slow_cold and the step 0.84 mV at tt (``trim_range`` bench, every corner,
   outside CI). At 0.43 µm the trim residual's 3 sigma was 1.507 mV against 1.5 mV, and at 0.5 µm
   the step was 1.03 mV. The trim units' gate pads stay 0.34 µm from the device for every length,
   because at 0.22 µm their Metal1 bar came within 0.18 µm of the source and drain columns.

Extracted bias cell breaks the filter's operating point
   With the drawn bias extracted, the operating point of the wake and cmfb decks at tt did not
   converge: gmin and source stepping failed, and the transient operating point stopped at an
   internal node of one of the bias's rppd segments or at the keeper's string, which floats
   between open switches while the filter runs. Pulling the string's nodes to the rails while
   running did not cure it, and the followers' gates, pulled from about 0.9 V to VSS as EN rose,
   dumped their channel charge onto VCM, which slowed the bias's start-up from EN to 1.29 µs at tt
   (``.ci/run`` on commit 0ccc365, stopped after the bias configuration), so the pulls were taken
   out again. Nodesets at the
   bias lines' operating points did not cure it either. Runs of 2026-12-25 outside CI found that
   the operating point with EN low converges and the one with EN high at code 31 does not: the
   matrix goes singular at the internal node of the r3_cmc model in one of the degeneration
   resistor's ten rppd segments. Nodesets at all 50 named bias nodes, taken from the schematic's
   operating point, did not cure it. With each rppd chain of the extracted netlist merged into one
   device the operating point converged, but into the bias's zero-current state (VBN at 43 nV). The
   filter's configuration simulates the bias as a schematic, and ``signoff/pending`` lists it.

Power-down read from an operating point
   The power bench of commit 60cded7 took the analog supply's power-down current from an operating
   point with EN low after its transient, to read it after the keeper and the held nodes had
   settled. That operating point drew 25.4 µA from VDDA and 10.5 µA from VDDD at tt, against
   0.03 µA of VDDA current in the transient's own power-down window, so it is a spurious solution
   with the logic's and the bias's nodes between states. The same deck stopped with a time step
   too small at a REF edge at 85 °C, 12.78 µs in (CI run of 60cded7). The power bench of the CI
   run of 891ef37 was put back, and DR29 is listed in ``signoff/pending``.

Planted trim fault no longer applied
   The planted fault ``trim_drop_on_wrong_output`` edited the slicer's schematic at its trim
   units, and the resize of the latch units to 0.41 µm changed the lines it patched, so the faults
   check stopped with the patch rejected (CI run of 972abc4). A schematic-only patch would no
   longer reach the benches anyway, since the filter's configuration simulates the drawn slicer
   extracted. Its replacement, ``trim_drop_from_wrong_sign``, edits ``analog/slicer.spice`` and
   ``layout/slicer.py`` alike, so that LVS still matches and the trim_range row must catch it:
   with it, trim_range gives 7.30 mV at tt (``signoff sim``, outside CI). Every patch under
   ``tests/faults`` passed ``git apply --check`` on this change. In the CI run of f809c6d the
   faults check still did not catch it: trim_range read 11.04 mV at slow_cold, as without the
   fault, because the fault's copy of the project kept the slicer layout built before the patch.
   The fault now names ``make layout-slicer`` as its build step, as the slicer's own
   configuration does for its layout fault.

Power bench at 10 MHz REF
   A power bench that ran REF at 10 MHz from the start, so that its search window held code steps
   with the tone on and power-down was read 4 to 5 µs after EN fell, stopped with a time step too
   small at node ref in six runs outside CI (branch dr29): at 85 °C at a REF edge 5.61 µs
   in, and 0.94 µs in with REF's edges moved by 25 ns; at 27 °C at REF edges 1.78 and 2.48 µs in,
   and at 8.25 µs, where EN falls. Moving the edges away from every other source's corners, 2 ns
   edges and a transient iteration limit of 100 did not cure it, and the cause was not found. The
   power bench at 5 MHz stays, and DR29 stays in ``signoff/pending``.

Second common-mode state after a wake-up at the upper codes
   Woken from the power-down floor with every block extracted, the filter at code 82 and Q 5
   (typical transistors, 1.14 V, 0 °C) had node 1's common mode 518 mV below VCM 2 µs after EN and
   node 2's 184 mV above it, and stayed there. The same followed at slow_cold at code 104 with Q 10,
   at tt at code 127 with Q 10, and with slow transistors at 1.26 V and 85 °C at code 97 with Q 5
   (``wake_10m`` bench on commit 7f7bb4e, outside CI). The bias's start-up kick (0.5/0.5 µm, its
   gate precharged to VDDA in power-down) pulled pgate to 0.65 V against its 0.79 V operating point,
   so VBN rose to 0.45 V against 0.31 V and the Q lines overshot alike. For about 100 ns Gm3's and
   Gm4's N tails carried many times their current while their P tails waited for the CMFB
   amplifiers, and node 1 fell by 0.3 to 0.5 V. With node 1 low, Gm3's NMOS pairs are off and its P
   tails lift node 2, which turns Gm4's PMOS pairs off, so CMFB 1 has nothing left to act with and
   Gm4's N tails hold node 1 near VSS. The filter's own benches simulate the bias as a schematic and
   wake only at the 5 MHz code with Q 2, so none of them met the state. The kick's series switch is
   now 0.15/20 µm, which caps the kick at 0.9 µA in place of 60 µA (tt, ngate at 0.1 V), and the
   kick device 0.15/0.5 µm, whose smaller gate lets kick fall soon after the core runs. At code 82
   and Q 5 VBN now peaks at 0.38 V and node 1 dips by 32 mV. A kick device of 0.15/5 to 0.15/40 µm
   with the switch unchanged also woke the filter there, with dips of 140 to 27 mV, but kept kick
   high longer and settled the lines later. The state is still near at the top code. At slow_cold,
   code 127 and Q 2 node 1 dips by about 250 mV (``make wake-codes``), because pgate still
   undershoots by 36 mV for about 300 ns, so VBN and VBN_Q overshoot by about 50 mV and VBP_Q by
   about 30 mV, and Gm1's and Gm2's N tails outrun their P tails as well. With a kick sense 2.5
   times as strong, which ends the kick sooner, that case fell into the second state. A 0.15/40 µm
   switch (0.47 µA) cut that dip to 110 mV, but the lines came up later and the wake_10m_slow_cold
   row read 2.09 µs at Q 10 against 2 µs (``signoff run signoff/bias.toml``, outside CI), where the
   output's envelope, at a Q near 14, beats against the 10 MHz tone until after 2 µs. The 0.15/20 µm
   switch stays.
