Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases by hand from the kit's
model files and typical Liberty. A second reading of the plan and the specification added two
cases (R1 and R2). Each finding below states the failing case, its severity, the fix that the
design carries and the test or run that covers it. Runs named here are the benches of
``signoff/duitune.toml`` and the make targets named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Power-down at tt with REF running. About 25 flip-flops clocked by REF draw about 3 µA
       from VDDD, which a bench that reads VDDA alone never sees.
     - breaks pd_current, unseen
     - The kit clock gate ``sg13g2_lgcp_1`` stops the logic's clock while ``en`` is low, and only
       the two flip-flops of the ``en`` synchroniser stay on REF.
     - ``power`` bench: ``pd_ua`` sums VDDA and VDDD with the synthesised logic on transistors and
       REF running, at 27 °C (row pd_current) and 85 °C (row pd_current_hot).
   * - DR2
     - Search at Q = 5 near code 14. A trial seven codes from lock puts about 4 mV at the slicer,
       so a static offset clears an upper bit for good and the result is about half the reference.
     - breaks search_f0 in silicon
     - Bit 4 runs at Q = 1 (see R1), bits 3 and 2 at Q = 2, bits 1 and 0 at Q = 5, followed by a
       last step at Q = 5 (see R2). The slicer is sized for an offset sigma of 2.5 mV.
     - ``rtl`` bench (directed test: a wrong upper-bit decision near lock in both directions);
       ``slicer`` bench (row slicer_offset); ``make model-search``: 100 % of 400 trimmed parts within
       ±12 % at 5 MHz at every corner (model chapter).
   * - DR3
     - A reference below f0(1), no tone, or an offset towards lead makes every trial lead. The
       search ends at code 0, no slice is on, both common-mode loops lose their actuator and
       range_err stays low.
     - breaks the function silently
     - The code never goes below 1, and range_err rises when all five bit decisions point the same
       way.
     - ``rtl`` bench: references below and above the range.
   * - DR4
     - Wake-up at the 5 MHz code and Q = 2 with the nodes clamped at VSS in power-down. A
       diode-loaded difference amplifier can only double the P-tail current, so node 2 takes 0.6 to
       1.2 µs to reach mid-supply and the total exceeds 2 µs.
     - breaks wakeup
     - In power-down, transmission gates hold the four integrating nodes at VCM, which a keeper of
       at most 0.1 µA holds near VDDA/2. A start is taken only 8 REF cycles after ``en`` rises.
     - ``loop`` bench: ``wake_us`` at every corner (row wakeup).
   * - DR5
     - Wake-up with the Q line fed by one unit current (0.1 µA) into about 0.5 to 1 pF of tail
       gates. Gm1 and Gm2 stay below half current for 2 to 5 µs, so the gain is more than 1 dB low.
     - breaks wakeup
     - Every line that feeds tails is driven from at least 1 µA. The Q line is a selectable diode
       of K unit tails fed by 1 µA.
     - ``bias`` bench: ``startup_us`` (row bias_startup); ``loop`` bench: ``wake_us``.
   * - DR6
     - Power-down by pulling every line to its off rail. The VDUM diode pair pulled to VSS while
       still connected draws about 3 µA, and the VCM divider pulled to a rail draws twice its
       running current.
     - breaks pd_current
     - Series switches open every branch from VDDA to VSS before a line is pulled to its rail.
     - ``power`` bench: ``pd_ua``; ``bias`` bench: ``ipd_ua``.
   * - DR7
     - Tuning range at tt, code 31. With 0.1 µA tails the unit reaches 3.0 µS only at the weak
       inversion ceiling, and node 1 carries about three times node 2's loading, so f0(31) is 7 to
       8 MHz.
     - breaks tune_high_tt
     - Tails of 150 nA at gm/Id near 29 /V, with C1 and C2 budgeted apart.
     - ``tuning`` bench: ``f_high_mhz`` (row tune_high_tt); ``model`` bench: C1 and C2 of each
       corner (2.63 and 1.58 pF a side at tt).
   * - DR8
     - The 31 Gm1 main pairs feed the input forward through their gate-drain overlaps, so zero
       phase of BP/IN sits 1 to 2 % below the natural frequency.
     - uses most of model_f0's 2 %
     - f0 is defined as the natural frequency: the peak of \|BP/IN\| in AC and the ring-down
       corrected to ω0 in the loop. The search budget counts the feedthrough.
     - ``tuning`` bench (peak of \|BP/IN\|) and ``loop`` bench (ring-down); ``model`` bench, whose
       arrays carry Gm1's feedthrough capacitance (row model_f0, 0.03 % worst).
   * - DR9
     - The ring-down at slow_cold starts near 24 mV, where compression lowers f0 by about 4 %, and
       the damped frequency is 0.5 % below ω0, so crossings from the first cycles flatter by 2 to
       2.5 %.
     - biased measurement
     - Crossings are timed only after the envelope falls below 5 mV, and ω_d is corrected to ω0
       with the decay rate measured over the same cycles.
     - ``benches/loop_post.py``, tested in ``tests/test_loop_post.py`` on damped sines of known f0
       and Q and on a ring-down whose loud start has another frequency.
   * - DR10
     - Bias start-up from a 10 µs VDDA ramp timed from the ramp's start is at least 9.5 µs,
       whatever the circuit does.
     - breaks the method
     - The ramp case is timed from VDDA at 95 % of its final value and the EN case from the edge,
       to the last line within 1 %. Both print ``startup_us``.
     - ``bias`` bench (row bias_startup).
   * - R1
     - REF = 2 MHz, no mismatch. Bit 4 tries code 16 at Q = 2, where f0 is near three times REF. A
       square search tone's third harmonic then sits on the resonance and outweighs the
       fundamental at REF's edge, so the first decision reads lag and the search ends at code 15 or
       above.
     - breaks the function below about 3 MHz
     - The search tone is a sine in phase with REF, and bit 4 runs at Q = 1, where the fundamental
       alone gives about 8 mV at the slicer.
     - ``tone2m`` bench: the slicer input at REF's rising edges with bit 4's trial against a 2 MHz
       reference (project row first_decision_2mhz). The plan's case was run once at tt outside CI,
       as the same deck with a 40 mVpp square tone and Q = 2: the slicer saw −2.0 mV and decided
       lag, so the case held. ``make model-search`` at 2 and 10 MHz (model chapter): every trimmed
       part within ±12 % at 2 MHz at slow_cold and fast_hot, 48.5 % at tt (DR22, DR23).
   * - R2
     - fast_hot, lock just above code 11. A 1.6 σ offset keeps bit 2 (trial 12), the low bits then
       lead and the code ends at 12. The untried neighbour, 11, lags as it would if 12 were right,
       so the last step repairs nothing and the error reaches +15 %. With lock at 12.5 and bit 2
       wrongly cleared the code ends at 11, both neighbours have been tried and no repair is
       defined.
     - breaks search_f0 under mismatch
     - With c the code after bit 0, the last step tries c itself when c[0] is 0 and steps down if
       it leads, and tries c + 1 when c[0] is 1 and steps up if it lags. A wrongly kept bit leaves
       the low bits at 00 and a wrongly cleared one leaves them at 11, so both are repaired.
     - ``rtl`` bench: the directed test's cases of a wrong upper-bit decision in both directions
       (project row search_directed).

