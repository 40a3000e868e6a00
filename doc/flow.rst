Physical flow
=============

The search logic (``rtl/duitune_ctrl.sv`` and ``rtl/duitune_therm.sv``, top duitune_ctrl) is taken
to a routed layout by the stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform with the
sg13g2_stdcell library. ``flow/flow.sh`` runs it with ``flow/config.mk`` and
``flow/duitune_ctrl.sdc`` in ``build/flow``, then times the final layout at each corner and checks
its DRC and antennas. Yosys reads the SystemVerilog through the flow's slang front end. The die is
140 µm square with a 100 µm core, the smallest that the platform's power ring accepts. The run is
fixed by its seed and takes about 3 minutes on 2 cores.

Timing
------

The logic runs on REF, which is at most 10 MHz, so ``clk`` is constrained to a period of 100 ns.
The flow repairs and reports the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners of the
library, with a hold margin of 0.1 ns. Every cell and wire delay is derated by 5 % (0.95 early,
1.05 late) in the SDC, which the flow carries through every step. The registers on the falling
edge are timed against the inverted clock, and the kit clock gate sg13g2_lgcp_1 (``clock_gate``)
stays in the netlist, where its gating check is timed. The script fails if the gate has been
replaced.

.. list-table:: Port budgets
   :header-rows: 1

   * - Ports
     - Budget
     - Reason
   * - dec
     - 25 ns after either edge of REF, 3 ns at the earliest
     - the slicer evaluates on both edges and is sampled on the opposite one
   * - rst_n, start, en, q_code
     - 20 ns after REF's rising edge, 2 ns at the earliest
     - start and rst_n reach the search registers directly
   * - sfall
     - 20 ns before REF's falling edge
     - the slicer clock selects sfall while REF is low
   * - other outputs, sen among them
     - 20 ns before REF's rising edge, 10 fF load
     - read by the filter, the slicer clock and the system on REF's rising edge

Results
-------

``make flow`` (or ``signoff sim signoff/duitune.toml flow``, bench ``flow``) prints the worst
setup and hold slack over both corners and the count of DRC and antenna violations of the final
layout. ``signoff sim signoff/duitune.toml flow`` gave the following, the same in two runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
   * - slow
     - 25.13 ns
     - 0.273 ns
   * - fast
     - 25.07 ns
     - 0.116 ns

The layout has no DRC or antenna violation. The worst setup paths run from dec to the
registers on the opposite edge, so the fast corner, with its shorter clock tree, is the worst.

.. list-table:: Routed cells
   :header-rows: 1

   * - Cells
     - Count
     - Area (µm²)
   * - flip-flops
     - 42
     - 2058
   * - clock gate
     - 1
     - 27
   * - clock buffers and inverters
     - 22
     - 287
   * - timing repair buffers
     - 99
     - 719
   * - other logic
     - 355
     - 3462
   * - total without fill
     - 519
     - 6552
