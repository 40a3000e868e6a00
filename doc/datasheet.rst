Datasheet
=========

Duitune is a tunable, fully differential Gm-C bandpass filter for the IF of a duty-cycled low-IF
receiver, on IHP SG13G2 at 1.2 V. One second-order section of four switched transconductor arrays
sets its centre frequency with a seven-bit code in steps of a quarter slice, from 0.49 MHz at one
slice to 15.48 MHz at 31.75 slices at tt (12.24 MHz at slow_cold), with a Q of 1, 2, 3, 5 or 10.
An on-chip search trims the phase slicer's offset, then finds the code whose centre
frequency matches a reference clock (REF) against a search tone, and holds it through power-down,
so the filter wakes in under 2 µs with no retune. At tt the filter with its logic draws at most 86 µW at any code during a search (86.0 µW in
the CI run of 0eedd38) and under 1 µA in power-down.

Every figure below names its source: the model, a schematic, or the extracted layout. In every
filter bench the four transconductor arrays, the next stage, both CMFB amplifiers and the slicer are
simulated as drawn and extracted; the bias is drawn and signed off alone, but the filter's benches
simulate it as a schematic (``signoff/pending``). "CI run of 0eedd38" is ``.ci/run`` on that commit
in a fresh clone with an empty HOME (verification chapter), and the performance table is written
from its sign-off reports. "CI run of 8f08db7" is the run before it. "CI run of 60cded7" is an
earlier run of this release that did not end. "CI run of 891ef37" is the previous run of the second
release, with the bias, CMFB and slicer as schematics, and "CI run of bf1452c" is the first
release's. Other runs are named where they are used.

Block diagram
-------------

::

    INP/INN ──[Gm1 ×31]──► node 1 (C1) ── BPP/BPN ──► next stage
                            ▲    │  ▲
                  [Gm2 ×31]─┘    │  └──[Gm4 ×31]◄── node 2 (C2) ◄──[Gm3 ×31]◄── node 1
                                 └──► [slicer, 5-bit trim] ── DEC ──► duitune_ctrl
    [bias: constant-gm, Q line]   [CMFB ×2]                 REF ──► duitune_ctrl ──► T1…T31, TH, TQ, QSEL, TRIM, SEN, SFALL, TONE

Pins
----

