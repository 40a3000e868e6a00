Verification
============

Every figure is judged by the sign-off command through ``signoff/duitune.toml``, of kind models,
which includes the locked limits. Its leaf cells are gm_array (with gm_unit), cmfb, bias and
slicer. The decks include ``analog/duitune_biquad.spice`` and ``analog/duitune_core.spice``, and the
logic enters either through d_cosim (Icarus) or as its Yosys netlist on the kit's cells. Every
full-filter bench loads BPP/BPN with one more gm_array as the next stage and drives the control
pins through kit cells. gm_array, the CMFB amplifier and the slicer are drawn
(``layout/gm_array.py``, ``layout/cmfb.py``, ``layout/slicer.py``), so every filter bench simulates
the four arrays, the next stage, both CMFB amplifiers and the slicer as extracted by the sign-off
command (capacitance only). The bias is drawn as well (``layout/bias.py``), but the filter's
benches simulate it as a schematic, because with it extracted the operating point of the wake and
cmfb decks at tt did not converge (failures chapter, ``signoff/pending``). Only the bias's own
configuration wakes the filter with the bias extracted, starting from the operating point with EN
low, which converges. The biquad's
capacitors, hold gates and wiring are schematics with estimated wire loads. Each drawn block has
its own configuration of kind analog, which holds it alone to DRC, LVS and its own locked row on
the extracted layout, with one planted layout fault that LVS must catch:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Configuration
     - Row
     - Bench and planted fault
   * - ``signoff/gm_array.toml``
     - gm_linearity, half_slice, quarter_slice
     - ``array``; ``dummy_drain_on_outp``, ``quarter_tail_full``
   * - ``signoff/bias.toml``
     - bias_startup, wake_10m_tt_low_cold and wake_10m_slow_cold (own)
     - ``bias`` (the bias alone with its line loads) and ``wake_10m`` (the filter with every block
       extracted, the bias included); ``bias_mirror_unit_swapped`` (one mirror unit moved from the
       VBN_CMFB line's source to the VBN line's)
   * - ``signoff/cmfb.toml``
     - cmfb_stability
     - ``cmfb`` (both loops in the filter, arrays and slicer extracted, bias a schematic);
       ``cmfb_tail_fingers_miscounted`` (a tail finger of one pair drawn in the other's column)
   * - ``signoff/slicer.toml``
     - slicer_offset, 30 mismatch samples
     - ``slicer``; ``slicer_input_units_on_output`` (the input trim units' gates on the latch
       outputs)

In the CI run of 60cded7 the drawn blocks' own configurations ended SIGNOFF PASS, each with DRC
and LVS clean and its planted fault caught by LVS: bias_startup 0.583 µs worst (fast_hot, of six
values from 0.405 µs), cmfb_stability 58.9° worst (fast_hot), slicer_offset σ = 2.21 mV over 30
samples at tt, and gm_array's three rows as before. The filter's own configuration had not ended
when this chapter was committed.

Benches
-------

Bench wall times are from the CI run of 891ef37, where the benches of both configurations shared
the machine's eight cores, so an idle machine is faster. Each is the time of its tt run, or the
mean of a sample, read from the run folders' file times.

.. list-table::
   :header-rows: 1
   :widths: 10 50 22 10

   * - Bench
     - What the deck does
     - Rows
     - Wall time at tt
   * - loop
     - Power-on with start held high, so that the search begins at the ready edge (the 20th REF
       rising edge after EN), against a 5 MHz reference, the logic in d_cosim. The deck's timeline
       follows from the longest search, 130 REF cycles from EN to done, so the deck runs 30.4 µs.
       The 60 mVpp sine tone follows the logic's ``tone`` output, so the trim runs with the input
       at its common mode. After the search, a ring-down at Q = 5 timed once below 5 mV, with its
       DC level removed, and corrected to ω0. Power-down with Q = 2 selected, then wake-up with the
       tone on.
     - lock_tt, search_f0, wakeup
     - 37 min
   * - tuning
     - AC at codes 1 and 8 to 31 and at the top code (31 slices with the half and quarter
       slices), Q = 5, f0 at the peak of \|BP/IN\| by a parabola through the largest point of a
       fine grid; then Q and centre gain at each of the five settings at the 5 MHz code, Q fitted
       to the points between 30 % and 80 % of the peak
     - tune_low_tt, tune_high_tt, tuning_linearity, range_top (own)
     - 15 min
   * - power
     - Both supplies, with the logic as its synthesised kit cells on transistors running a search,
       at 1, 16 and 31 slices and Q = 1 and 10, then EN low with REF running, and last with REF
       stopped (window 8, 10.05 to 10.65 µs)
     - power, pd_current, pd_current_hot
     - 25.5 min (CI run of f809c6d; 24.9 min at 85 °C)
   * - trim
     - The slicer alone at zero input runs the logic's trim search (sign, then magnitude bits 3 to
       0, majority of three) from the control section, then the threshold left is found over
       ±8 mV
     - trim_residual (own, 30 samples)
     - 28 s a sample
   * - slicer
     - The slicer alone at zero trim with its clock gate and load, threshold found over ±32 mV,
       then 5 mV steps, two decisions ahead of each, for the decision delay and the energy per
       decision
     - slicer_offset (30 samples)
     - 32 s a sample
   * - wake
     - Fixed 5 MHz code found by AC, Q = 2, the 60 mVpp tone, wake-up from the operating point in
       power-down (the floor) and after 20 µs of power-down, read at the waveform's own points
     - wake_after_pd (own)
     - 3.2 min (CI run of f809c6d)
   * - flow
     - ``flow/flow.sh``: the logic through the stock OpenROAD flow to a routed layout, timed at
       the slow and fast corners, then ``benches/flow_post.py`` reads its slacks and violations
       (physical flow chapter)
     - flow_setup, flow_hold, flow_violations
     - 5.5 min
   * - thd
     - Finds the 5 MHz code by AC, then a 30 mVpp differential 5 MHz tone at Q = 2 and ten periods
       of spectrum
     - thd
     - 5.8 min
   * - cmfb
     - Loop gain of both common-mode loops by voltage and current injection at the CMFB output,
       and each node's closed-loop common-mode resistance, at codes 1 and 31
     - cmfb_stability
     - 4.5 min
   * - tone2m
     - Bit 6's trial (code 64, 16 slices, Q = 1) against a 2 MHz reference and its sine tone,
       slicer input at REF's rising edges
     - first_decision_2mhz (own)
     - 4.4 min
   * - trim_range
     - The slicer's threshold at trim 0, +15 and −15, each found over ±32 mV, and the decision
       delay at full-scale trim of each sign
     - trim_range (own)
     - 1.0 min
   * - noise
     - .noise from 1 to 20 MHz at the 5 MHz code and Q = 2, without KLU
     - noise
     - 2.8 min
   * - bias
     - EN step and a 10 µs VDDA ramp, each line loaded by its tails, to the last line within 1 %
     - bias_startup
     - 13 s
   * - rtl
     - The directed Icarus test of the search logic
     - search_directed (own)
     - 17 s
   * - logic
     - The cocotb bench of the search logic against the Python model, and the reset test (see the
       logic bench chapter)
     - logic_bench
     - 10 s
   * - model
     - ``model/bench.py``: the core's operating point at the five Q settings and its AC peak at
       codes 32, 64, 124 and 127, .noise, the extracted array's two-port at code 0, 31 slices and
       the half and quarter slices alone, the node loads and the slicer's sampling instant, then the
       Python model's f0 at the same codes, its Q and the search's lock range (model chapter)
     - model_f0, q10 (stretch), lock_range
     - 16 min
   * - array (``signoff/gm_array.toml``)
     - The drawn array alone, extracted, inputs and outputs at VCM, tails from diodes at 333 nA a
       unit: transconductance at codes 1 and 8 to 31, port capacitance at codes 1 and 31, and the
       half and quarter slices' transconductance in quarter slices
     - gm_linearity, half_slice and quarter_slice (own)
     - 42 s, all corners

