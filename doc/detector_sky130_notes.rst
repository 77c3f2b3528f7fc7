.. the datasheet writer appends this file to doc/detector_sky130.rst

Droop when hot
--------------

At 125 C the hold node is charged by MP2, the charge transistor, through its own subthreshold current. The pull-up of node a holds MP2's gate within 10 uV of vdd, so this is the off-state current of MP2 at the voltage across it, and it rises steeply with temperature. The droop row holds at 27 C, where the same current is a few femtoamperes.

.. list-table::
   :header-rows: 1

   * - Case, 1.0 V peak
     - Droop
     - MP2 channel
     - MP2 drain junction
     - Hold capacitance times the slope
   * - ff, 125 C, 3.0 V, passives low
     - 22.6 mV/ms
     - 44.4 pA
     - 0.41 pA
     - 44.7 pA
   * - ss, 125 C, 3.0 V, passives low
     - 2.88 mV/ms
     - 5.31 pA
     - 0.41 pA
     - 5.71 pA
   * - tt, 125 C, 3.0 V
     - 7.36 mV/ms
     - 16.0 pA
     - 0.41 pA
     - 16.4 pA
   * - tt, 27 C, 3.3 V
     - 0.008 mV/ms
     - 12.0 fA
     - 5.8 fA
     - 17.7 fA

A lone MP2 with its gate tied to its source and its drain at the held voltage carries the same 44.4, 5.3 and 16.0 pA. MN2 and MN3 draw no static gate current in the models, and the MIM capacitor does not leak. A 1.6 V peak droops about 30 % less than a 1.0 V one, because MP2 then has 0.24 V across it in place of 0.83 V. At 27 C and ss, 3.0 V, the current that gmin adds (5.0 fA) exceeds MP2's channel current (2.4 fA). The figures come from probe decks on the netlist extracted from the layout of the committed sizing (unchanged since commit f0c49e9), run by the project's runner with a 0 V source in series with every terminal on hold and MP2's currents averaged from 1 ms to 5 ms after the second pulse. The schematic names the same device, within 14 % at 125 C.