Analog core (``duitune_core``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VDDD, VSS
     - supply
     - 1.2 V analog and digital supplies, ground
   * - INP, INN
     - in
     - filter input, common mode at VDDA/2; the search tone is applied here
   * - BPP, BPN
     - out
     - bandpass output, common mode at VCM; the benches load it with one transconductor array
   * - REF
     - in
     - reference clock, also the logic's clock; selects the slicer clock
   * - EN
     - in
     - enable; low holds every node at VCM and draws under 1 µA
   * - T1 … T31
     - in
     - thermometer code from the logic
   * - TH, TQ
     - in
     - the half and quarter slices' enables, code[1] and code[0]
   * - QSEL1, QSEL2, QSEL3, QSEL5, QSEL10
     - in
     - one-hot Q setting
   * - SEN, SFALL
     - in
     - slicer enables for REF's rising and falling edges
   * - TRIM4 … TRIM0
     - in
     - slicer trim, sign and magnitude
   * - DEC
     - out
     - slicer decision, high when BPP is above BPN
   * - VCM
     - out
     - common-mode reference, VDDA/2

Search logic (``duitune_ctrl``, on REF):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - REF, at most 10 MHz
   * - rst_n
     - in
     - asynchronous reset, low active; the held code resets to 64 (16 slices) and the trim to 0
   * - en
     - in
     - enable, through two REF flip-flops that are cleared at once while it is low; a search
       starts at the 20th REF rising edge after it rises at the earliest. REF may stop while it
       is low
   * - start
     - in
     - through two REF flip-flops; a rising edge, or a level held high from before the logic is
       ready, starts a search when ready; ignored while busy
   * - q_code[2:0]
     - in
     - Q after the search: 0 Q 1, 1 Q 2, 2 Q 3, 3 Q 5, 4 Q 10, others Q 1
   * - dec
     - in
     - slicer decision
   * - therm[30:0], th, tq, qsel[4:0], trim[4:0], sen, sfall
     - out
     - to the core; while en is low they carry the held code and trim and the slicer enables
       are low
   * - tone
     - out
     - high while the search tone must be applied
   * - busy, done, range_err
     - out
     - search in progress, search ended, reference outside the range or no tone seen. A search
       that saw no tone keeps the code and trim held before it
   * - code[6:0]
     - out
     - the held code, or the trial code while busy. code[6:2] is the number of whole slices
       (T1 to T31 through the thermometer decoder), code[1] the half slice and code[0] the
       quarter slice, so the filter has code/4 slices

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDA, VDDD
     - 1.14 to 1.26 V
   * - Temperature
     - 0 to 85 °C
   * - REF
     - 2 to 10 MHz at every corner, 50 % duty (lock error table below). Codes 1 to 127 span
       0.164 to 12.25 MHz at every corner, but a search outside 2 to 10 MHz is not characterised
   * - Input source
     - 5 kΩ a side (the benches' source), common mode VDDA/2
   * - Output load
     - one transconductor array of the next stage

Search tone
-----------

The search tone is applied at INP/INN while ``tone`` is high. It is a differential sine at REF's
frequency, rising through zero at REF's rising edge, from 5 kΩ a side. The model's search
(``make model-search``, model chapter, on the model bench run of commit a6bdffc with the slicer's
measured sampling instant) sets its tolerances over a grid of references from 2 to 10 MHz that
holds every code boundary:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Basis
   * - Amplitude
     - 60 mVpp nominal, at which every one of 400 trimmed parts ends within ±12 % at every
       corner and reference; 30 mVpp gives 91 % at fast_hot
     - model
   * - Phase to REF
     - −35° to +10° (sine), positive leading REF, for a trimmed part without offset
     - model
   * - Shape
     - a sine; a square tone of the same fundamental in phase with REF misses ±12 % below
       2.122 MHz (202 % at fast_hot)
     - model

The transistor loop (``loop`` bench) uses the 60 mVpp sine at zero phase.

Performance
-----------

Rows of the specification and the project's own rows, from the sign-off reports of one whole CI
run. "Extracted" means the filter with its arrays, CMFB amplifier and slicer drawn and extracted
and its bias as a schematic, or a drawn block alone in its own configuration; "model" and "RTL"
name the Python model and the search logic's RTL.

.. include:: results.rst

Q at each setting
-----------------

Q near 5 MHz. The tuning bench fits it on the extracted filter at the whole-slice count nearest
5 MHz, and the model bench gives it from the model's own response at the seven-bit code nearest
5 MHz, both in the CI run of 891ef37.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slices (model code)
     - Q settings 1 / 2 / 3 / 5 / 10, extracted
     - model
     - Centre gain, extracted
   * - tt
     - 10 (41)
     - 1.12 / 2.13 / 3.21 / 5.64 / 11.98
     - 1.12 / 2.13 / 3.23 / 5.70 / 12.24
     - 0.96 / 0.95 / 0.95 / 0.92 / 0.86
   * - slow_cold
     - 12 (52)
     - 1.15 / 2.22 / 3.41 / 6.17 / 13.72
     - 1.13 / 2.21 / 3.42 / 6.23 / 14.10
     - 0.97 / 0.97 / 0.96 / 0.95 / 0.91
   * - fast_hot
     - 9 (34)
     - 1.07 / 1.97 / 2.87 / 4.69 / 8.55
     - 1.09 / 1.98 / 2.87 / 4.69 / 8.51
     - 0.93 / 0.91 / 0.88 / 0.82 / 0.69

The Q line's current is fixed while the loss on node 1 grows from slow_cold to fast_hot, so the
Q 5 and Q 10 settings lie high at slow_cold and low at fast_hot; the design target of ±10 % is
missed there (verification chapter). The lowest centre gain, 0.69 (−3.2 dB) at Q 10 and fast_hot,
is within the −6 dB target.

Centre frequency against code
-----------------------------

f0 at Q 5 from the tuning bench, extracted (CI run of 891ef37). code[6:2] sets the number of whole
slices, code[1] the half slice and code[0] the quarter slice, so f0 is close to code/4 times the
one-slice f0. The top code, 127, is 31 slices with the half and quarter slices on.

.. list-table::
   :header-rows: 1

   * - Code (slices)
     - tt (MHz)
     - slow_cold (MHz)
     - fast_hot (MHz)
   * - 4 (1)
     - 0.487
     - 0.386
     - 0.599
   * - 32 (8)
     - 3.897
     - 3.086
     - 4.742
   * - 64 (16)
     - 7.804
     - 6.176
     - 9.495
   * - 124 (31)
     - 15.152
     - 11.983
     - 18.445
   * - 127 (31.75)
     - 15.482
     - 12.239
     - 18.861

Every corner covers REF from 2 to 10 MHz. Code 1 (a quarter slice) gives 0.093 MHz at slow_cold
to 0.164 MHz at fast_hot, and code 127 gives 12.25 to 18.87 MHz (model, model bench run
``build/model3`` of commit a6bdffc, model chapter).

Lock error against REF and corner
---------------------------------

The lock error is f0 after a search against REF, in percent of REF. The model's search of a part
without mismatch is the project's row lock_range, taken over a grid of references from 2 to 10 MHz
with a reference on either side of every code change (model bench run ``build/model3``). The share
of 400 trimmed parts of a fixed-seed offset draw (σ = 2.47 mV) is from ``make model-search`` on the
same run (commit 8043358). The transistor loop at 2 and 10 MHz is ``make loop-range`` on commit
6103281, outside CI, and at 5 MHz the ``loop`` bench in the CI run of 891ef37.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst lock error, no mismatch (model, limit 12 %)
     - Parts within ±12 % at every reference (model)
     - Worst over 400 parts (model)
     - Loop at 2 MHz
     - Loop at 5 MHz
     - Loop at 10 MHz
   * - tt
     - 6.10 % (2.431 MHz, code 19)
     - 100 %
     - 6.3 %
     - −2.63 % (code 16)
     - −0.13 % (code 41)
     - −0.21 % (code 82)
   * - slow_cold
     - 5.43 % (2.315 MHz, code 23)
     - 100 %
     - 5.6 %
     - −3.10 % (code 20)
     - +0.90 % (code 52)
     - +1.10 % (code 104)
   * - fast_hot
     - 6.64 % (2.356 MHz, code 15)
     - 100 %
     - 7.3 %
     - −3.58 % (code 13)
     - +0.08 % (code 34)
     - −0.92 % (code 67)

The largest errors lie between 2 and 2.5 MHz, where one code step is 4 to 7 % of f0. The design
target is 8 %. Each loop result lies within one code of the model's search of a part without mismatch
at the same reference (verification chapter).

Typical performance
-------------------

At tt, from the datasheet's curve runs outside CI (curves chapter, which gives each run's command
and commit, and each figure's method). These runs, and the curves below, are the first release's,
on its unit at 150 nA a tail; they have not been run again on the second release's unit, whose
own figures are in the performance table above. The last row is from the first release's CI power
bench:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - THD at 30 mVpp input, Q = 2, code 15
     - −57.6 dB
     - ``ds_thd``, commit 938f483
   * - Input at −40 dB THD, and the output there
     - 205 mVpp, 122 mVpp (43.1 mVrms)
     - ``ds_thd``, commit 938f483
   * - Dynamic range at −40 dB THD, against the output noise from 1 to 20 MHz
     - 50.6 dB
     - ``ds_thd``, commit 938f483
   * - Noise density at f0, output and input-referred
     - 66.4 nV/√Hz, 75.6 nV/√Hz
     - ``ds_noise``, commit 938f483
   * - VDDA and core VDDD power, codes 1 to 31, Q = 1
     - 37.9 µW (code 1) to 34.4 µW (code 16 up); below code 16 not fully settled, within about 3.5 %
     - ``ds_power``, commit 1a5bc46
   * - The same at Q = 10
     - 22.2 µW at every code
     - ``ds_power``, commit 1a5bc46
   * - Search logic's VDDD with its 31 code-line buffers, during a search and with the code held
     - 7.7 µW, 6.5 µW
     - ``ds_logic_power``, commit 0bfaf03
   * - Whole filter during a search, codes 1, 16 and 31
     - 30.8 to 50.7 µW (first release; 53.6 to 89.5 µW in the CI run of 891ef37)
     - ``power``, CI run of bf1452c

The ds_power figures leave the search logic out (curves chapter); the ds_logic_power row is the
logic's own draw and adds to them. While EN is high the logic's clock runs at REF, also with the code
held, so holding costs nearly what searching does; with EN low the clock stops and VDDD draws
0.39 µA (``power``, CI run of bf1452c).

.. image:: curve_f0_code.png
   :width: 100%

.. image:: curve_q.png
   :width: 100%

.. image:: curve_search.png
   :width: 100%

Wake-up and power-down
----------------------

In power-down the four integrating nodes and VDUM are held at VCM, which the bias's class AB
keeper holds near mid-supply. The floor that a power-down of any length reaches is the operating
point with EN low: node 1's common mode there is 0.571 V at fast_hot against 0.629 V running,
0.597 V at tt and 0.570 V at slow_cold (``wake`` bench on commit 3cc92f4 at fast_hot and on the
same keeper at tt and slow_cold, outside CI, with the CMFB and slicer as schematics). Wake-up from
EN to gain within 1 dB and output common mode within 10 mV, read from the floor and after 20 µs of
power-down, was 1.06 µs at fast_hot, 0.56 µs at tt and 0.57 µs at slow_cold in those runs. The
wakeup and wake_after_pd rows of the performance table give the CI run of 0eedd38, where the CMFB
and slicer are extracted. With the bias extracted as well, wake-up at fast_hot read 1.26 µs
(commit 882c499, outside CI), over the design aim of 1.2 µs (``signoff/pending``).

At the upper codes and every Q setting the filter wakes into its working state from the floor,
with every block extracted, the bias included. At the 10 MHz code with a 10 MHz tone, wake-up is
1.09 and 1.89 µs at Q 5 and Q 10 at code 82 with typical transistors at 1.14 V and 0 °C, and 0.82
and 1.94 µs at code 104 at slow_cold (rows wake_10m_tt_low_cold and wake_10m_slow_cold, CI run of
0eedd38). At Q 10 the time is set by the output's
envelope, whose time constant 2Q/ω0 is about 0.45 µs at slow_cold. Node 1 dips by at most 250 mV on
the way (slow_cold, code 127, Q 2) in the verification chapter's sweep over codes, Q, supply and
temperature.

Power-down current is read by the ``power`` bench 0.6 µs into power-down with REF running at
5 MHz and with REF stopped (pd_ua and pd_stopped_ua), at 27 and 85 °C; the readings are taken
while the held nodes still settle, and power-down current at 10 MHz REF is not measured yet
(``signoff/pending``).

Layout
------

The transconductor array is drawn with the kit's PCells: a slice of 10.96 by 15.04 µm, 35 slices
(31 units, the half and quarter slices and two end dummies) in a common-centroid row of 384 µm. The search logic is placed and
routed by the stock OpenROAD flow (519 cells with buffers, 6552 µm² of cells, in a 140 µm die).

.. image:: gm_array_layout.png
   :width: 100%

The bias, the CMFB amplifier and the slicer are drawn by short klayout.db scripts from the kit's
PCells (``layout/bias.py``, ``layout/cmfb.py``, ``layout/slicer.py``). Each has its own
configuration of kind analog (``signoff/bias.toml``, ``signoff/cmfb.toml``,
``signoff/slicer.toml``) that holds it to DRC, LVS and its locked row on the extracted layout, with
one planted layout fault that LVS must catch. The four scripts take the kit's layer numbers and
their few common drawing helpers from ``layout/kit.py``.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Block
     - Size
     - Matching and placement
   * - bias
     - 172.3 × 191.5 µm
     - Rows of PCells, one group a row, with Metal2 risers to Metal3 channel tracks and Metal2
       trunks. The PMOS mirror off pgate is one diffusion of 46 two-finger units with the core
       diode and its 1:1 mirror at the centre and the line sources interleaved symmetrically
       about them, a dummy finger at each end. The NMOS core diode sits at the centre of its
       strip, and the degenerated device is split into two strips either side of it, so the two
       are common-centroid. Every rppd resistor is drawn in equal segments (the VCM divider two
       sets of 50 segments of 57.6 µm, the core resistor 10 of 58 µm) with a dummy segment at
       each end of a set. VCM and VDUM run between the supply tracks, away from EN.
   * - cmfb
     - 31.66 × 12.16 µm
     - The four input devices, two 1 µm by 1 µm fingers each, lie in one row as
       a1 a2 b2 b1 b1 b2 a2 a1, so they share one centroid. The tails and the diode loads are
       interdigitated A B B A, and every row ends in a dummy finger of its own size. OUTN's track
       runs as far as OUTP's.
   * - slicer
     - 44.32 × 42.43 µm
     - One half and its mirror image about the vertical axis. The input pair is common-centroid
       (A B B A, two 2 µm by 1.5 µm fingers a device) with a dummy at each end, the latch and
       precharge devices are mirrored pairs, and the core tracks run CLK, on, sn, sp, op, CLK so
       that each node has its mirror's neighbours. The 90 trim units stand in three mirrored rows
       a side. The select gates, output buffers and SR latch are one row of kit cells.

.. image:: bias_layout.png
   :width: 70%

.. image:: cmfb_layout.png
   :width: 70%

.. image:: slicer_layout.png
   :width: 70%