The slicer, trim and trim_range benches find a threshold in two steps. A successive
approximation first brackets it within 31 µV. Each trial is a short transient from the operating
point at its level, so the input's 101.5 ns pole adds no lag, and DEC is read 30 ns after the
first clock edge. A ramp up and down at 0.03 mV a cycle over ±0.09 mV about that estimate then
gives the threshold, as the mean of the inputs at which DEC changes on the way up and on the way
down. Where DEC does not change both ways, the ramp is run again over ±0.45 mV. The figures
therefore have the ramp's resolution of 0.03 mV. The trim search also reads each decision 30 ns
after its edge.

The three benches' wall times come from ``signoff sim signoff/duitune.toml BENCH -j 2`` outside CI
while other simulations shared the machine: slicer at tt, 10 minutes 1 second for 30 samples
(commit c7e77c2), trim at tt, 8 minutes 53 seconds for 30 samples (commit 2f34ae8), and trim_range
at the three corners, 2 minutes 18 seconds (commit 2f34ae8, 68 to 72 s a corner). A sample's time
is the run's wall time over its samples, times its two jobs. The former decks, whose ramps narrowed
in on the threshold from ±30 mV, took 5.0 and 2.7 minutes a sample and 7.5 minutes at tt in the CI
run of 0900145, and 3.1 and 2.4 minutes a sample and 6.5 minutes when run again beside the new
ones.

