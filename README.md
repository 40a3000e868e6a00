# Duitune

Duitune is a tunable, fully differential Gm-C bandpass IF filter for a duty-cycled low-IF receiver,
on IHP SG13G2 at 1.2 V. A second-order section built from four arrays of 31 switched unit slices
sets its centre frequency from the number of enabled slices, and an on-chip phase search sets that
number so that the centre frequency matches a reference clock. The code found is held through
power-down, so the filter needs no retune at wake-up.

Each unit slice is a double CMOS pair in weak inversion with an identical dummy pair. The two
share the input gates, and switches inside the tail steer the tail current either to the main
pair or to the dummy, so no switch sits in the signal path and a node sees the same capacitance
whether a slice is on or off. The approach follows the switched double-CMOS-pair transconductor of
*A Low Power Programmable Bandpass Filter for Digital Radio Mondiale* (S. Ramasamy and
B. Venkataramani), Sections 2 and 3.

## Block diagram

```
 INP/INN ──[Gm1 ×31]──┐                         ┌──────────────► BPP/BPN (next stage)
                      ▼                         │
              node 1 (C1) ◄──[Gm2 ×31]◄─────────┤
                 │    ▲                         ├──[slicer]── DEC ──► logic: PD flip-flop ─ search ─ thermometer
                 │    └────[Gm4 ×31]◄── node 2 (C2) ◄──[Gm3 ×31]◄──┘          │
            [CMFB 1]─► Gm4 P tails       [CMFB 2]─► Gm3 P tails                 └──► T1…T31, TH, TQ, QSEL, SEN
            [bias] VBN, VBN_Q, VBP_Q, VBN_CMFB, VCM, VDUM, EN, start-up
```

| Block | Netlist | Layout | Function |
|---|---|---|---|
| gm_unit | `analog/gm_unit.spice` | in gm_array | double CMOS pair with its dummy and steering switches, 333 nA tails; half and quarter slices with three and six unit tails in series |
| gm_array | `analog/gm_array.spice` | `layout/gm_array.py` | 31 units, a half and a quarter slice and two end dummies in common-centroid order |
| duitune_biquad | `analog/duitune_biquad.spice` | not drawn | four arrays, 1 pF cap_cmim a side of each node, power-down hold gates |
| cmfb | `analog/cmfb.spice` | `layout/cmfb.py` | differential-difference common-mode amplifier driving a P-tail line |
| bias | `analog/bias.spice` | `layout/bias.py` | constant-gm cell on rppd, Q-scaled line, VCM with its class AB keeper for power-down, VDUM, start-up |
| slicer | `analog/slicer.spice` | `layout/slicer.py` | StrongARM comparator with an SR latch and a 5-bit offset trim |
| duitune_core | `analog/duitune_core.spice` | not drawn | the analog top level |
| duitune_ctrl | `rtl/duitune_ctrl.sv` | OpenROAD flow | search logic with the kit clock gate, and `rtl/duitune_therm.sv` |

A search first trims the slicer at code 64 (16 slices) with the input held at its common mode,
then asks for the search tone, a 60 mVpp differential sine in phase with REF, at INP/INN. The code
has seven bits: code[6:2] is the number of whole slices, code[1] the half slice and code[0] the
quarter slice. The search tries bit 6 at Q = 1 and bits 5 and 4 at Q = 2, then searches five bits
at Q = 5 again from 16 codes below that result, because a phase at the slicer moves the lock seen
at a low Q, and ends with a repair step of one code. A step ends as soon as its first two votes
agree. The steps at Q = 5 run with the trim one step short of the one found, and one decision in
each of them at REF's falling edge tells a tone from a DC residual, so a missing tone raises
range_err and keeps the code and trim held before. en and start pass two REF flip-flops, the
synchroniser on en is cleared at once while en is low, so REF may stop in power-down, and a start
is taken at the 20th REF edge after en rises at the earliest.

A Python model (`model/duitune_model.py`) solves the biquad from the extracted array's two-port
admittances, the node loads and the core's operating point, all simulated at the corner by the
`model` bench, and runs the search over a draw of slicer offsets. The datasheet is
`doc/datasheet.rst`.

## Results

The table below is written by `doc/results_table.py` (`make results`) from the sign-off reports of
one whole `.ci/run`, and carries that run's commit; the datasheet includes the same table. Source
says what each bench simulated: the model, the RTL, or the transistors with the drawn blocks
extracted (capacitance only) and the others as schematics. The arrays, the CMFB amplifier and the
slicer are drawn, and the filter's benches simulate them extracted. The bias is drawn and passes
its own configuration extracted, but the filter's benches simulate it as a schematic, because the
filter's operating point with it extracted does not converge at tt (`signoff/pending`).

<!-- results table: written by doc/results_table.py, do not edit -->

