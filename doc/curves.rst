Datasheet curves
================

The curves below describe the filter at the typical corner, and its tuning at the three CI
corners. As in the CI benches, the four transconductor arrays and the next stage are simulated as
drawn and extracted (capacitance only), and the other blocks as schematics with estimated wire
loads. The runs are too long for CI. ``make curves`` runs them into ``build/curves/``, which is not
kept, and writes the commit each run started on into its folder. ``make plots`` draws the figures
from those folders with ``doc/plots.py``, and each figure names its folder and commit.

.. list-table::
   :header-rows: 1
   :widths: 18 62 10

   * - Run folder
     - Command (make target)
     - Commit
   * - ``build/curves/tuning``
     - ``signoff sim signoff/duitune.toml tuning --corner tt,slow_cold,fast_hot -j 2 --out build/curves/tuning`` (``make curves-tuning``)
     - 78a6639
   * - ``build/curves/datasheet``
     - ``signoff sim benches/datasheet.toml ds_thd ds_noise --corner tt -j 2 --out build/curves/datasheet`` (``make curves-datasheet``)
     - 938f483
   * - ``build/curves/power``
     - ``signoff sim benches/datasheet.toml ds_power --corner tt --out build/curves/power`` (``make curves-power``)
     - 1a5bc46
   * - ``build/curves/logic_power``
     - ``signoff sim benches/datasheet.toml ds_logic_power --corner tt --out build/curves/logic_power`` (``make curves-logic-power``)
     - 0bfaf03
   * - ``build/curves/loop``
     - ``signoff sim signoff/duitune.toml loop --corner tt --out build/curves/loop`` (``make curves-loop``)
     - b57f965

``benches/datasheet.toml`` includes ``signoff/duitune.toml`` and adds the ds_thd, ds_noise,
ds_power and ds_logic_power benches, which no row of the specification reads.

Tuning
------

The tuning bench finds f0 as the peak of \|BP/IN\| at Q = 5 (``make curves-tuning``, commit
78a6639). f0 is proportional to the code within 0.13 % over codes 8 to 31 at every corner (0.13 % at tt,
0.10 % at slow_cold, 0.11 % at fast_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at code 1 (MHz)
     - Code 8
     - Code 16
     - Code 31
     - Code nearest 5 MHz
   * - tt
     - 0.337
     - 2.691
     - 5.385
     - 10.447
     - 15
   * - slow_cold
     - 0.250
     - 1.998
     - 3.998
     - 7.755
     - 19
   * - fast_hot
     - 0.466
     - 3.538
     - 7.066
     - 13.697
     - 11

.. image:: curve_f0_code.png
   :width: 100%

The 2 to 10 MHz range is specified at tt only. At slow_cold code 31 reaches 7.75 MHz.

Q settings
----------

Q is fitted to the points between 30 % and 80 % of the peak of each response, at tt and the code
nearest 5 MHz (code 15), from the same run (``make curves-tuning``, commit 78a6639).

.. list-table::
   :header-rows: 1

   * - Setting
     - 1
     - 2
     - 3
     - 5
     - 10
   * - Q
     - 1.07
     - 2.04
     - 3.13
     - 5.16
     - 10.48
   * - Centre gain
     - 0.917
     - 0.879
     - 0.837
     - 0.758
     - 0.557

.. image:: curve_q.png
   :width: 100%

Distortion and dynamic range
----------------------------

The ds_thd bench drives a differential 5 MHz tone through the 10 kΩ source at Q = 2 and the code
nearest 5 MHz (code 15), lets it settle for 1.6 µs and takes the harmonics of the differential
output over the next ten periods (``make curves-datasheet``, commit 938f483). The input amplitude
is measured at the pins. At 30 mVpp the THD agrees with the thd bench's −57.6 dB in the CI run of
bf1452c.

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - Output (mVpp)
     - THD (dB)
   * - 9.97
     - 8.75
     - −75.61
   * - 19.95
     - 17.49
     - −64.14
   * - 29.92
     - 26.20
     - −57.65
   * - 59.82
     - 51.65
     - −48.64
   * - 119.58
     - 92.32
     - −52.94
   * - 199.30
     - 120.91
     - −40.56
   * - 299.04
     - 135.71
     - −33.02
   * - 498.63
     - 146.07
     - −28.97

The third harmonic lies at least 10 dB above the second at every amplitude (``harmonic_amplitudes``
of ``benches/thd_post.py`` on the same waveforms). It dips near 120 mVpp, so the THD is not
monotonic below 200 mVpp. The gain is 0.88 at small amplitudes and falls to 0.61 at 200 mVpp and
0.29 at 500 mVpp.

THD first rises through −40 dB at an input of 205 mVpp, interpolated in log amplitude between
the 200 and 300 mVpp runs, where the output is 122 mVpp (43.1 mVrms). The same run takes the
output noise from .noise at code 15, because ngspice's devices are noiseless in transient, so the
noise is an estimate. It integrates to 126.7 µVrms from 1 to 20 MHz, and the dynamic range is

.. math::

   DR = 20 \log_{10} \frac{43.1\ \mathrm{mVrms}}{126.7\ \mu\mathrm{Vrms}} = 50.6\ \mathrm{dB}

.. image:: curve_thd.png
   :width: 100%

Noise
-----

The ds_noise bench runs .noise on the noise bench's circuit (5 MHz code, Q = 2) from 1 to 20 MHz
and AC on the same grid, which refers the density at f0 to the differential input pins
(``make curves-datasheet``, commit 938f483). The source resistors count as the driving stage's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - f0 (peak of \|BP/IN\|)
     - 5.093 MHz
   * - Gain at f0
     - 0.879
   * - Output density at f0
     - 66.4 nV/√Hz
   * - Input-referred density at f0
     - 75.6 nV/√Hz
   * - Output noise, 1 to 20 MHz
     - 126.6 µVrms (ngspice), 126.7 µVrms (trapezoidal sum of the density)

.. image:: curve_noise.png
   :width: 100%

Supply power
------------

The ds_power bench forces the filter's code and Q through kit cells, 0.5 µs a setting from 6.2 µs
after power-up: codes 1 to 31 at Q = 1, then the same codes down at Q = 10, with EN high, REF
running and the input at its common mode. Power is the time average of VDDA and VDDD over one REF
period near the end of each setting, taken from the transient as in the power bench
(``make curves-power``, commit 1a5bc46). The bench's
drivers and the next stage have supplies of their own and are not counted.

.. list-table::
   :header-rows: 1

   * - Code
     - Q = 1 (µW)
     - Q = 10 (µW)
   * - 1
     - 37.9
     - 22.2
   * - 4
     - 37.6
     - 22.2
   * - 8
     - 36.2
     - 22.2
   * - 12
     - 34.8
     - 22.2
   * - 16
     - 34.4
     - 22.2
   * - 20
     - 34.4
     - 22.2
   * - 24
     - 34.4
     - 22.2
   * - 28
     - 34.4
     - 22.2
   * - 31
     - 34.4
     - 22.2

The search logic is left out of this bench, and with it its own VDDD power. With the logic as its
kit cells on transistors, the 12 µs transient lost its time step at a REF edge on every try, at
times from 0.8 to 5.8 µs. The core's VDDD (the slicer's clock mux, idle) draws about 0.05 µW.

