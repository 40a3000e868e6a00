Model
=====

``model/duitune_model.py`` solves the biquad as a differential two-node circuit. Each array is a
differential two-port whose four admittances are each a conductance and a capacitance. The
seven-bit code enables W = code[6:2] whole slices, the half slice with code[1] and the quarter
slice with code[0], and each admittance is its value at code 0 plus the measured step of every
enabled unit:

.. math::

   Y(\mathrm{code}) = Y(0) + \frac{W}{31}\left(Y(124) - Y(0)\right)
       + \mathrm{code}[1]\,\left(Y(2) - Y(0)\right) + \mathrm{code}[0]\,\left(Y(1) - Y(0)\right)

so the residual capacitance that switching leaves, the output conductance of enabled and
disabled slices and Gm1's feedthrough capacitance all follow the code, and the half and quarter
slices are not assumed to be exact fractions of a slice. The arrays connect as the biquad wires
them (Gm1 from the input to node 1, Gm2 from node 1 to itself reversed, Gm3 from node 1 to node 2,
Gm4 from node 2 to node 1 reversed), and the fixed loads of each node are added. With the node
admittances written Y11, Y12, Y21 and Y22,

.. math::

   f_0 \approx \frac{1}{2\pi}\sqrt{\frac{G_{11}G_{22} - G_{12}G_{21}}{C_1 C_2}}
       = \frac{\sqrt{g_{m3}g_{m4} + G_1 G_2}}{2\pi\sqrt{C_1 C_2}}, \qquad
   Q \approx \sqrt{\frac{C_1}{C_2}}\,\frac{N g_u}{G_{m2} + G_{loss}}, \qquad
   H(f_0) \approx \frac{G_{m1}}{G_{m2} + G_{loss}}

The model's f0, Q and centre gain come from the full response
H = −Y21,Gm1 · Y22 / (Y11 Y22 − Y12 Y21), found the same way as the transistors' (the peak of
\|H\| and a fit of Q through the points between 30 and 80 % of the peak, from
``benches/tuning_post.py``). The search tone reaches Gm1 through 5 kΩ a side, which Gm1's input
admittance loads, and this divider sets part of the tone's phase at the slicer. The slicer takes
the tone ``sample_delay_s`` after REF's rising edge (``Corner.edge_sample``), and the envelope
after a code change settles as exp(−π f0 t / Q) (``Corner.settling``).

Parameters
----------

The ``model`` bench (``model/bench.py``) makes every parameter at the corner that it runs, from
five decks of its own, and writes them to ``model_params.json`` in its run folder with the commit
it ran on:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
   * - Bias and node voltages at each Q setting
     - the core at code 64 (16 slices), operating point
   * - The four admittances of each array at code 0, at 31 slices, with the half slice alone and
       with the quarter slice alone
     - the extracted gm_array alone, biased at the core's voltages, ports held at their node
       voltages, AC at 5 MHz driving each port in turn
   * - Fixed loads of nodes 1 and 2
     - the biquad's integrating capacitors and wire loads (read from
       ``analog/duitune_biquad.spice``), both CMFB amplifiers, the slicer with its clock low and the
       next stage, each at the core's voltages, AC at 5 MHz
   * - Noise at the slicer input at Q 1, 2, 5 and 10
     - .noise of the core at code 64, 1 to 20 MHz
   * - f0 of the transistors at codes 32, 64, 124 and 127
     - the core's AC peak with the extracted arrays, Q 5
   * - Sampling instant, slicer offset and trim step
     - the slicer on node 1's source impedance, transient (below)

The power-down hold switches on the four nodes (about 1 fF each, off while enabled) are the only
devices on the nodes that the model leaves out. The slicer's offset sigma comes from the
``slicer`` bench's 30 mismatch samples. The slicer's own noise is not in the model, because
ngspice's transient devices are noiseless.

Sampling instant
----------------

The slicer decides on node 1 some time after REF's rising edge, and at 10 MHz a few nanoseconds
there are tens of degrees of the tone. The bench measures that delay on the slicer itself. Node 1
is replaced by its source impedance at the code nearest 10 MHz at Q 5: a resistance a side, the
real part of the node's impedance at 10 MHz where the tank's susceptance nearly cancels, and the
node's own capacitance, which is what the slicer's kickback meets within its edges. A sine drives
this source at 10 MHz × (1 + 1/120) with the amplitude that the 60 mVpp search tone gives at node 1, so its
phase at REF's rising edges slides one whole turn over 120 cycles, 3° (0.83 ns) a cycle. The
slicer is clocked as in the core, REF through the kit's mux with sen held high, and ``dec`` is
read 45 ns after each edge.

The tone at the slicer's input pins is fitted over the turn, and each edge is given the tone's
phase there. The decisions flip once upward, where the sampled phase passes 0, and once downward,
where it passes 180°. Each flip is placed midway between the two edges around it. An offset moves
the two flips apart by the same angle, so their mean gives the delay and half their difference the
offset. A second run with full-scale trim (15) gives the trim step as the change of offset over
15. Eight REF cycles of warm-up come before the turn.