From the sign-off reports of `.ci/run` on commit 0eedd38. `signoff/bias.toml`: SIGNOFF PASS (lock 2 of 2, drc 4 of 4, lvs 4 of 4, pex 4 of 4, spec 3 of 3, faults 1 of 1). `signoff/cmfb.toml`: SIGNOFF PASS (lock 2 of 2, drc 3 of 3, lvs 3 of 3, pex 3 of 3, spec 1 of 1, faults 1 of 1). `signoff/duitune.toml`: SIGNOFF OPEN (lock 2 of 2, spec 24 of 25, faults 3 of 4). `signoff/gm_array.toml`: SIGNOFF PASS (lock 2 of 2, drc 1 of 1, lvs 1 of 1, pex 1 of 1, spec 3 of 3, faults 2 of 2). `signoff/slicer.toml`: SIGNOFF PASS (lock 2 of 2, drc 1 of 1, lvs 1 of 1, pex 1 of 1, spec 1 of 1, faults 1 of 1).

| Configuration | Row | Limit | Figure | Source | Status |
|---|---|---|---|---|---|
| bias | bias_startup (`bias`) | ≤ 1 us | 0.6643 us at slow_cold; 6 values from 0.5002 to 0.6643 | extracted | met |
| bias | wake_10m_tt_low_cold (`wake_10m`) | ≤ 2 us | 1.8937 us at tt code=82 q=10 temp=0 vdd=1.14; 2 values from 1.0867 to 1.8937 | extracted | met |
| bias | wake_10m_slow_cold (`wake_10m`) | ≤ 2 us | 1.9408 us at slow_cold code=104 q=10; 2 values from 0.8243 to 1.9408 | extracted | met |
| cmfb | cmfb_stability (`cmfb`) | ≥ 45 deg | 58.89 deg at fast_hot; 12 values from 58.89 to 122.38 | extracted (cmfb, gm_array, slicer), schematic (bias) | met |
| duitune | lock_tt (`loop`) | -12 to 12 % | -0.174 % at tt | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | search_f0 (`loop`) | -12 to 12 % | -1.275 % at fast_hot; 3 values from -1.275 to 0.696 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | tune_low_tt (`tuning`) | ≤ 2 MHz | 0.48663 MHz at tt | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | tune_high_tt (`tuning`) | ≥ 10 MHz | 15.14441 MHz at tt | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | tuning_linearity (`tuning`) | ≤ 3 % | 0.2347 % at fast_hot; 3 values from 0.1485 to 0.2347 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | slicer_offset (`slicer`) | ≤ 10 mV | 2.209828 mV at tt, sigma of 30 samples | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | wakeup (`loop`) | ≤ 2 us | 0.7556 us at slow_cold; 3 values from 0.6566 to 0.7556 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | thd (`thd`) | ≤ -35 dB | -67.4 dB at fast_hot; 3 values from -74.24 to -67.4 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | noise (`noise`) | ≤ 400 uV | 143.417 uV at tt | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | power (`power`) | ≤ 150 uW | 85.988 uW at tt; 6 values from 54.431 to 85.988 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | pd_current (`power`) | ≤ 1 uA | 0.4454 uA at tt | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | model_f0 (`model`) | ≤ 2 % | 0.07 % at slow_cold; 3 values from 0.06 to 0.07 | model | met |
| duitune | cmfb_stability (`cmfb`) | ≥ 45 deg | 58.89 deg at fast_hot; 12 values from 58.89 to 122.38 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | bias_startup (`bias`) | ≤ 1 us | 0.5039 us at slow_cold; 6 values from 0.2856 to 0.5039 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | logic_bench (`logic`) | ≤ 0 | 0 at tt | RTL | met |
| duitune | flow_setup (`flow`) | ≥ 0 ns | 25.081 ns at tt | routed logic | met |
| duitune | flow_hold (`flow`) | ≥ 0 ns | 0.1187 ns at tt | routed logic | met |
| duitune | flow_violations (`flow`) | ≤ 0 | 0 at tt | routed logic | met |
| duitune | first_decision_2mhz (`tone2m`) | ≥ 7.5 mV | 5.63196 mV at fast_hot; 3 values from 5.632 to 8.2178, 2 outside | extracted (gm_array, cmfb, slicer), schematic (bias) | missed |
| duitune | range_top (`tuning`) | ≥ 11 MHz | 12.21557 MHz at slow_cold; 3 values from 12.216 to 19.043 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | search_directed (`rtl`) | ≤ 0 | 0 at tt | RTL | met |
| duitune | trim_residual (`trim`) | ≤ 1.5 mV | 1.208494 mV at tt, 3sigma of 30 samples; 2 values from -0.50991 to 1.2085 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | trim_range (`trim_range`) | ≥ 10 mV | 11.0362 mV at slow_cold; 3 values from 11.036 to 14.645 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | lock_range (`model`) | ≤ 12 % | 6.757 % at fast_hot; 3 values from 5.612 to 6.757 | model | met |
| duitune | wake_after_pd (`wake`) | ≤ 2 us | 1.0626 us at fast_hot; 3 values from 0.4617 to 1.0626 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| duitune | q10 (stretch) (`model`) | 8 to 12 | 14.091 at slow_cold; 3 values from 8.357 to 14.091, 2 outside | model | missed |
| duitune | pd_current_hot (stretch) (`power`) | ≤ 1 uA | 0.9085 uA at tt temp=85 | extracted (gm_array, cmfb, slicer), schematic (bias) | met |
| gm_array | gm_linearity (`array`) | ≤ 3 % | 0.000879073 % at fast_hot; 3 values from 6.8798e-06 to 0.00087907 | extracted | met |
| gm_array | half_slice (`array`) | 1.5 to 2.5 quarter slices | 1.7206 quarter slices at fast_hot; 3 values from 1.7206 to 1.8084 | extracted | met |
| gm_array | quarter_slice (`array`) | 0.5 to 1.5 quarter slices | 0.9567 quarter slices at fast_hot; 3 values from 0.9567 to 1.0258 | extracted | met |
| slicer | slicer_offset (`slicer`) | ≤ 10 mV | 2.211086 mV at tt, sigma of 30 samples | extracted | met |