Notes that are budgets rather than faults: the common-mode loop keeps its phase margin only while
the P-tail line stays under about 0.5 pF, compression at slow_cold reaches about 5 %, and the loop
deck holds about 2,900 MOS, so no planted fault aims at the loop rows.

Second round
------------

After the first circuit landed, the changed plan, the landed netlists and RTL and the waveforms of
a CI run were read again, with cases worked by hand and the landed RTL run in Icarus with each
decision taken as the sign of A·y/(1+y²) plus a static offset (A = 26 mV, y = Q·(f/f0 − f0/f)).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - Untrimmed offset far from lock. The slicer's sample never exceeds A/2 ≈ 13 mV, so a 3σ
       offset of 7.5 mV reverses every decision outside 0.32 < \|y\| < 3.15. With +7.5 mV and lock
       at code 17.5, bits 4 and 3 read lead and the search ends at code 1.
     - breaks search_f0 under mismatch, unseen by corner rows
     - The slicer has a 5-bit trim (sign and 4-bit magnitude of switched sub-femtofarad MOS
       gates, no static current). The logic trims it before every search, with the tone off and
       code 16 applied, against the whole offset at node 1.
     - ``trim`` bench (residual over 30 samples, project row trim_residual) and ``trim_range``
       (every corner, project row trim_range); ``rtl`` bench (directed test with ±7.5 mV
       untrimmed, ±1.5 mV trimmed and ±7.5 mV with a working trim, at 126 lock positions, misses
       listed); the loop on three mismatch samples (``make loop-mismatch``); ``make model-search``
       over 400 parts at each corner and reference.
   * - DR12
     - A tracking phase proposed for DR11 held the code where the decision reversed, so a climb
       from code 14 ended on 15 at tt.
     - would break search_f0
     - No tracking phase. The last step keeps the higher of the two lagging codes, as built.
     - ``rtl`` bench: the same lock approached from held codes 1 and 31 ends on the same code.
   * - DR13
     - Q accuracy. Every NMOS input works at VDS = VGS, so its gm/gds falls towards 15 at
       fast_hot, the array loss exceeds Gm2 at the Q = 10 setting, and the Q = 5 setting rang at
       Q = 3.6 at fast_hot.
     - Q settings wrong at corners, q10 stretch at risk
     - The first release gave the NMOS input pairs W/L = 0.75 at the same gate area, which raises
       VGS and with it VDS, and refitted the Q diodes. The second release goes to W/L = 1/8 at
       L = 2 µm (DR33). The Q line that tracks the loss is later work.
     - ``tuning`` bench: Q at each setting at the 5 MHz code at every corner (verification
       chapter); ``model`` bench: q10 (stretch) 12.24 at tt (missed), 14.10 at slow_cold (missed)
       and 8.51 at fast_hot in the CI run of 891ef37 (first release: 6.45 at fast_hot, missed there).
   * - DR14
     - The trimmed search ends after the loop deck stopped its tone, so its last votes would see
       no tone.
     - would void the loop rows
     - Settling waits of 3, 4 and 8 REF cycles at Q = 1, 2 and 5. The loop deck's tone follows the
       logic's ``tone`` output, and its timeline follows the longest search (75 REF cycles).
     - ``benches/loop_post.py`` fails when ``done`` has not risen by the time the tone stops.
   * - DR15
     - With a trimmed slicer and no tone, the Gm3 array's code-dependent offset (0.4 to 0.9 mV)
       gives a fixed pattern of decisions that looks like a lock, so range_err stays low.
     - breaks the function silently
     - One vote a step at REF's falling edge. A tone inverts the sample half a period later, a DC
       residual does not, and a search with no step showing opposite decisions on the two edges
       raises range_err. The slicer clock is a kit mux of the two enables selected by REF.
     - ``rtl`` bench: no tone with code-dependent offsets of 0.4 to 1 mV over several seeds.
       ``logic`` bench: no tone with the model's noise over eight parts at 2 and 5 MHz, every
       search flagged since DR23.
   * - DR16
     - Power-down entry lifted node 1's common mode by about 90 mV at tt and 140 mV at fast_hot,
       and the 40 nA keeper needed about 10 µs to restore it, so only the loop's 0.6 µs power-down
       was covered.
     - wakeup unproven for longer power-downs
     - The kick came from VDUM, which was pulled to VDDA in power-down and turned the dummy
       channels on under their gates. VDUM is now held at VCM.
     - ``wake`` bench: fixed code, wake-up after 0.6 µs and 20 µs of power-down at every corner
       (project row wake_after_pd).
   * - DR17
     - ``.ci/run`` took 42 minutes on eight cores because the power deck started after the loops.
     - misses the 30-minute aim
     - Benches are listed longest first, and the search is shorter.
     - The whole ``.ci/run`` time, recorded in the verification chapter: 63 minutes 46 seconds in
       the CI run of 891ef37.
   * - DR18
     - Trimming at the held code: after a search that ended at code 1, the next trim sees one
       slice's offset and every later search can collapse again until reset.
     - breaks search_f0 under mismatch, unrecoverable
     - The trim always runs at code 16.
     - ``rtl`` bench: a search from held code 1 with an offset locks at 17.5.
   * - DR19
     - A trim step made of kit MIM capacitors is 25 to 40 times too large and delays the
       decision by 12 to 20 ns, putting f0 4 to 7 % low at Q = 5.
     - would break search_f0 at fast_hot
     - The trim elements are minimum-width MOS gates switched between the StrongARM's nodes, so
       the step costs no capacitor. The plan's 3 ns at full-scale trim is still missed: the
       decision comes 6.6 to 8.4 ns after the clock edge, about 2 ns of it from the trim's load
       (verification chapter, design targets missed).
     - ``slicer`` bench (delay at zero trim) and ``trim_range`` (delay at full-scale trim of each
       sign), every corner.
   * - DR20
     - A narrow step window allows too little spread between corners, so the range falls short at
       one corner.
     - trim range short at one corner
     - Range at least ±10 mV at the corner with the smallest step; the residual is the row.
     - ``trim_range`` at every corner and at the crossings.
   * - DR21
     - On mismatch samples node 1 carries 1 to 2 mV of DC, so the ring-down's zero crossings
       between 5 and 0.2 mV stopped or misread Q.
     - voids search_f0 and lock figures on any part with mismatch
     - ``loop_post`` finds the DC level from successive extremes (a damped sine's extremes shrink
       by a constant ratio about it) and removes it before timing crossings.
     - ``tests/test_loop_post.py``: damped sines on ±2 mV of DC; the loop on three mismatch
       samples.
   * - DR22
     - The search keeps the highest code that lags the reference at the slicer, so its error lies
       between minus one code step and zero. At 2 MHz a step is 16 to 22 % of f0, and at tt
       2 MHz lies 0.9 % below f0(6): a residual offset decides between code 6 and code 5
       (−16 %).
     - trimmed parts outside ±12 % at 2 MHz at tt (11.5 %, 51.5 % with DR23's step); the
       specification sets its search rows at 5 MHz
     - None in this release. The error band could be centred by a repair step that compares the
       two neighbours' phases, which is later work. The datasheet states the yield at 2, 5 and
       10 MHz.
     - ``make model-search`` (model chapter).
   * - DR23
     - No tone at the filter, a trimmed slicer with 0.1 mV of residual offset, and 0.10 to
       0.18 mV rms of noise at the slicer: single decisions flip, a falling-edge vote differs from
       its step's majority, and range_err stays low on 77 of 400 such searches in the logic bench's
       model.
     - breaks the missing-tone flag
     - The steps at Q = 5 run one trim step short of the trim found, and only they can show the
       tone. The cost is the 2 MHz yield at tt in DR22.
     - ``logic`` bench, missing_tone test (row logic_bench); ``rtl`` bench (directed test with
       its reference updated).

Third round
-----------

The first release as built was read again as netlists, RTL, benches and documents, with cases
worked by hand and runs outside CI at 2 and 10 MHz and after a long power-down. The RTL was run in
Icarus with REF stopped across power-down and with a search that has no tone. The second release's
plan was then read, with its budgets and the seven-bit search worked by hand and in a small script
of the ideal decision rule. A row whose fix reads "not built yet" stands for work that the second
release plans and that is not in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - Range over the corners. f_unit spans 0.250 MHz at slow_cold to 0.442 MHz at fast_hot, so
       the top code gives 7.76 MHz at slow_cold and a 10 MHz reference is out of range. At 2 MHz a
       slice is 16 to 22 % of f0, and 48.5 % of trimmed parts end within ±12 % at tt (DR22).
     - the IP locks only near 5 MHz
     - The unit is resized so that f0 at the top code (31 slices with the half and quarter slices)
       is at least 11 MHz small-signal at slow_cold. gm_array carries a half and a quarter slice,
       switched by TH and TQ. The search is seven bits wide (code[6:2] whole slices, code[1]
       the half slice, code[0] the quarter slice), so its step is a quarter slice.
     - ``tuning`` bench at every corner (project row range_top); rows half_slice and
       quarter_slice of ``signoff/gm_array.toml``; the ``model`` bench's row lock_range at every
       corner; ``make loop-range`` on transistors at 2 and 10 MHz and three corners (results in the
       verification chapter).
   * - DR25
     - REF stopped in power-down. The ``en`` synchroniser is clocked by REF alone, so a search
       stopped mid-way stays busy through the power-down with its trial code on the T lines and
       resumes after wake-up.
     - silent wrong code after a duty cycle
     - The two en flip-flops are cleared asynchronously by rst_n & en and released on REF's rising
       edges, and en_sync clears the running search, the ready count and the slicer enables at
       once. While en is low the outputs carry the held code and trim, with busy and tone low.
     - Directed RTL test (``make test-rtl``, row search_directed): REF stopped high and low across
       en, while idle and at two points of a search. cocotb case ref_stopped_across_en
       (logic_bench). The reset test stops REF during a power-down in a search.
   * - DR26
     - A search without its tone overwrites the held code. With every decision low, a part held at
       code 15 ends at code 31 with range_err high.
     - the filter wakes detuned until a search succeeds
     - A search that ends with no tone seen in any code step keeps the held code and trim and
       raises range_err.
     - Directed RTL test (every Q = 5 majority wrong, and references below the range).
       cocotb cases tone_less_after_good and missing_tone. The planted fault
       ``tests/faults/tone_less_search_overwrites.patch`` must fail logic_bench.
   * - DR27
     - ``start`` reaches about a dozen flip-flops without a synchroniser, so a start from another
       clock domain inside a flip-flop's window can leave ``done`` low for good or run a short
       pseudo-search.
     - rare hang or wrong code
     - start passes two REF flip-flops, and a search begins on the synchronised edge only once the
       start has been low since the last one (armed).
     - Directed RTL test and cocotb case start_across_ref_edge: start moved from 2 ns before to
       2 ns after a REF edge in 0.25 ns steps, with the same trials and result at every position.
       The RTL has no metastability, so only the logic's side of the synchroniser is run.
   * - DR28
     - Long power-down at fast_hot. The N tails' subthreshold leakage exceeds the 40 nA keeper, node
       1's common mode falls to a floor of 0.17 V, and wake-up reads 1.95 µs against 2 µs for any
       length. The wake bench reads the waveform on a 20 ns grid, which does not establish that
       margin.
     - wakeup held by 2.5 % at best, on a coarse reading
     - The VCM keeper is class AB (bias cell): a four-diode string sets two followers' gates a VGS
       above and a VSG below mid-supply, and the followers source the tails' leakage (0.52 µA at
       fast_hot) with a small droop, at 43 nA quiescent at tt against the 46 nA of the plain
       divider. Node 1's floor in power-down is 0.571 V at fast_hot against 0.184 V before. The
       wake bench starts from the operating point in power-down, which is the floor that a
       power-down of any length reaches, and also wakes after 20 µs. It reads each peak between
       the waveform's own time points and its settled level over three periods at least 1 µs after
       the reported time.
     - ``wake`` bench at every corner (project row wake_after_pd): cm_floor_v and floor_gap_mv
       show the floor and how close the 20 µs case comes to it. Unit tests of the peak reading and
       of a settled level read too soon (``tests/test_wake_post.py``).
   * - DR29
     - Power-down current is measured at 5 MHz REF, 0.6 µs into power-down, while the capacitors
       still feed the leakage. At 10 MHz the synchroniser's switching doubles. The power bench's
       search window ends inside the trim phase, so it holds no code steps and no tone.
     - pd_current_hot missed at the datasheet's REF range
     - Not built. REF may stop in power-down (DR25), and the power bench reads the current with REF
       stopped, 0.6 µs after its last edge, as before. A bench that ran the search into its code
       steps, read power-down at 10 MHz REF and took the analog supply from the operating point in
       power-down was tried and taken out (failures chapter). A second bench ran REF at 10 MHz
       from the start, so that its search window held code steps with the tone, but its transient
       stopped with a time step too small at a REF edge at 85 °C (``signoff/pending``).
     - ``power`` bench, window 8 (pd_stopped_ua), printed but judged by no row. The rest is not
       covered yet (``signoff/pending``).
   * - DR30
     - A fresh clone used as a new user would. ``make loop`` does not build the layout that every
       filter bench extracts, and ``make test`` fails where ``python3`` is the distribution's own,
       which refuses pip installs.
     - both commands of the README fail
     - ``make test`` makes a virtual environment in ``build/venv`` with ``python3 -m venv`` and
       installs pytest there. ``make logic`` and ``make plots`` install cocotb and matplotlib into
       the same environment. ``make loop``, ``make crossings`` and ``make loop-mismatch`` build the
       layout first.
     - The README's two commands in a fresh clone with an empty HOME (``make test`` run,
       ``make loop`` checked with ``make -n``).
   * - DR31
     - Figures from decks that were not kept: VDUM's source impedance, the slicer's trim range at
       the crossing of the sf process with wcs passives, 1.14 V and 0 °C, and a Q table against
       NMOS W/L.
     - figures cannot be rerun
     - ``benches/vdum.sp`` loads the bias cell's lines as in the core and draws 0.5 µA from VDUM
       each way. The crossing is sf_wcs_cold_low in ``benches/crossings.toml``. The Q table against
       NMOS W/L is dropped.
     - ``make vdum`` (``vdum_kohm`` at tt) and ``make crossing-trim`` (trim_range at
       sf_wcs_cold_low), both outside CI, each writing the commit it ran on.
   * - DR32
     - 10 MHz at slow_cold during a search. The planned top code gives 10.48 MHz small-signal,
       compression lowers it to 9.95 MHz and feedthrough puts zero phase at 9.76 to 9.85 MHz, so
       only a slow sampling instant lets the search reach 10 MHz.
     - a valid reference flagged out of range
     - The unit is resized so that f0 at the top code, with the half and quarter slices, is at
       least 11 MHz small-signal at slow_cold.
     - ``tuning`` bench at every corner (project row range_top); the model's row lock_range at
       slow_cold, whose grid ends at 10 MHz and which places the sampling instant measured on the
       slicer (model chapter); ``make loop-range`` at 10 MHz and slow_cold (verification chapter).
   * - DR33
     - A Q line that subtracts a replica's output-conductance current. The replica's offset current
       is about as large as its go signal, so a 1σ part at tt gives Q = 3.7 or 7.8 at the Q = 5
       setting, and one fraction of the Q reference cannot correct Q = 1 and Q = 5 together at
       fast_hot.
     - Q target missed on real parts
     - No replica. gu/go is raised by a lower NMOS W/L at a longer L and more tail current.
     - ``tuning`` bench: Q at every setting at the 5 MHz code and every corner (Q table in the
       verification chapter); ``model`` bench, q10 (stretch).
   * - DR34
     - A net phase φ at the slicer moves the lock by tan φ/(2Q), so the upper bits at Q = 1 and 2
       aim at a code several quarter slices from the lock at Q = 5. At fast_hot and 10 MHz with a
       5 ns sampling instant the search ends at −6.4 %, and with the tone 15° late at tt and
       5.9 MHz at +18.8 %.
     - breaks ±12 % between the checked references
     - The steps at Q = 5 search five bits again from 16 codes below the upper bits' result, then
       repair by one code, so they reach a lock up to 16 codes below the code that the upper bits
       found and up to their next trial above it.
     - The model's row lock_range over a grid that holds every code boundary, with the sampling
       instant measured on the slicer, and the tone's phase and amplitude tolerance from
       ``make model-search`` (model chapter); ``tests/test_search.py``
   * - DR35
     - The ready count survives a power-down in which REF stops at once. On wake-up a start is taken
       at the third REF edge, and the trim sign is voted while the bias and common-mode loops
       settle.
     - untrimmed regime (DR11) after a duty cycle
     - The ready count is cleared with the search while en is low, and a start is taken at the
       20th REF rising edge after en rises and not before.
     - Directed RTL test: en low and REF stopped half a cycle later, start held high on wake-up,
       and start pulses before the ready edge. cocotb cases start_held_across_power_down and
       start_before_ready.
   * - DR36
     - CI time. The seven-bit search and a 20-cycle ready count would lengthen the loop deck from
       22.7 to about 29 µs, about 36 minutes a corner at tt, on a CI run already at 71 to 81
       minutes.
     - longer CI, nearer the time limit of a run
     - The loop deck holds start high, so the search begins at the ready edge, and its timeline
       follows from the longest search. A step ends as soon as its first two votes agree. The
       slicer, trim and trim_range benches find the threshold by successive approximation from
       operating points before a short fine ramp. The deck still runs about 30 µs at 5 MHz
       (pending row target_loop_deck_25us).
     - Each bench's wall time and the whole ``.ci/run`` time, recorded in the verification
       chapter: 63 minutes 46 seconds in the CI run of 891ef37, against 89 minutes 40 seconds in
       the CI run of 0900145 before these changes; the loop deck takes 37 minutes a corner and the
       slicer and trim benches 32 and 28 s a sample. The 30-minute aim is missed (pending row
       target_ci_30min).
   * - DR37
     - Woken from the power-down floor at code 82, Q 5, 1.14 V and 0 °C, node 1 stayed 0.5 V low.
     - no passband after wake-up
     - Bias start-up kick capped below 1 µA.
     - ``wake_10m`` rows; ``make wake-codes``
