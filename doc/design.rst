Design
======

Filter
------

The filter is one fully differential Gm-C biquad. Node 1 (BPP/BPN) is the bandpass output and
node 2 the gyrator's inner state. Each side of each node has 1 pF of cap_cmim to VSS, and C1 and
C2 are the totals with the device and wire loads. With N slices enabled and gu the
transconductance of one unit,

.. math::

   f_0 = \frac{N g_u}{2\pi\sqrt{C_1 C_2}}, \qquad
   Q = \sqrt{\frac{C_1}{C_2}}\,\frac{N g_u}{G_{m2} + G_{loss}}, \qquad
   H(f_0) = \frac{G_{m1}}{G_{m2} + G_{loss}}

where Gloss is the output conductance on node 1 with node 2's referred to it. Gm1 and Gm2 sit on
the Q-scaled bias line, Gm3 and Gm4 on the fixed line VBN. f0 means the natural frequency: the
peak of \|BP/IN\| in AC and the ring-down frequency corrected to ω0 in the loop.

Unit slice
----------

A unit holds an NMOS and a PMOS input pair whose drains are joined, so gu = gm,n + gm,p. Each
pair's tail feeds two steering switches, one to the main pair and one to an identical dummy pair
that shares the input gates and whose drains go to VDUM. When a slice is off its tail current
flows in the dummy, so the supply current and the gate capacitance seen by the driving node do
not change with the code. The PMOS pairs sit in wells tied to their sources to save the body
effect at 1.14 V.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L, µm)
     - Bias at tt
   * - NMOS input pairs, main and dummy
     - 0.25/2
     - 167 nA each
   * - PMOS input pairs, main and dummy
     - 0.6/1
     - 167 nA each
   * - N tails
     - 0.5/2
     - 333 nA
   * - P tails
     - 1/1
     - 333 nA
   * - Steering switches, local inverter
     - 0.3/0.13
     - full-swing gates

Every node is both an array input and an array output at VCM, so each NMOS input works with its
drain at its gate, and its gm/gds sets much of the loss on node 1. The NMOS pairs have W/L = 1/8 at a
length of 2 µm, which raises VGS and with it VDS, so one unit's gu/go is 57 at fast_hot
(``make unit``). The half and quarter slices stack three and six unit tails (failures chapter).

The array places its 31 slices in a common-centroid row, slice 1 in the middle, odd slices to one
side and even slices to the other, with the half and quarter slices between slices 1 and 2 and a
dummy unit at each end whose tails are off. ``layout/gm_array.py`` draws it with the kit's PCells:
35 slices of 10.96 by 15.04 µm in a row of 384 µm, with the main and dummy halves drawn alike side
by side and the node tracks on Metal3 over the pairs. The half and quarter slices are drawn as the
unit, except that their tails are three and six unit tail devices in series. The quarter slice's
NMOS stack is folded into two rows of three, so it fits the pitch set by the pairs. Every filter
bench simulates the four arrays and the next stage as extracted (capacitance only).

.. image:: gm_array_layout.png
   :width: 100%

Common mode
-----------

Each node has a differential-difference amplifier that compares OUTP and OUTN with VCM and drives
the P-tail line of the array that feeds the node: CMFB 1 drives Gm4's P tails for node 1 and
CMFB 2 drives Gm3's P tails for node 2. The amplifier's diode load is five unit P tails, so each
tail carries a fifth of the diode current. The supply current is 1.5 µA for each amplifier.

Bias
----

A weak-inversion constant-gm cell on rppd sets every current, so gu tracks 1/R. Each line that
feeds tails is driven from 1 µA. The Q line is a diode of K unit tails fed by 1 µA, selected by
QSEL:

.. list-table::
   :header-rows: 1

   * - Select
     - QSEL1
     - QSEL2
     - QSEL3
     - QSEL5
     - QSEL10
   * - K (unit tails)
     - 6
     - 13
     - 22
     - 42
     - 124

The counts include the arrays' output conductance, which is not scaled by the Q line. VCM is VDDA/2
from an rppd divider. In power-down a class AB keeper holds it: a string of four diodes sets one
follower's gate a VGS above mid-supply and the other's a VSG below it, and the followers, eight
times the string's devices, source the N tails' leakage through the held nodes (0.52 µA at fast_hot)
with a droop of a few tens of millivolts, at 43 nA quiescent at tt. While the filter runs, the
string and the followers' drains are switched open. VDUM is a self-biased complementary diode pair.
In power-down, series switches open every branch before a line is pulled to its off rail, and
transmission gates hold the four integrating nodes and VDUM at VCM. VDUM must not go to a rail,
because the dummy pairs' channels would then turn on or off under their gates and move charge onto
the integrating nodes.

When EN rises, a start-up kick precharged in power-down injects current from pgate into ngate until
the core runs. Its 20 µm series switch caps that current below 1 µA. A stronger kick overdrives
every mirror, so VBN overshoots and Gm3's and Gm4's N tails outrun their P tails, which wait for the
CMFB amplifiers. At the upper codes the integrating nodes then fall into a stable state with node 1
near VSS (failures chapter).

Slicer
------

A StrongARM comparator with NMOS inputs samples node 1. A kit mux selected by REF passes SEN while
REF is high and SFALL while it is low, so the slicer evaluates at REF's rising edges while SEN is
high and at a falling edge while SFALL is high. The logic changes each enable only while REF
deselects it, so every evaluation follows a whole half-period of reset. An SR latch of kit NAND
cells holds DEC until the next decision. DEC is high when BPP is above BPN, which means the output
leads the tone and f0 is above REF.