``.ci/run`` in a fresh clone of commit 891ef37 with an empty HOME took 63 minutes 46 seconds on
the eight cores and exited 0 (SIGNOFF OPEN for the filter, SIGNOFF PASS for the array). The
filter's spec check took 43 minutes, most of it the three loop decks, which run together, and
its faults check 19 minutes. The CI run of 0900145, before the loop deck started its search at
the ready edge and before the shorter slicer and trim benches, took 89 minutes 40 seconds. With
the bias, CMFB and slicer drawn, each in its own configuration beside the filter's, ``.ci/run`` in
a fresh clone of commit f809c6d took 97 minutes 28 seconds and exited 1: the four blocks' own
configurations ended SIGNOFF PASS, the filter's spec check took 72 minutes, with the loop deck at
57 minutes at tt, and its faults check 25 minutes, in which the planted trim fault was not caught
because its copy kept the unpatched slicer layout (failures chapter). With that mended,
``.ci/run`` in a fresh clone of commit 8f08db7 with an empty HOME took 87 minutes 25 seconds and
exited 0: SIGNOFF PASS for the bias, CMFB, array and slicer configurations, and SIGNOFF OPEN for
the filter's, whose spec check (63 minutes) missed only first_decision_2mhz and whose faults check
(24 minutes) caught three of its four planted faults, all but ``gyrator_tails_on_q_line``, both on
``signoff/pending``. With the bias configuration's ``wake_10m`` bench added, ``.ci/run`` in a
fresh clone of commit 0eedd38 with an empty HOME took 106 minutes 30 seconds and exited 0, with
the same verdicts: the filter's spec check took 78 minutes and its faults check 28 minutes, and
the bias configuration's spec check 13 minutes beside them. The results table comes from that
run. The aim of 30 minutes is missed and listed in ``signoff/pending`` (target_ci_30min).

Design targets missed
---------------------

These are the plan's own targets, tighter than the specification, that the design misses. No
row of the specification rests on them.

.. list-table::
   :header-rows: 1

   * - Target
     - Design
     - Consequence
   * - every Q setting within ±10 % of nominal at every corner
     - Q 5 spans 4.685 to 6.165 and Q 10 spans 8.548 to 13.720 (``tuning``, commit 8200e45)
     - see Unit sizing and Q at each setting; q10 (stretch) is printed by the model bench
   * - slicer offset sigma at most 2 mV alone
     - σ = 2.47 mV over 30 samples (``slicer``, CI run of 0900145; the slicer is unchanged since
       the first release)
     - the 10 mV row holds, and the trim cancels it
   * - slicer aperture delay at most 3 ns at full-scale trim
     - 6.5 to 6.9 ns at zero trim at tt, 7.0 to 8.4 ns at full scale from the clock edge to DEC
       (``slicer``, ``trim_range``, CI run of bf1452c)
     - the sample is taken about 12° late at 5 MHz, which puts f0 near 2 % high at Q = 5 and is
       part of every loop figure; a tail of three times the current gave 3.1 to 3.5 ns in a
       scratch deck outside CI, but a step of 1.15 mV
   * - output capacitance equal within 0.1 fF between a slice on and off
     - 0.76 fF more at code 1 than at code 31 on each output (83.41 against 82.65 fF, ``array``
       at tt, extracted, commit 019c8be)
     - the dummy drains sit on VDUM, so the outputs see the main pairs switch; tuning linearity
       stays within 0.25 %
   * - VDUM source impedance at most 50 kΩ
     - 97.7 kΩ (``make vdum``, commit 8200e45: the bias cell with its tail lines loaded as in the
       core, 0.5 µA drawn each way at tt)
     - VDUM moves about ±49 mV for ±0.5 µA of dummy current imbalance
   * - ``.ci/run`` within 30 minutes
     - 63 minutes 46 seconds (CI run of commit 891ef37)
     - the three loop runs (37 minutes each, in parallel) and the faults check (19 minutes, most
       of it the model bench with the planted gyrator fault) set the time