The ds_logic_power bench runs the logic alone, as its synthesised kit cells on transistors, with
the 31 buffers that drive its code lines into 15 fF each, as in the power bench (``make
curves-logic-power``, commit 0bfaf03). EN is high, a search starts at 3 µs, and DEC is held low,
so the search runs its whole length, ends with range_err and holds its code. VDDD draws 7.7 µW
averaged over ten REF periods of the search's code steps (12 to 14 µs, busy high) and 6.5 µW
over ten periods with the code held (26 to 28 µs, done high and busy low). The logic's clock
gate stays open while EN is high, so that start can be seen, and the held code costs nearly what
the search does. Added to the curve below, these give the total. The power bench, which runs the
logic with the filter, gives 30.8 to 50.7 µW in total during a search at codes 1, 16 and 31 and
holds it to the 150 µW row (CI run of bf1452c); its VDDD there, the logic with the core's clock
mux, reads 7.4 to 10.4 µW, with the logic's inputs from a working slicer rather than a constant
DEC. With EN low the clock stops, and VDDD draws 0.39 µA in power-down in that run.

Because a slice that is off steers its tail to its dummy, the power hardly moves with the code at
Q = 10. At Q = 1 it falls from 37.9 µW at code 1 to 34.4 µW from code 16 up. An earlier run of
the same settings that started 3 µs sooner (commit 72d7238, read again with this commit's post
script) differed by up to 1.3 µW (3.5 %) at codes 1 to 12, so the Q = 1 figures below code 16 had
not fully settled within their 0.5 µs.

.. image:: curve_power.png
   :width: 100%

Search trajectory
-----------------

The loop bench's waveform at tt (``make curves-loop``, commit b57f965) shows a whole search
against a 5 MHz reference. The logic holds code 16 while it trims the slicer with the input at its
common mode, then asks for the tone and tries bit 4 at Q = 1, bits 3 and 2 at Q = 2 and bits 1 and
0 at Q = 5. The last step tries code 16 and keeps 15. done rises at 18.1 µs, the ring-down at
Q = 5 gives f0 = 5.061 MHz (+1.22 %), and the filter wakes within 0.35 µs after EN returns.

.. image:: curve_search.png
   :width: 100%

Wake-up
-------

The wake bench at fast_hot (``make curves-wake``, commit c6030fd), with the CMFB and the slicer
extracted and the bias as a schematic, starts from the operating point with EN low, the floor of a
power-down of any length, where node 1's common mode sits at 571.4 mV. It wakes at 0.2 µs, powers
down again from 5.2 to 25.2 µs with the tone paused, and wakes once more at code 9 and Q = 2. In the
second power-down the common mode falls from 632.2 mV to about 555 mV near 8.5 µs, read from the
plot, and then settles at the floor: 20 µs after EN falls it lies 0.05 mV from it. Wake-up to gain
within 1 dB and common mode within 10 mV takes 1.063 µs from the floor and 1.062 µs after 20 µs of
power-down.

.. image:: curve_wake.png
   :width: 100%