Run ``build/model3``, ``signoff sim signoff/duitune.toml model --corner tt,slow_cold,fast_hot -j 2``
on commit a6bdffc with the argument changes of 5d30963 not yet committed (they do not reach the
bench), took 30.5 minutes and gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code nearest 10 MHz
     - Source (kΩ, pF a side)
     - Tone at the slicer (mV)
     - sample_delay_ns
     - Trim step (mV)
   * - tt
     - 82
     - 42.39, 2.416
     - 30.79
     - 2.923
     - 0.7355
   * - slow_cold
     - 104
     - 45.57, 2.492
     - 32.49
     - 3.744
     - 0.6693
   * - fast_hot
     - 67
     - 37.36, 2.363
     - 27.82
     - 2.933
     - 0.8417

The schematic slicer has no offset (below 0.1 µV at every corner).

Agreement with the transistors
------------------------------

The same run gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 code 32, model / core (MHz)
     - code 64
     - code 124
     - code 127
     - model_f0
     - Q at the Q 10 setting, 5 MHz code
   * - tt
     - 3.8983 / 3.8973
     - 7.8056 / 7.8034
     - 15.154 / 15.149
     - 15.491 / 15.482
     - 0.062 %
     - 12.24 (code 41)
   * - slow_cold
     - 3.0868 / 3.0861
     - 6.1787 / 6.1770
     - 11.988 / 11.985
     - 12.250 / 12.242
     - 0.070 %
     - 14.10 (code 52)
   * - fast_hot
     - 4.7437 / 4.7424
     - 9.4972 / 9.4946
     - 18.448 / 18.442
     - 18.871 / 18.860
     - 0.060 %
     - 8.51 (code 34)

The row model_f0 (at most 2 %) is met with a wide margin because the model is built from the same
devices at the same operating point, only taken apart. What it tests is the decomposition: that
the arrays are linear in the code, that the nodes carry nothing the model leaves out, and that the
arrays are wired and biased as designed. The error is largest at code 127, where the half and
quarter slices are on. The stretch row q10 (8 to 12) is met at fast_hot and missed at tt and
slow_cold. The planted fault ``tests/faults/gyrator_tails_on_q_line.patch`` puts Gm3's N tails on
the Q line. On commit 019c8be it moved model_f0 to 61.6 % at tt and 54.5 % at fast_hot, and at
slow_cold the faulty filter has no resonance and the bench gives no value (failures chapter).

Search
------

``model/search.py`` runs the sequence of ``rtl/duitune_ctrl.sv`` on the model:

.. list-table::
   :header-rows: 1

   * - Steps
     - Code
     - Q
     - Edges before the first vote
     - Trim
   * - Trim sign, then trim[3:0] from the top
     - 64, no tone
     - 1
     - 3, then 1
     - 0, then the bit under trial
   * - Bit 6, then bits 5 and 4
     - trial with the bit set
     - 1, then 2
     - 3, then 4
     - as found
   * - Five bits from the base, upper result − 16 codes (at least 0)
     - base + trial
     - 5
     - 8
     - one step short
   * - Repair, approx + approx[0], result the trial less its majority
     - one code
     - 5
     - 8
     - one step short

A trim step takes three votes. A code step ends after its first two votes where they agree, and
after three otherwise. Each vote is the sign of the tone's edge sample with the envelope still
settling from the previous trial, plus the part's offset, the trim and a noise draw from the
bench's .noise at the step's Q. Each code step also decides once at REF's falling edge, 1.5 cycles
before its first vote, where the tone is inverted and the offset is not. A search in which no
step at Q 5 saw that decision differ from the majority keeps the held code and trim and raises
range_err. A search whose five bits end at code 127, or at code 0, raises range_err as well. "One
step short" is the trim found less one step towards zero, which leaves the slicer reading as it
read untrimmed (design review, DR23). ``tests/test_search.py`` checks the sequence of trials.

Lock range
----------

The row lock_range holds the worst f0 error after the search of a trimmed part without mismatch,
at seed 7, over REF from 2 to 10 MHz, to at most 12 % at every corner. The design target is 8 %.
The reference grid holds 2, 5 and 10 MHz, the references 1e-4 below and above each code's f0,
three evenly between the f0 of neighbouring codes, and those 1e-4 either side of the reference at
which each code's trial at Q 5 samples zero. Where the result changes between two neighbouring
references, the change is found by bisection to 1e-6, and the references on either side are kept.
``model_lock_range.txt`` in each run folder lists every reference with its code and error.

The search ends on the highest code whose tone the slicer sees lagging, so the error lies between
minus one code step and zero, and the worst error falls at the lowest references, where a quarter
slice is the largest share of f0. In run ``build/model3``:

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_range_pct
     - Worst at REF (MHz), code
     - Error at 2 / 5 / 10 MHz (%)
     - References
   * - tt
     - 6.101
     - 2.43130, 19
     - −2.60 / −0.10 / −0.22
     - 594
   * - slow_cold
     - 5.433
     - 2.31525, 23
     - −3.57 / −2.13 / −0.76
     - 749
   * - fast_hot
     - 6.641
     - 2.35566, 15
     - −3.36 / +0.21 / −0.82
     - 488