Unit sizing and Q at each setting
---------------------------------

The second release resized the transconductor unit for range at every corner and for Q at
fast_hot (design chapter). Every attempt used NMOS pairs of 0.25/2 and PMOS pairs of 0.6/1 with
N tails of 0.5/2 at 333 nA a tail, and differed in the P tails and the Q-line diodes. Each was run
with ``signoff sim signoff/duitune.toml tuning`` at tt, slow_cold and fast_hot, outside CI; Q is
fitted at the code nearest 5 MHz. gu/go is one unit's transconductance over its output
conductance, from ``make unit`` (commit 48cb87d, P tails 1/1).

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 10 24 22

   * - Attempt (run)
     - P tails, Q diodes (units)
     - f0 at the top code, slow_cold
     - gu/go, fast_hot
     - Q, settings 1 / 2 / 3 / 5 / 10
     - Outcome
   * - 1 (tree of 8add41d, arrays as schematics)
     - 0.5/2; 5, 10, 16, 28, 67
     - 14.41 MHz
     - not run on this unit
     - tt 1.07 / 1.68 / 2.34 / 3.55 / 7.04; slow_cold 1.10 / 1.74 / 2.45 / none / none;
       fast_hot 1.02 / 1.57 / 2.11 / 3.04 / 5.33
     - node 1 and VDUM collapsed at slow_cold at the Q 5 and Q 10 settings below code 17
       (failures chapter)
   * - 2 (commit 4dd9d9c, arrays as schematics)
     - 1/1; 5, 10, 16, 28, 67
     - 14.41 MHz
     - 56.9
     - tt 1.06 / 1.68 / 2.34 / 3.54 / 7.03; slow_cold 1.09 / 1.74 / 2.45 / 3.79 / not reached
       (the run passed its 30-minute time-out); fast_hot 1.01 / 1.56 / 2.11 / 3.03 / 5.32
     - every code works; the first-guess diodes leave the Q 5 and Q 10 settings about 30 % low
   * - 3, kept (commit 8200e45, arrays extracted)
     - 1/1; 5, 13, 23, 48, 124
     - 12.24 MHz
     - 56.9
     - tt 1.12 / 2.13 / 3.21 / 5.64 / 11.98; slow_cold 1.15 / 2.22 / 3.41 / 6.17 / 13.72;
       fast_hot 1.07 / 1.97 / 2.87 / 4.69 / 8.55
     - diodes refitted and centred over the three corners

The slow_cold figures of attempts 1 and 2 were read from the grids that the runs left, with
``benches/tuning_post.py``'s own peak and Q fits, since neither run's post script finished.

Centre gain at the settings 1 / 2 / 3 / 5 / 10 in attempt 3: tt 0.96 / 0.95 / 0.95 / 0.92 /
0.86, slow_cold 0.97 / 0.97 / 0.96 / 0.95 / 0.91, fast_hot 0.93 / 0.91 / 0.88 / 0.82 / 0.69. The
lowest, 0.69 at Q 10 and fast_hot, is −3.2 dB, within the −6 dB target. The codes nearest 5 MHz
are 10, 12 and 9 at tt, slow_cold and fast_hot.

The design target of every setting within ±10 % of nominal at every corner is missed after these
three attempts, at the Q 5 and Q 10 settings: they span 4.685 to 6.165 and 8.548 to 13.720. The
spread comes from the loss on node 1, which grows from slow_cold to fast_hot with the on slices'
gds and with the off slices' channels at zero VGS (failures chapter), while the Q line's current
is fixed. The Q target stands in ``signoff/pending`` as a missed design target. The gu/go target
of at least 40 at fast_hot is met (56.9). So is the power target of 90 µW for the whole filter with
its logic at tt: with the centred Q diodes the power bench gives 86.6 µW at worst (code 1, Q = 1),
51.6 µW at best (code 1, Q = 10), and 0.45 µA in power-down (``signoff sim signoff/duitune.toml
power --corner tt`` on commit 019c8be, outside CI); before the diodes were centred it gave
90.16 µW.

The first release's Q table against the NMOS pairs' W/L, from decks that were not kept, is
dropped: its units are gone, and no kept make target reproduces it.

Directed test of the search
---------------------------

