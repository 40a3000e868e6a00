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

The bench drives REF (``clk``) itself. Just before each REF edge it reads the code as the number
of ones in ``therm``, the Q from ``qsel`` and the ``tone``, ``trim``, ``sen`` and ``sfall``
outputs. The slicer clock is REF ? sen : sfall, so an evaluation takes place at a rising REF edge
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

The parameter file is named once, by ``LOGIC_PARAMS`` in the Makefile, and is now
``tests/cases/model_tt.json``, the typical corner's filter parameters with the slicer record under
``slicer`` (sigma_v = 2.47 mV, residual_sigma_v = 0.44 mV, trim_step_v = 0.742 mV). The eight parts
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

For each reference the model's tone samples at Q = 5 are taken at codes 1 to 31. A trial below the
zero-phase code reads lag (negative) and one above it reads lead. Where the samples change sign
once, from lag to lead, between codes c and c + 1, the search must end at c or c + 1 with
range_err low. Where they do not change sign, the search must end at code 1 (all lead) or code 31
(all lag) with range_err high. Any other sign pattern fails the case.

A lock one code outside that pair is a listed miss, and no failure, when every other check of the
case holds and the bracketing code on that side has a tone sample within the part's residual
offset after trim, plus three noise sigmas at Q = 5, of zero. That code can then read either way,
and the logic cannot know the zero-phase code more closely than the trim leaves it. Every search
must also leave the residual offset, offset plus ``trim_v(trim)``, within one trim step plus three
noise sigmas at Q = 1 (0.742 + 0.308 mV).

Monitors run through every test and fail it when an output is unknown at a REF edge, when
``therm`` is not the thermometer code of ``code``, when ``qsel`` is not a one-hot Q setting, and
when sen moves while REF is high or sfall while REF is low, which would clock
the slicer off a REF edge.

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
     - 0.2, 0.3, 11 and 13 MHz, each with parts 1 to 8
     - done, range_err high, code at the end stop, trim residual
   * - missing_tone
     - 2 and 5 MHz with no tone at the filter, parts 1 to 8
     - done, range_err high, trim residual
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
     - A start pulse 1 to 8 REF cycles after en rises, then a start 12 cycles after it
     - busy never rises for the early pulses, and the late start runs and locks at 7 MHz
   * - q_code_after_search
     - q_code 0 to 7 after a search at 4 MHz
     - qsel as the RTL's table (1 gives Q 2, 2 gives Q 3, 3 gives Q 5, 4 gives Q 10, others
       Q 1), code and trim held, done high
   * - reset_test
     - Reset held with REF stopped and running, released with en low, then a wake-up, searches
       with a pseudo-random ``dec``, every q_code, a reset within a search and a power-down
     - each of the 52 output bits is 0 or 1 at every check, 25 ns apart, from 21 ns after reset
       is first asserted

Results
-------

``make -s logic`` on commit 8efa879 printed ``failures = 0``, so the logic_bench row is met. Of the
178 cases, 167 pass and 11 are listed misses, and the reset test passes. ``build/logic/misses.txt``
lists every case that did not pass, and the bench prints the same lines.

Every miss is a lock one code low at 1, 2, 3 or 4 MHz on parts 6, 7 and 8, whose offsets are
positive. At tt these references lie 0.9 % below f0 of codes 3, 6, 9 and 12, where the tone gives
the slicer only 0.4 to 0.6 mV at Q = 5. The steps at Q = 5 run one trim step short of the trim
found (design review, DR23), which leaves 0.9 to 1.4 mV of offset the way the untrimmed slicer
read, so those codes read lead and the lock ends one code lower. Before that change the same
cases gave 2 listed misses and one failure: a missing tone at 5 MHz on part 7 left range_err low.

Planted fault
-------------

``tests/faults/trim_sign_inverted.patch`` sets the trim sign from the inverted majority. On a copy
of the project with the patch applied, ``make -s logic`` printed ``failures = 6``, with every part
left with its whole offset. The fault is listed in ``signoff/duitune.toml`` to fail logic_bench.
