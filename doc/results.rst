.. Written by doc/results_table.py from the sign-off reports of one whole run; do not edit.

From the sign-off reports of ``.ci/run`` on commit 0eedd38. ``signoff/bias.toml``: SIGNOFF PASS (lock 2 of 2, drc 4 of 4, lvs 4 of 4, pex 4 of 4, spec 3 of 3, faults 1 of 1). ``signoff/cmfb.toml``: SIGNOFF PASS (lock 2 of 2, drc 3 of 3, lvs 3 of 3, pex 3 of 3, spec 1 of 1, faults 1 of 1). ``signoff/duitune.toml``: SIGNOFF OPEN (lock 2 of 2, spec 24 of 25, faults 3 of 4). ``signoff/gm_array.toml``: SIGNOFF PASS (lock 2 of 2, drc 1 of 1, lvs 1 of 1, pex 1 of 1, spec 3 of 3, faults 2 of 2). ``signoff/slicer.toml``: SIGNOFF PASS (lock 2 of 2, drc 1 of 1, lvs 1 of 1, pex 1 of 1, spec 1 of 1, faults 1 of 1).

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 30 14 12

   * - Configuration
     - Row
     - Limit
     - Figure
     - Source
     - Status
   * - bias
     - bias_startup (``bias``)
     - ≤ 1 us
     - 0.6643 us at slow_cold; 6 values from 0.5002 to 0.6643
     - extracted
     - met
   * - bias
     - wake_10m_tt_low_cold (``wake_10m``)
     - ≤ 2 us
     - 1.8937 us at tt code=82 q=10 temp=0 vdd=1.14; 2 values from 1.0867 to 1.8937
     - extracted
     - met
   * - bias
     - wake_10m_slow_cold (``wake_10m``)
     - ≤ 2 us
     - 1.9408 us at slow_cold code=104 q=10; 2 values from 0.8243 to 1.9408
     - extracted
     - met
   * - cmfb
     - cmfb_stability (``cmfb``)
     - ≥ 45 deg
     - 58.89 deg at fast_hot; 12 values from 58.89 to 122.38
     - extracted (cmfb, gm_array, slicer), schematic (bias)
     - met
   * - duitune
     - lock_tt (``loop``)
     - -12 to 12 %
     - -0.174 % at tt
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - search_f0 (``loop``)
     - -12 to 12 %
     - -1.275 % at fast_hot; 3 values from -1.275 to 0.696
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - tune_low_tt (``tuning``)
     - ≤ 2 MHz
     - 0.48663 MHz at tt
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - tune_high_tt (``tuning``)
     - ≥ 10 MHz
     - 15.14441 MHz at tt
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - tuning_linearity (``tuning``)
     - ≤ 3 %
     - 0.2347 % at fast_hot; 3 values from 0.1485 to 0.2347
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - slicer_offset (``slicer``)
     - ≤ 10 mV
     - 2.209828 mV at tt, sigma of 30 samples
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - wakeup (``loop``)
     - ≤ 2 us
     - 0.7556 us at slow_cold; 3 values from 0.6566 to 0.7556
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - thd (``thd``)
     - ≤ -35 dB
     - -67.4 dB at fast_hot; 3 values from -74.24 to -67.4
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - noise (``noise``)
     - ≤ 400 uV
     - 143.417 uV at tt
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - power (``power``)
     - ≤ 150 uW
     - 85.988 uW at tt; 6 values from 54.431 to 85.988
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - pd_current (``power``)
     - ≤ 1 uA
     - 0.4454 uA at tt
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - model_f0 (``model``)
     - ≤ 2 %
     - 0.07 % at slow_cold; 3 values from 0.06 to 0.07
     - model
     - met
   * - duitune
     - cmfb_stability (``cmfb``)
     - ≥ 45 deg
     - 58.89 deg at fast_hot; 12 values from 58.89 to 122.38
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - bias_startup (``bias``)
     - ≤ 1 us
     - 0.5039 us at slow_cold; 6 values from 0.2856 to 0.5039
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - logic_bench (``logic``)
     - ≤ 0
     - 0 at tt
     - RTL
     - met
   * - duitune
     - flow_setup (``flow``)
     - ≥ 0 ns
     - 25.081 ns at tt
     - routed logic
     - met
   * - duitune
     - flow_hold (``flow``)
     - ≥ 0 ns
     - 0.1187 ns at tt
     - routed logic
     - met
   * - duitune
     - flow_violations (``flow``)
     - ≤ 0
     - 0 at tt
     - routed logic
     - met
   * - duitune
     - first_decision_2mhz (``tone2m``)
     - ≥ 7.5 mV
     - 5.63196 mV at fast_hot; 3 values from 5.632 to 8.2178, 2 outside
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - missed
   * - duitune
     - range_top (``tuning``)
     - ≥ 11 MHz
     - 12.21557 MHz at slow_cold; 3 values from 12.216 to 19.043
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - search_directed (``rtl``)
     - ≤ 0
     - 0 at tt
     - RTL
     - met
   * - duitune
     - trim_residual (``trim``)
     - ≤ 1.5 mV
     - 1.208494 mV at tt, 3sigma of 30 samples; 2 values from -0.50991 to 1.2085
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - trim_range (``trim_range``)
     - ≥ 10 mV
     - 11.0362 mV at slow_cold; 3 values from 11.036 to 14.645
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - lock_range (``model``)
     - ≤ 12 %
     - 6.757 % at fast_hot; 3 values from 5.612 to 6.757
     - model
     - met
   * - duitune
     - wake_after_pd (``wake``)
     - ≤ 2 us
     - 1.0626 us at fast_hot; 3 values from 0.4617 to 1.0626
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - duitune
     - q10 (stretch) (``model``)
     - 8 to 12
     - 14.091 at slow_cold; 3 values from 8.357 to 14.091, 2 outside
     - model
     - missed
   * - duitune
     - pd_current_hot (stretch) (``power``)
     - ≤ 1 uA
     - 0.9085 uA at tt temp=85
     - extracted (gm_array, cmfb, slicer), schematic (bias)
     - met
   * - gm_array
     - gm_linearity (``array``)
     - ≤ 3 %
     - 0.000879073 % at fast_hot; 3 values from 6.8798e-06 to 0.00087907
     - extracted
     - met
   * - gm_array
     - half_slice (``array``)
     - 1.5 to 2.5 quarter slices
     - 1.7206 quarter slices at fast_hot; 3 values from 1.7206 to 1.8084
     - extracted
     - met
   * - gm_array
     - quarter_slice (``array``)
     - 0.5 to 1.5 quarter slices
     - 0.9567 quarter slices at fast_hot; 3 values from 0.9567 to 1.0258
     - extracted
     - met
   * - slicer
     - slicer_offset (``slicer``)
     - ≤ 10 mV
     - 2.211086 mV at tt, sigma of 30 samples
     - extracted
     - met