``make test-rtl`` runs ``tests/rtl/test_ctrl.sv`` against the RTL with a slicer model that takes
each decision as the sign of A·y/(1+y²) plus an offset and the trim's effect (A = 26 mV,
y = Q·(c/c0 − c0/c) in seven-bit codes), evaluating at every rising edge of REF ? sen : sfall,
with the tone inverted at falling-edge evaluations. Locks run from code 8 to 124 in steps of half
a code (233 positions). The counts of searches that end outside ±12 % of the lock are listed
misses, not failures:

.. list-table::
   :header-rows: 1

   * - Case
     - Outside ±12 %
   * - no offset
     - 0
   * - untrimmed, +7.5 mV and −7.5 mV
     - 75 (53 at +7.5 mV, 22 at −7.5 mV)
   * - residual of ±1.5 mV after trim
     - 1 (lock 8.0 ends at code 7, −12.5 %)
   * - ±7.5 mV with the trim search at a 0.75 mV step
     - 1 (the same lock)

The test also checks, as failures: wrong upper-bit decisions repaired by the five bits searched
again from 16 codes below, votes that end a code step after two agreeing decisions, range_err with
no tone and code-dependent offsets of 0.4 to 1 mV over several seeds, references below and above
the range, the same lock reached from both sides, the trim found to within one step of a known
offset of either sign, trim at code 64 whatever code is held, code and trim held through
power-down and restored on abort, REF stopped high and low across en while idle and in a search,
en low with REF stopped half a cycle later and start held high on wake-up, a tone-less search
after a good one, start moved across REF's edge in 0.25 ns steps, the ready edge at the 20th REF
rising edge after en rises, the enables' edges and overlap, and the falling vote at least 1.5
cycles after its step's change. On commit e334c19 it reported 12370 checks passed and 0 failed,
a longest search of 105 REF cycles (shortest 89, mean 98.8) and a trim phase of 22.

Trim
----

The trim's step and range at the three corners, and its decision delay, come from the first
release's CI run of bf1452c (``trim_range``, every corner; ``slicer``, zero trim). The slicer is
unchanged since, and the CI run of 0900145 gave the same ranges, 11.13, 10.70 and 12.65 mV, and
the same residual, 1.28 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range +15 / −15 (mV, ≥ 10)
     - Delay at +15 / −15 (ns)
   * - tt
     - 0.742
     - 11.13 / 11.14
     - 7.02 / 6.97
   * - slow_cold
     - 0.713
     - 10.70 / 10.70
     - 8.40 / 8.34
   * - fast_hot
     - 0.843
     - 12.65 / 12.65
     - 7.43 / 7.39

At zero trim the decision comes 6.53 to 6.87 ns after the clock edge at tt, over the 30 samples of the slicer bench.

The residual after the trim search over 30 fixed-seed samples at tt (``trim``) has a 3σ of
1.28 mV about a mean of -0.02 mV, with values from -0.70 to +0.73 mV against the project row's 1.5 mV. The successive approximation keeps a bit while the
decision still equals the sign, so the residual lies between zero and one step on the offset's
side and its mean is about half a step.

The threshold search of commit 2f34ae8 gives the same figures within the ramp's 0.03 mV, on the
same samples and seeds. The former decks' figures are those quoted above, and the new ones come
from the runs of commits 2f34ae8 and c7e77c2 named under Benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - Former decks
     - Decks of commit 2f34ae8
   * - slicer offset σ, 30 samples at tt
     - 2.47 mV
     - 2.467 mV
   * - decision delay at zero trim, 30 samples at tt
     - 6.53 to 6.87 ns
     - 6.53 to 6.87 ns
   * - trim residual 3σ, 30 samples at tt
     - 1.28 mV, values −0.70 to +0.73 mV
     - 1.274 mV, values −0.703 to +0.718 mV
   * - range +15 / −15, tt
     - 11.13 / 11.14 mV
     - 11.144 / 11.159 mV
   * - range +15 / −15, slow_cold
     - 10.70 / 10.70 mV
     - 10.705 / 10.721 mV
   * - range +15 / −15, fast_hot
     - 12.65 / 12.65 mV
     - 12.643 / 12.659 mV
   * - delay at +15 / −15, tt, slow_cold, fast_hot
     - 7.02 / 6.97, 8.40 / 8.34, 7.43 / 7.39 ns
     - 7.02 / 6.97, 8.40 / 8.33, 7.43 / 7.39 ns