lock_range is met, and within the design target, at every corner. The largest positive error is
0.27 % at tt. Each worst case lies within 0.8 % of the next code's f0, whose trial at Q 5 still
reads lag there, and a quarter slice is 5.7 to 7.9 % of f0 at these codes.

Search over the offset distribution
-----------------------------------

``make model-search`` runs the slicer bench on 30 mismatch samples at tt and then the search at
each corner of a model bench run, and writes ``build/model_search/search.txt``, which names the
commits. It runs the model bench at the three corners first unless ``MODEL_RUN`` names such a run.
Offsets are drawn from the slicer's sigma, 400 parts at seed 7, and part k has the same offset and
noise seed at every reference. The grid is the lock range's, refined at each corner.

``make model-search MODEL_RUN=build/model3`` on commit 5d30963 took 48 minutes, nearly all of
them for the slicer's 30 samples (offset sigma 2.47 mV), and its search step stopped on a fault in
the phase scan. After the fix of commit 8043358 the search step alone, ``python3 model/search.py
build/model3 build/model_search/slicer``, ran on that commit in 16.5 minutes on one core and gave
the figures below.

Share of 400 parts whose f0 after the search lies within ±12 % of the reference, with the worst
error met:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Untrimmed
     - Trimmed
   * - tt
     - 2 / 5 / 10 MHz
     - 97.50 % (290 %) / 100 % (2.5 %) / 100 % (2.4 %)
     - 100 % (2.6 %) / 100 % (2.5 %) / 100 % (1.2 %)
   * - tt
     - grid, 594 references
     -
     - 100 % at every reference, worst 6.3 % at 2.4371 MHz
   * - slow_cold
     - 2 / 5 / 10 MHz
     - 100 % (3.6 %) / 100 % (4.0 %) / 100 % (2.4 %)
     - 100 % (3.6 %) / 100 % (2.1 %) / 100 % (1.7 %)
   * - slow_cold
     - grid, 749 references
     -
     - 100 % at every reference, worst 5.6 % at 2.3192 MHz
   * - fast_hot
     - 2 / 5 / 10 MHz
     - 96.50 % (375 %) / 99.25 % (89.9 %) / 100 % (5.0 %)
     - 100 % (3.4 %) / 100 % (2.1 %) / 100 % (2.3 %)
   * - fast_hot
     - grid, 488 references
     -
     - 100 % at every reference, worst 7.3 % at 2.3731 MHz

Untrimmed, an offset larger than the tone's edge sample at a trial sets or clears a bit for good,
which sends a few parts far off. The model's residual rms after trim is 0.43 mV at tt (0.39 at
slow_cold, 0.51 at fast_hot), against 1.28/3 = 0.43 mV from the trim bench's 30 samples.

Tone requirements
-----------------

The nominal tone is a 60 mVpp sine in phase with REF. For a trimmed part without offset, the
worst error over each corner's grid stays within ±12 % at every corner for a sine whose phase to
REF lies from −35° to +10° (positive leads REF), in steps of 5°:

.. list-table::
   :header-rows: 1

   * - Sine phase
     - −40°
     - −35°
     - −20°
     - 0°
     - +10°
     - +15°
     - +20°
   * - tt
     - 8.73 %
     - 7.21 %
     - 3.71 %
     - 6.10 %
     - 7.64 %
     - 10.75 %
     - 14.52 %
   * - slow_cold
     - 7.72 %
     - 6.32 %
     - 3.26 %
     - 5.43 %
     - 8.43 %
     - 12.23 %
     - 16.06 %
   * - fast_hot
     - 13.24 %
     - 10.87 %
     - 5.73 %
     - 6.64 %
     - 8.70 %
     - 9.74 %
     - 11.23 %

A square tone with the same fundamental, in phase with REF, meets ±12 % at every corner only above
2.122 MHz, and its worst error over the grid is 202 % at fast_hot (5.15 % at slow_cold, 5.76 % at
tt). At every negative phase it exceeds 200 % at every corner, so the tone must be a sine.

Share of the 400 trimmed parts within ±12 % at every reference of the grid, against the tone's
amplitude:

.. list-table::
   :header-rows: 1

   * - Tone
     - tt
     - slow_cold
     - fast_hot
   * - 60 and 90 mVpp
     - 100 %
     - 100 %
     - 100 %
   * - 30 mVpp
     - 100 %
     - 100 %
     - 91.00 %
   * - 10 mVpp
     - 19.00 %
     - 46.50 %
     - 3.50 %
   * - 5 mVpp
     - 0.25 %
     - 4.00 %
     - 0 %
   * - 1 and 2 mVpp
     - 0 %
     - 0 %
     - 0 %

Every part meets ±12 % at every corner and reference from 60 mVpp up. At fast_hot the trim step is
largest (0.84 mV), and the offset left at the steps at Q = 5 is largest against the edge sample.

f0 at every code and corner from the model is in ``build/model_search/search.txt``.