<!-- end of results table -->

The second release's unit runs its tails at 333 nA and reaches 12.24 MHz at the top code at slow_cold, so a 10 MHz reference is within range at every corner. The seven-bit search steps a quarter slice. The model's search of a part without mismatch ends within 6.76 % of every reference from 2 to 10 MHz at every corner (row lock_range, CI run of 0eedd38), and the transistor loop at 2 and 10 MHz ends within −3.58 to +1.10 % at the three corners (`make loop-range` on commit 6103281, outside CI; `doc/verification.rst`). Q at the Q 5 and Q 10 settings still spreads over the corners (4.69 to 6.17 and 8.55 to 13.72, `tuning`), against the design target of ±10 %.

The Q at each setting, the directed test's misses, the crossings and the loop on mismatch samples are in `doc/verification.rst`, the faults found in the plan and their cover in `doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`.

## Use

Two commands do all the work. The kit must be under `$PDK_ROOT` (default `/opt/pdk`).

```
make loop    # the whole circuit searches against a 5 MHz reference at tt: prints code_found and f0_err_pct
make test    # the project's tests: bench measurements (pytest) and the directed logic test (Icarus)
```

`make test`, `make logic` and `make plots` install their Python packages from PyPI into a virtual
environment in `build/venv`, made with `python3 -m venv`, so the system's Python is left as it is.
`make loop` draws the layout first, as does every target that runs a filter bench.

`make logic` runs the cocotb bench around the model and the reset test (about 10 s).
`make model-search` runs the model bench at the three corners (about 30 minutes at two jobs) and
the slicer on 30 mismatch samples (about 46 minutes), then the search over the offset draw (about
17 minutes). With `MODEL_RUN=build/NAME` it takes an earlier model bench run at those corners
instead of the first step. Its results are in `doc/model.rst`.

`make loop` takes about 35 minutes. `make loop-range` runs the same loop at 2 and 10 MHz at the three corners outside CI (about 50 minutes with four jobs). `make flow` takes the logic through OpenROAD's stock flow to a
routed layout in `build/flow` in about 3 minutes and prints its worst slacks and violation count.
`make layout` draws gm_array, the CMFB amplifier, the bias and the slicer into `build/layout/`
(`make layout-CELL` one of them, `make layout-png` their pictures in `doc/`). `make crossings` and `make loop-mismatch` run the crossing corners and the loop on three
mismatch samples, which are too long for CI. `make crossing-trim` runs trim_range at the
sf_wcs_cold_low crossing (sf, wcs passives, 1.14 V, 0 °C), and `make vdum` prints VDUM's source
impedance at tt from the bias cell alone, and `make wake-codes` wakes the filter from power-down at
codes 82 and 127 with every Q setting over the corners, supply and temperature (120 runs, about an
hour at six jobs), each into its own folder in `build/` with the commit it ran on. `make curves` runs the datasheet's curves into `build/curves/` outside CI, and `make plots`
draws them into `doc/` (matplotlib). `.ci/run` builds everything from source, runs `make test`,
then runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`.

## Sign-off

The project needs the sign-off command `signoff` (installed on the design machine, see
`signoff help`). It judges every row of the locked limits in `signoff/duitune.limits.toml`
through the configuration `signoff/duitune.toml`, and each drawn block's own row, DRC and LVS
through `signoff/gm_array.toml`, `signoff/bias.toml`, `signoff/cmfb.toml` and
`signoff/slicer.toml`, each with one planted layout fault. Only a run whose last line is SIGNOFF PASS is
signed off. Until then the open items stand in `signoff/pending`, each with its reason, and the
verdict is SIGNOFF OPEN at best.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13 for the loop, Yosys with the kit's sg13g2 standard
cells for the logic's netlist, OpenROAD-flow-scripts (`$FLOW_HOME`) for its layout, KLayout's Python
module with the kit's PCells for the layout, Python 3 with pytest for the measurement tests.