TRIM4 to TRIM0 set a trim of sign (TRIM4) and 4-bit magnitude. Each step moves a bank of
minimum-width MOS gates from one latch output to the other and adds gates to the opposite input
node, about 0.8 mV a step at tt. With TRIM4 low the trim acts as a positive input. The trim draws
no static current.

Search
------

The code has seven bits. code[6:2] sets the number of whole slices through the thermometer
decoder (T1 to T31), code[1] drives TH and code[0] TQ, so one code step is a quarter slice and f0
is close to code/4 times the one-slice f0.

A search first trims the slicer. With code 64 applied whatever code is held, Q = 1 and ``tone``
low, the driving stage holds INP/INN at their common mode, so node 1 carries the slicer's and
the Gm3 array's offset. After 3 REF cycles the sign is taken, then each magnitude bit from 3 down
to 0 is tried and kept while the decision still equals the sign, each from the majority of 3
decisions (22 cycles in all). The trim is held with the code, also through power-down.

``tone`` then rises. The search needs a sine tone of 60 mVpp differential at INP/INN, in phase with
REF (its rising zero crossing at REF's rising edge), while ``tone`` is high. The logic runs on
REF.

.. list-table::
   :header-rows: 1

   * - Step
     - Trial
     - Q
     - Wait (REF cycles)
   * - bit 6
     - 64
     - 1
     - 3
   * - bits 5, 4
     - code with the bit set
     - 2
     - 4
   * - five bits from the base, 4 down to 0
     - base + bits with the bit set; base is the upper bits' result less 16, at least 0
     - 5
     - 8
   * - repair
     - c if c[0] is 0, else c + 1
     - 5
     - 8

Each step applies its trial, waits its settling and takes decisions at rising edges. A code step
ends as soon as its first two decisions agree, because the third cannot change the majority. The
upper bits' lock at Q = 1 and 2 can lie several quarter slices from the lock at Q = 5, because a
net phase at the slicer moves the lock by tan φ/(2Q), so the five steps at Q = 5 search again over
a window from 16 codes below the upper bits' result. Within the wait each code step also takes one
decision at a falling edge, 1.5 cycles before its first rising-edge decision. A trial bit is kept
where the output lags. In the repair step the code steps down by one if c leads and up by one if
c + 1 lags. The code never goes below 1.

range_err is set when the five bits at Q = 5 end at 0 or at the top code (a reference outside the
range), and when no step at Q = 5 gave a falling-edge decision opposite to its rising-edge
majority, because a tone inverts the sample half a period later and a DC residual does not. A
search that saw no tone keeps the held code and trim. The steps at Q = 5 run with the trim one
step short of the one found, so the slicer reads as it did untrimmed by at least a step (0.74 mV
at tt), about four noise sigmas. With no tone every such decision then reads the same way. The
step moves the lock by about a tenth of a slice near lock, and the upper bits keep the full trim
because their trials at Q = 1 and 2 can see under 2 mV. The longest search in the directed test
takes 105 REF cycles (21 µs at 5 MHz). Afterwards the code and trim are held with Q from q_code,
also through power-down.

en and start each pass two REF flip-flops. The en flip-flops are cleared at once while en is low,
whether REF runs or not, and the cleared en stops the logic's clock through a kit clock gate
and clears the running search and its ready count. While en is low the outputs carry the held
code and trim with ``tone`` and ``busy`` low, and REF may stop. A start is taken at the 20th REF
rising edge after en rises at the earliest, which covers the longest wake-up at 10 MHz, and a start
held high starts one search.

.. list-table:: Logic ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - REF, also the phase detector's clock
   * - rst_n
     - in
     - asynchronous reset, code 64 and trim 0
   * - start
     - in
     - a rising edge starts a search, through two REF flip-flops, taken at the 20th REF rising
       edge after en rises at the earliest
   * - en
     - in
     - enable, through two REF flip-flops cleared at once while it is low; low stops the clock
       with the code held, and REF may stop
   * - q_code[2:0]
     - in
     - Q after a search: 0 to 4 select Q = 1, 2, 3, 5, 10; 5 to 7 select Q = 1
   * - dec
     - in
     - slicer decision
   * - therm[30:0], th, tq, qsel[4:0]
     - out
     - slice enables T1 to T31 from code[6:2], half slice (code[1]), quarter slice (code[0]), Q
       select
   * - trim[4:0]
     - out
     - slicer trim, sign in trim[4]
   * - tone
     - out
     - high while the search needs its tone; while a search runs with tone low, the driving stage
       holds INP/INN at their common mode
   * - sen, sfall
     - out
     - slicer clock enables at REF's rising and falling edges
   * - busy, done, range_err, code[6:0]
     - out
     - search state and result

.. list-table:: Core ports
   :header-rows: 1

   * - Port
     - Function
   * - VDDA, VDDD, VSS
     - analog and logic supplies, 1.14 to 1.26 V, and ground
   * - INP, INN
     - input, common mode VDDA/2
   * - BPP, BPN
     - bandpass output (node 1), common mode VDDA/2
   * - REF
     - reference clock
   * - EN
     - enable, high for on
   * - T1 to T31
     - slice enables, thermometer code
   * - TH, TQ
     - half and quarter slice enables
   * - QSEL1, QSEL2, QSEL3, QSEL5, QSEL10
     - one-hot Q select
   * - SEN, SFALL
     - slicer clock enables at REF's rising and falling edges
   * - TRIM4 to TRIM0
     - slicer trim, sign in TRIM4
   * - DEC
     - slicer decision
   * - VCM
     - mid-supply reference
