Logic bench
===========

The logic bench runs the search logic's RTL against the Python model of the filter and slicer.
``make logic`` installs cocotb 2.1.0 from PyPI, compiles ``rtl/`` with the kit's Verilog cell
models under Icarus, runs the cocotb tests of ``tb/test_logic.py`` and then the reset test
``tb/reset_test.sv``, and prints ``failures = N``, the number of failed tests of both. That figure
is ``logic.failures``, which the row logic_bench holds to 0. The command exits non-zero only when
a simulation cannot run (a missing parameter file, a compile error, a crash, or a results file
that lacks a test). The wrapper ``tb/logic_top.sv`` gives the RTL its timescale. A run takes about
10 s.

Model coupling
--------------

The bench drives REF (``clk``) itself and can hold it high or low. Just before each REF edge it
reads the seven-bit ``code``, checks ``therm``, ``th`` and ``tq`` against it, and reads the Q from
``qsel`` and the ``tone``, ``trim``, ``sen`` and ``sfall`` outputs. Every model function takes the
seven-bit code (0 to 127). The slicer clock is REF ? sen : sfall, so an evaluation takes place at a rising REF edge
with sen high and at a falling REF edge with sfall high. ``dec`` is driven 1 ns after the
evaluating edge and held until the next one, as the latch holds it. The slicer input at an
evaluation is the sum below, and ``dec`` is 1 when it is positive.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Term
     - Source
   * - Tone
     - ``Corner.edge_sample(code, Q, f_ref, 30 mV)`` while ``tone`` is high and 0 otherwise, as a
       first-order envelope that moves towards that value by ``Corner.settling(code, Q, 0.5,
       f_ref)`` each half REF period. It is negated at a falling-edge evaluation.
   * - Offset
     - A draw from N(0, sigma_v) for each part, seeded by the part number
   * - Trim
     - ``Slicer.trim_v(trim)``
   * - Noise
     - A draw from N(0, noise_v[Q]) at each evaluation, from a generator seeded by the test and
       case names
   * - Missing tone
     - The tone term is held at 0

The testbenches start with en high and drop it just after reset is asserted. The en synchroniser
is cleared by rst_n & en, and an event simulator never sees a clear that is low from time zero.

The parameter file is named once, by ``LOGIC_PARAMS`` in the Makefile, and is now
``tests/cases/model_tt.json``, the typical corner's filter parameters with the slicer record under
``slicer`` (sigma_v = 2.47 mV, residual_sigma_v = 0.43 mV, trim_step_v = 0.7355 mV) and the
slicer's sampling instant 2.92 ns after REF's rising edge, written by ``model/snapshot.py`` from
the model bench run of the model chapter. The eight parts
have these offsets:

.. list-table::
   :header-rows: 1

   * - Part
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Offset (mV)
     - −3.69
     - −0.30
     - −1.28
     - −3.88
     - −0.16
     - +2.47
     - +1.60
     - +1.39

Accepted codes
--------------

For each reference the model's tone samples at Q = 5 are taken at codes 1 to 127. A trial below the
zero-phase code reads lag (negative) and one above it reads lead. A sample under 50 uV carries no
sign, because far from resonance Gm1's feedthrough leaves a few uV of either sign at the lowest
codes. Where the signed samples change once, from lag to lead, between codes c and d (normally
c + 1), the search must end at a code from c to d with range_err low. Where they do not change
sign, the search must end at code 1 (all lead) or code 127 (all lag) with range_err high. Any other
sign pattern fails the case.

A search that sees no tone keeps the code and trim held before it and raises range_err. Below the
range every trial lies far above the reference, where the tone is smaller than the trim step left
at the Q = 5 steps, so a part whose residual offset reads lag sees no tone. The outside_range test
accepts the held code and trim with range_err high for such a part.

A lock one code outside that pair is a listed miss, and no failure, when every other check of the
case holds and the bracketing code on that side has a tone sample within the part's residual
offset after trim, plus three noise sigmas at Q = 5, of zero. That code can then read either way,
and the logic cannot know the zero-phase code more closely than the trim leaves it. Every search
must also leave the residual offset, offset plus ``trim_v(trim)``, within one trim step plus three
noise sigmas at Q = 1 (0.7355 + 0.308 mV).

