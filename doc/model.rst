Model
=====

``model/duitune_model.py`` solves the biquad as a differential two-node circuit. Each array is a
differential two-port whose four admittances are each a conductance and a capacitance, and each is
linear in the number of enabled slices:

.. math::

   Y(N) = Y(0) + \frac{N}{31}\left(Y(31) - Y(0)\right)

so the residual capacitance that switching leaves, the output conductance of enabled and
disabled slices and Gm1's feedthrough capacitance all follow the code. The arrays connect as the
biquad wires them (Gm1 from the input to node 1, Gm2 from node 1 to itself reversed, Gm3 from
node 1 to node 2, Gm4 from node 2 to node 1 reversed), and the fixed loads of each node are added.
With the node admittances written Y11, Y12, Y21 and Y22,

.. math::

   f_0 \approx \frac{1}{2\pi}\sqrt{\frac{G_{11}G_{22} - G_{12}G_{21}}{C_1 C_2}}
       = \frac{\sqrt{g_{m3}g_{m4} + G_1 G_2}}{2\pi\sqrt{C_1 C_2}}, \qquad
   Q \approx \sqrt{\frac{C_1}{C_2}}\,\frac{N g_u}{G_{m2} + G_{loss}}, \qquad
   H(f_0) \approx \frac{G_{m1}}{G_{m2} + G_{loss}}

The model's f0, Q and centre gain come from the full response
H = −Y21,Gm1 · Y22 / (Y11 Y22 − Y12 Y21), found the same way as the transistors' (the peak of
\|H\| and a fit of Q through the points between 30 and 80 % of the peak, from
``benches/tuning_post.py``). The search tone reaches Gm1 through 5 kΩ a side, which Gm1's input
admittance loads, and this divider sets the tone's phase at the slicer (about 4° of lag at 5 MHz).

Parameters
----------

The ``model`` bench (``model/bench.py``) makes every parameter at the corner that it runs, from
three decks of its own, and writes them to ``model_params.json`` in its run folder:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
   * - Bias and node voltages at each Q setting
     - the core at code 16, operating point
   * - The four admittances of each array at codes 0 and 31
     - the extracted gm_array alone, biased at the core's voltages, ports held at their node
       voltages, AC at 5 MHz driving each port in turn
   * - Fixed loads of nodes 1 and 2
     - the biquad's integrating capacitors and wire loads (read from
       ``analog/duitune_biquad.spice``), both CMFB amplifiers, the slicer with its clock low and the
       next stage, each at the core's voltages, AC at 5 MHz
   * - Noise at the slicer input at Q 1, 2, 5 and 10
     - .noise of the core at code 16, 1 to 20 MHz
   * - f0 of the transistors at codes 8, 16 and 31
     - the core's AC peak with the extracted arrays, Q 5

The power-down hold switches on the four nodes (about 1 fF each, off while enabled) are the only
devices on the nodes that the model leaves out. The slicer's offset sigma comes from the
``slicer`` bench's 30 mismatch samples and the trim step from ``trim_range`` (range/15) at each
corner. The slicer's own noise and its aperture delay are not in the model: ngspice's transient
devices are noiseless, and the delay is not measured as a sampling instant.

Agreement with the transistors
------------------------------

In the CI run of 0900145, on the second release's unit (tails at 333 nA), the model bench gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 code 8, model / core (MHz)
     - code 16
     - code 31
     - Worst error
     - Q at the Q 10 setting, 5 MHz code
   * - tt
     - 3.8983 / 3.8973
     - 7.8056 / 7.8034
     - 15.154 / 15.149
     - 0.029 %
     - 12.02 (code 10)
   * - slow_cold
     - 3.0868 / 3.0861
     - 6.1787 / 6.1770
     - 11.988 / 11.985
     - 0.031 %
     - 14.10 (code 13)
   * - fast_hot
     - 4.7437 / 4.7424
     - 9.4972 / 9.4946
     - 18.448 / 18.443
     - 0.028 %
     - 8.20 (code 8)

The stretch row q10 is missed at slow_cold (14.10 against 8 to 12) and met at tt and fast_hot; the
tuning bench gives 13.72 at slow_cold on the transistors. With the planted fault
``gyrator_tails_on_q_line`` the error is 61.6 % at tt and 54.5 % at fast_hot; at slow_cold the
faulty filter has no resonance and the bench gives no value (failures chapter).

The first release's unit (tails at 150 nA), with
``signoff sim signoff/duitune.toml model trim_range --corner tt,slow_cold,fast_hot -j 2`` on commit
b57f965 (the first step of ``make model-search``), gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 code 8, model / core (MHz)
     - code 16
     - code 31
     - Worst error
     - Q at the Q 10 setting, 5 MHz code
   * - tt
     - 2.6915 / 2.6910
     - 5.3867 / 5.3853
     - 10.451 / 10.448
     - 0.029 %
     - 10.55 (code 15)
   * - slow_cold
     - 1.9984 / 1.9981
     - 3.9990 / 3.9980
     - 7.7563 / 7.7538
     - 0.032 %
     - 11.65 (code 20)
   * - fast_hot
     - 3.5387 / 3.5379
     - 7.0683 / 7.0665
     - 13.702 / 13.698
     - 0.027 %
     - 6.45 (code 11)