The former decks were also run again outside CI on slicer samples 1 to 4, trim samples 1 and 2 and
trim_range at tt. Their thresholds and shifts differ from the new decks' by 0.003 to 0.020 mV, and
their delays by at most 0.004 ns. With the planted fault ``trim_drop_on_wrong_output`` applied,
trim_range gave −2.58, −0.70 and −3.53 mV at tt, slow_cold and fast_hot (commit c7e77c2), the same
worst as in the CI run of 0900145. That fault patched the schematic alone; since the slicer is
drawn, the filter's benches simulate it extracted, and the fault was replaced by
``trim_drop_from_wrong_sign``, which patches the schematic and the layout alike: bit 3's
negative-sign drop inverter takes the positive sign's add control. With it, trim_range gives
7.30 mV at tt (+8.10 / −7.30 mV, a run of ``signoff sim`` outside CI on the tree of this change).

The slicer's energy per decision is taken from the 5 mV steps since commit c7e77c2, and is 187.5 to
194.5 fJ over the 30 samples. A decision next to the threshold regenerates slowly and draws up to
about 300 fJ, so a mean over a ramp depends on its span. It was 234 to 239 fJ over the former
±0.45 mV ramp on samples 1 to 4, and 261.5 to 282.8 fJ over the ±0.09 mV ramp of commit 2f34ae8.

Wake-up after power-down
------------------------

The ``wake`` bench holds the code nearest 5 MHz, found by AC, and Q = 2 with no search. Its
transient starts from the operating point with EN low, which is the floor that a power-down of
any length reaches, wakes at 0.2 µs, powers down again from 5.2 to 25.2 µs and wakes once more.
Each wake-up is read from the waveform's own time points, each half-cycle's peak from the parabola
through its three largest samples, against a settled level over three periods that must begin at
least 1 µs after the reported time. The bench prints node 1's common mode running, at the floor and
at the end of the 20 µs power-down (cm_active_v, cm_floor_v, cm_pd_end_v), so that the waveform
shows whether 20 µs reaches the floor. In runs outside CI with the CMFB and slicer as schematics
(keeper of commit 3cc92f4):

.. list-table::
   :header-rows: 1

   * - Corner
     - Running (V)
     - Floor (V)
     - End of 20 µs (V)
     - Wake-up, worst (µs)
   * - tt
     - 0.594
     - 0.597
     - 0.597
     - 0.56
   * - slow_cold
     - 0.560
     - 0.570
     - 0.570
     - 0.57
   * - fast_hot
     - 0.629
     - 0.571
     - 0.571
     - 1.06

Before the class AB keeper the floor at fast_hot was 0.184 V and wake-up read 1.95 µs (failures
chapter). The CI run of 60cded7 gives the row wake_after_pd with the CMFB and slicer extracted, in
the performance table of the datasheet.

Wake-up at the upper codes
--------------------------

The ``wake_10m`` bench of ``signoff/bias.toml`` wakes the filter with every drawn block extracted,
the bias included, from its operating point with EN low, which is the power-down floor. The code
is held and REF is idle, and a 60 mVpp differential tone at 10 MHz drives INP/INN through 5 kΩ a
side. Wake-up is read as in the ``wake`` bench, against node 1's settled common mode, and a run
whose settled common mode lies more than 50 mV from VCM fails, because the filter's second state
(failures chapter) settles too, with node 1 near VSS. The bench also prints both nodes' common mode
2 µs after EN and node 1's lowest common mode. Its rows run at the 10 MHz code of the loop-range
run at tt (code 82), at typical transistors, 1.14 V and 0 °C, and at slow_cold's (code 104), each
with Q 5 and Q 10.