Monitors run through every test and fail it when an output is unknown at a REF edge, when
``therm`` is not the thermometer code of ``code``, when ``qsel`` is not a one-hot Q setting, and
when sen moves while REF is high or sfall while REF is low, which would clock
the slicer off a REF edge. Reset and en low clear sen and sfall at once and are exempt.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Test
     - Cases
     - Checks
   * - lock_across_range
     - 0.5, 0.75, 1, 1.5, 2 and 3 to 10 MHz in 1 MHz steps, each with parts 1 to 8
     - done, range_err low, code in the accepted pair, trim residual
   * - outside_range
     - 0.04, 0.06, 18 and 21 MHz, each with parts 1 to 8 (the top code gives 15.5 MHz at tt)
     - done, range_err high, code at the end stop and trim residual, or the held code and trim
   * - missing_tone
     - A search at 3 or 7.5 MHz, then one at 2 or 5 MHz with no tone at the filter, parts 1 to 8
     - done, range_err high, code and trim of the search before kept
   * - abort_on_en_low
     - A search at 2 MHz, then en low at busy cycles 5, 20, 40 and 70 of searches at 8 MHz, then
       a whole search at 8 MHz
     - busy low within 4 cycles, code and trim of the first search held, done, tone, sen and
       sfall low, and the last search locks
   * - start_during_search
     - A search at 3 MHz with start pulses at busy cycles 2, 10, 23, 40, 60 and 74, and the same
       search without them
     - the same trials, slicer decisions and result
   * - start_before_ready
     - A one-cycle start pulse d = 1 to 17 REF cycles after en rises, sampled at rising edge d + 1
     - busy never rises for d up to 16, and for d = 17 it rises at the 20th rising edge after en
       rises and the search locks at 7 MHz
   * - q_code_after_search
     - q_code 0 to 7 after a search at 4 MHz
     - qsel as the RTL's table (1 gives Q 2, 2 gives Q 3, 3 gives Q 5, 4 gives Q 10, others
       Q 1), code and trim held, done high
   * - ref_stopped_across_en
     - REF held high, then low, and en low while idle and at busy cycles 12 and 60, for 20 us,
       then REF restarts and en rises; a search at 6 MHz after each
     - code and trim held, busy, tone, sen and sfall low 1 ns after en falls, busy low for 60
       edges after en rises, and each later search locks
   * - start_held_across_power_down
     - en low and REF held low half a cycle later, start high on wake-up. First a start held since
       a search at 3 MHz, then one raised 5 us into the power-down
     - the held start starts nothing and keeps the code and trim, and the raised one starts a search
       at the 20th rising edge after en rises, which locks at 8 MHz
   * - tone_less_after_good
     - A search that locks at 2, 5 and 9 MHz (parts 1, 6 and 7), each followed by one without tone
     - the tone-less search ends with done and range_err high and the code and trim of the search
       before it
   * - start_across_ref_edge
     - start rising from 2 ns before to 2 ns after a REF rising edge in 0.25 ns steps, at 6 MHz
     - busy rises two edges after that REF edge when start rose before it and three when after it
       (either at 0 ns), with the same trials, decisions and result at every position. The RTL
       has no metastability, so only the logic's side of the synchroniser is covered.
   * - reset_test
     - Reset held with REF stopped and running, released with en low, then a wake-up, searches
       with a pseudo-random ``dec``, every q_code, a reset within a search, a power-down, en low
       in a search with REF stopped and a reset during that power-down
     - each of the 56 output bits is 0 or 1 at every check, 25 ns apart, from 21 ns after reset
       is first asserted

Results
-------

``make -s logic`` on commit 365526e printed ``failures = 0``, so the logic_bench row is met. Of the
225 cases, 206 pass and 19 are listed misses, and the reset test passes. ``build/logic/misses.txt``
lists every case that did not pass, and the bench prints the same lines.

Every miss is a lock one code (a quarter slice) low at 6 MHz on parts 6 and 8, whose offsets are
positive: code 48 (−2.5 %) where codes 49 and 50 are accepted. Seventeen of the misses are the same
search of part 8 in start_across_ref_edge, once for each start position. The steps at Q = 5 run one
trim step short of the trim found (design review, DR23), which leaves up to 1.4 mV of offset the way
the untrimmed slicer read, so the code just above the reference reads lead and the lock ends one
code lower. With the previous snapshot, which had no sampling instant (commit e334c19), the 8
misses were the same kind at 4, 7 and 10 MHz on parts 6, 7 and 8.

Planted faults
--------------

``tests/faults/trim_sign_inverted.patch`` sets the trim sign from the inverted majority. On a copy
of commit e334c19 with the patch applied, ``make -s logic`` printed ``failures = 9`` (111 failed
cases), with every part left with its whole offset.

``tests/faults/tone_less_search_overwrites.patch`` loads the held code and trim at the end of every
search, as before the second release (DR26). On a copy of commit e334c19 with the patch applied,
``make -s logic`` printed ``failures = 3`` (29 failed cases, in outside_range, missing_tone and
tone_less_after_good).

Both faults are listed in ``signoff/duitune.toml`` to fail logic_bench.