The row model_f0 (at most 2 %) is met with a wide margin because the model is built from the same
devices at the same operating point, only taken apart. What it tests is the decomposition: that
the arrays are linear in the code, that the nodes carry nothing the model leaves out, and that the
arrays are wired and biased as designed. The planted fault
``tests/faults/gyrator_tails_on_q_line.patch`` puts Gm3's N tails on the Q line; on the first
release's unit it made the error 71 % at tt. There the stretch row q10 was missed at fast_hot:
Q = 6.45 against 8 to 12, which agreed with the tuning bench's 6.43 on the transistors. The search
below was run on the first release's unit and has not been run again on the second release's.

Search over the offset distribution
-----------------------------------

``model/search.py`` runs the RTL's sequence on the model: the trim at code 16 with no tone (sign,
then four magnitude bits, three votes each), bit 4 at Q 1 after 3 cycles, bits 3 and 2 at Q 2
after 4, bits 1 and 0 and the repair step at Q 5 after 8, these three with the trim one step
short of the one found. Each vote is the sign of the tone's
edge sample with the envelope still settling from the previous trial (exp(−π f0 t / Q)), plus
the part's offset, the trim and a noise draw. Offsets are drawn from the slicer's sigma with a
fixed seed. ``make model-search`` runs the block benches and then the search, and writes
``build/model_search/search.txt``. The tables below come from the block runs above (commit b57f965)
and the search as committed in 8efa879, 400
parts each, seed 7.

Share of parts whose f0 after the search lies within ±12 % of the reference, with the worst
error met:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Untrimmed
     - Trimmed
   * - tt
     - 2 MHz
     - 67.25 % (15.9 %)
     - 48.50 % (15.9 %)
   * - tt
     - 5 MHz
     - 100 % (5.7 %)
     - 100 % (5.7 %)
   * - tt
     - 10 MHz
     - 100 % (4.5 %)
     - 100 % (1.1 %)
   * - slow_cold
     - 2 MHz
     - 92.25 % (12.6 %)
     - 100 % (0.1 %)
   * - slow_cold
     - 5 MHz
     - 100 % (5.0 %)
     - 100 % (0.0 %)
   * - slow_cold
     - 10 MHz
     - outside the range (0.25 to 7.76 MHz), code 31, range_err
     - same
   * - fast_hot
     - 2 MHz
     - 95.00 % (585 %)
     - 100 % (11.1 %)
   * - fast_hot
     - 5 MHz
     - 99.00 % (41.4 %)
     - 100 % (2.8 %)
   * - fast_hot
     - 10 MHz
     - 100 % (6.0 %)
     - 100 % (1.6 %)

The search ends on the highest code whose f0 lies below the reference as the slicer sees it, so
its error lies between minus one code step and zero, moved by the tone's phase at the slicer.
At 2 MHz a code step is 16 to 22 % of f0. At tt the reference lies 0.9 % below f0(6), where the
tone gives the slicer only about 0.6 mV, so the offset left at the steps at Q 5 decides between
code 6 (+0.9 %) and code 5 (−16 %): with the trim one step short (0.74 to 1.5 mV the way the
untrimmed slicer read), 51.5 % of trimmed parts end at code 5. That step is the price of flagging
a missing tone (design review, DR23); without it 88.5 % of parts met ±12 % here. At fast_hot 2 MHz lies between codes 4 and 5, 11 % from each, which
passes narrowly. Untrimmed, an offset larger than the tone's edge sample at a trial clears or
keeps a bit for good: one part at fast_hot ends at code 31. The model's residual rms after trim
is 0.44 mV at tt (0.42 at slow_cold, 0.50 at fast_hot), against 1.28/3 = 0.43 mV from the trim
bench's 30 samples.

Tone requirements
-----------------

At 5 MHz, for a trimmed part of zero offset, the search ends within ±12 % at every corner for a sine tone whose phase
to REF lies between −25° and +30° (positive leads REF) and for a square tone between −25° and
+25°. Inside −15° to 0° the result is the code that the transistor loop finds at each corner
(tt code 15, slow_cold 20, fast_hot 11). The harmonics of a square tone of the same fundamental
move the result by at most one code inside that window. Trimmed, every part of the 400 at each
corner meets ±12 % at 30 mVpp and above; at 10 mVpp 70.75 % do at fast_hot, where the offset left
at the steps at Q 5 is largest against the edge sample.

.. list-table::
   :header-rows: 1

   * - Tone at 5 MHz
     - tt
     - slow_cold
     - fast_hot
   * - 1 mVpp
     - 5.25 %
     - 7.50 %
     - 5.00 %
   * - 2 mVpp
     - 5.50 %
     - 8.75 %
     - 6.00 %
   * - 5 mVpp
     - 27.00 %
     - 42.00 %
     - 11.00 %
   * - 10 mVpp
     - 91.00 %
     - 100 %
     - 70.75 %
   * - 30 to 90 mVpp
     - 100 %
     - 100 %
     - 100 %

f0 at every code and corner from the model is in ``build/model_search/search.txt`` after
``make model-search``; codes 1, 8, 16 and 31 are in the datasheet.