``make wake-codes`` runs the same bench outside CI at codes 82 and 127 with every Q setting, at
the three corners, each at 1.14 and 1.26 V and at 0 and 85 °C (120 runs). Its tone stays at
10 MHz, so at a code whose f0 lies far from 10 MHz the 1 dB criterion at Q 10 times the beat of
the output's envelope against the tone rather than the wake-up. On commit 0cef928 (figures read
with the post of commit caaf4e5), no run settled in the second state. The largest common-mode
errors at 2 µs are the Q 1 setting's settled offset. At slow_cold, code 82 lies well below 10 MHz
and the output settles near a tenth of the tone, so its Q 10 readings are the beat, with node 1's
common mode settled within 1 µs:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Node 1 lowest, V
     - Node 1 from VCM at 2 µs, largest, mV
     - Wake-up, worst, µs
   * - tt, code 82
     - 0.433 (Q 1, 1.14 V, 0 °C)
     - −10.6 (Q 1, 1.14 V, 0 °C)
     - 1.89 (Q 10, 1.14 V, 0 °C)
   * - tt, code 127
     - 0.398 (Q 1, 1.14 V, 0 °C)
     - −10.6 (Q 1, 1.14 V, 0 °C)
     - 0.90 (Q 5, 1.14 V, 85 °C)
   * - slow_cold, code 82
     - 0.399 (Q 1, 1.14 V, 0 °C)
     - −18.2 (Q 1, 1.14 V, 0 °C)
     - 2.35 (Q 10, 1.14 V, 85 °C); no settled reading in the window at Q 10, 1.14 V, 0 °C
   * - slow_cold, code 127
     - 0.316 (Q 2, 1.14 V, 0 °C)
     - −18.2 (Q 1, 1.14 V, 0 °C)
     - 0.86 (Q 2, 1.14 V, 0 °C)
   * - fast_hot, code 82
     - 0.430 (Q 1, 1.14 V, 85 °C)
     - +18.9 (Q 1, 1.26 V, 85 °C)
     - 1.27 (Q 1, 1.14 V, 85 °C)
   * - fast_hot, code 127
     - 0.411 (Q 1, 1.14 V, 0 °C)
     - +18.8 (Q 1, 1.26 V, 85 °C)
     - 1.26 (Q 1, 1.14 V, 85 °C)

Crossings
---------

These crossings were run on the first release's unit and have not been run again on the second
release's, except the trim-range crossing at the end of this section. ``make crossings`` ran each
block's shortest bench once at six crossings of the specification's ranges, from
``benches/crossings.toml``, outside CI. bias, cmfb, wake, tone2m and three trim_range
corners ran on commit c9c1d60 with the extracted arrays; the other three trim_range corners ran
again on commit 7f53aab, because the first run's post script had changed under it and read none
of their figures. The trim_range deck's threshold ramps are the same in both commits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ss_cold
     - ss, 1.20 V, 0 °C, typical
   * - ff_hot_low
     - ff, 1.14 V, 85 °C, bcs
   * - ff_wcs_cold_low
     - ff, 1.14 V, 0 °C, wcs (fast MOS against slow passives)
   * - ss_bcs_hot_high
     - ss, 1.26 V, 85 °C, bcs (slow MOS against fast passives)
   * - sf
     - sf, 1.20 V, 27 °C, typical
   * - fs
     - fs, 1.20 V, 27 °C, typical

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias start-up, µs (≤ 1)
     - CMFB phase margin, worst, ° (≥ 45)
     - wake-up after 0.6 / 20 µs, µs (≤ 2)
     - first decision at 2 MHz, mV (≥ 7.5)
     - trim range, mV (≥ 10)
   * - ss_cold
     - 0.453
     - 62.8
     - 0.25 / 0.25 (code 17)
     - 10.35
     - 10.84
   * - ff_hot_low
     - 0.446
     - 60.2
     - 0.75 / 1.95 (code 12)
     - 7.24, missed
     - 12.21
   * - ff_wcs_cold_low
     - 0.444
     - 63.0
     - 0.57 / 0.57 (code 15)
     - 10.50
     - 10.50
   * - ss_bcs_hot_high
     - 0.454
     - 60.4
     - 0.47 / 0.87 (code 12)
     - 8.05
     - 12.25
   * - sf
     - 0.444
     - 61.6
     - 0.45 / 0.45 (code 15)
     - 9.83
     - 10.04
   * - fs
     - 0.451
     - 61.9
     - 0.45 / 0.85 (code 14)
     - 9.14
     - 12.26

The first decision at 2 MHz misses at ff_hot_low as it does at fast_hot, and stays listed with
that row. Wake-up after the long power-down is slowest where the N tails leak most (ff and
85 °C), because VCM sinks during the power-down (failures chapter); it holds at 1.95 µs.

``make crossing-trim`` runs trim_range at one more crossing, sf_wcs_cold_low (sf, 1.14 V, 0 °C,
wcs passives). On commit 8200e45 it gave a trim range of 9.65 mV against the row's 10 mV, outside
CI; the crossing is listed in ``signoff/pending``.

Loop on mismatch samples
------------------------

This run is the first release's, on its unit; it has not been run on the second release's.
``make loop-mismatch`` ran the whole loop at tt on three fixed-seed mismatch samples (seeds 1 to
3), with the extracted arrays, outside CI on commit c9c1d60. The nominal run came with it. The
first three runs' post script read the code on the edge where the held code replaces the last
trial (failures chapter), so their codes below come from the same waveforms read again by the
mended script of commit d56eda2; f0 and Q are unchanged by it.

.. list-table::
   :header-rows: 1

   * - Run
     - Code found
     - f0 (MHz)
     - f0 error (±12 %)
     - Q of the ring-down (setting 5)
     - Wake-up (µs)
   * - nominal, no mismatch
     - 15
     - 5.061
     - +1.22 %
     - 5.03
     - 0.35
   * - seed 1
     - 15
     - 5.151
     - +3.01 %
     - 5.36
     - 0.35
   * - seed 2
     - 15
     - 5.182
     - +3.65 %
     - 5.25
     - 0.35
   * - seed 3
     - 16
     - 4.973
     - −0.53 %
     - 6.01
     - 0.35

Every search finished at 18.1 µs with range_err low, and the ring-down was timed on each sample
with its DC level removed. The project row lock_mismatch in ``benches/mismatch.toml`` holds all
three samples to ±12 %, and was met.

Loop at the ends of the REF range
---------------------------------

``make loop-range`` ran the whole loop (``benches/loop_2m.sp`` and ``benches/loop_10m.sp``, the
same circuit as the loop deck, extracted arrays) at 2 and 10 MHz at the three corners, outside CI
on commit 6103281. Beside each result is the model's search of a part without mismatch at the
same reference (``model/search.py`` on the corner's model bench record, model bench run ``build/model3`` of commit a6bdffc, model chapter).

.. list-table::
   :header-rows: 1

   * - REF (MHz)
     - Corner
     - Code found
     - f0 (MHz)
     - f0 error (±12 %)
     - Q of the ring-down (setting 5)
     - Wake-up (µs)
     - Model's code
     - Model's f0 error
   * - 2
     - tt
     - 16
     - 1.948
     - −2.63 %
     - 5.28
     - 0.94
     - 16
     - −2.60 %
   * - 2
     - slow_cold
     - 20
     - 1.938
     - −3.10 %
     - 5.76
     - 0.94
     - 20
     - −3.57 %
   * - 2
     - fast_hot
     - 13
     - 1.929
     - −3.58 %
     - 3.83
     - 0.94
     - 13
     - −3.36 %
   * - 10
     - tt
     - 82
     - 9.979
     - −0.21 %
     - 6.42
     - 0.27
     - 82
     - −0.22 %
   * - 10
     - slow_cold
     - 104
     - 10.110
     - +1.10 %
     - 7.19
     - 0.17
     - 103
     - −0.76 %
   * - 10
     - fast_hot
     - 67
     - 9.908
     - −0.92 %
     - 5.49
     - 0.63
     - 67
     - −0.82 %

Every search ended with range_err low, at 59.75 µs at 2 MHz and 12.45 µs at 10 MHz, and every
result lies within ±12 %. The model finds the same code in five of the six runs and one code
lower (a quarter slice) at 10 MHz and slow_cold. The ring-down's Q is printed for information and
no row judges it; its lowest value, 3.83 at 2 MHz and fast_hot, was not looked into further. The
longest of these runs, loop_2m at slow_cold, took about 50
minutes with four runs sharing the machine.

Measurement code
----------------

Each post script in ``benches/`` has its tests in ``tests/``, run by ``make test``. They feed
signals with a known answer (biquad magnitudes and Q, two-pole and right-half-plane loop gains,
harmonic mixes, damped sines with and without a DC level, wake-up envelopes, supply currents,
comparator ramps and steps), unequal values in both orders where a worst is picked, and missing
or garbled files, which must fail.

Model, logic and flow
---------------------

The model bench, the logic bench and the flow are described in their own chapters (model, logic
bench, flow). Their figures in those chapters come from runs outside the CI run above, each named
there. In the CI run of 891ef37 the faults check caught ``trim_drop_on_wrong_output`` (trim_range,
since replaced by ``trim_drop_from_wrong_sign``, above),
``trim_sign_inverted`` and ``tone_less_search_overwrites`` (logic_bench). It did not count
``gyrator_tails_on_q_line``: with the fault the model bench gave model_f0 = 62.1 % at tt, but at
slow_cold, where the faulty filter has no resonance, and at fast_hot it stopped with the peak at
the edge of its frequency grid and gave no value (failures chapter); it is listed in
``signoff/pending``. ``signoff/gm_array.toml``
caught both of its layout faults by LVS: ``dummy_drain_on_outp`` (port OUTP gains the dummies'
drains that belong to VDUM) and ``quarter_tail_full`` (the quarter slice's tail drawn as a single
unit tail).
