.. the datasheet writer appends this file to doc/detector_sg13g2.rst

Devices
-------

The netlist is rendered from the same topology as on SKY130, with the kit's devices in place of the generic ones. Widths and lengths carry the unit u, and ng counts the fingers.

.. list-table::
   :header-rows: 1

   * - Generic device
     - SG13G2 device
     - Instance fields
   * - NMOS, 3.3 V
     - sg13_hv_nmos
     - w, l, ng
   * - PMOS, 3.3 V
     - sg13_hv_pmos
     - w, l, ng
   * - hold capacitor
     - cap_cmim, 1.5 fF/um^2
     - w, l, m
   * - bias resistor and RZ
     - rhigh, 0.5 um wide, in segments
     - w, l

Every transistor keeps within the bounds of the kit's device generators, 10 um of length and 10 um a finger, so MN2 is at most 10 um long where the SKY130 rules draw it at 20 um. MN3 has its body on its own source. In the layout release it needs an isolated p-well, nBuLay under a closed n-well ring, which the kit's LVS extracts with a body of its own (the isolated p-well probe of the *Design review* document).

Damping resistor
----------------

RZ, in series with the hold capacitor, is set by the same equation as on SKY130 (see the *Detector on sky130* datasheet): 1.5 times node a's recovery at tt, 28.3 ns, over the hold capacitance, so 12.9 kOhm, 3.88 um of rhigh. The equation takes 24 fF of drains and wiring on node a from the SKY130 layout, which the SG13G2 schematic does not have, so RZ is larger than the schematic needs until the layout release measures its own. The sizing keeps MP2 at the trial's two fingers, whose fast edges left no overshoot on the schematic before RZ (a 1 ns step and 1 us edges to 1.0 V read -8.8 mV at tt, where the slow captures read down to -14.8 mV); RZ lengthens acquisition at ss_hot from 0.792 us to 0.972 us. Both figures come from sign-off runs with the fast-edge benches, on the sizing before and after RZ.

Load on out
-----------

Every figure of this datasheet was measured with 2 pF on out and no DC current drawn from it, and no bench reads a larger capacitance. With the hold held at 1.633 V, where a 1.0 V peak leaves it, out falls by 18.9 mV when 1 uA is drawn from it and by 121.4 mV for 10 uA (operating points at tt of the schematic of commit b10c4c8).

Bias resistor
-------------

The bias resistor is rhigh, whose r3_cmc card gives tc1 = -2.3e-3/K and tc2 = 2.1e-6/K^2, and ngspice applies them (``tests/test_resistors.py`` holds each kit resistor to its card at 27 C and 125 C). The fits of ``minhold characterise --kit ihp-sg13g2`` read 3.77, 3.24 and 2.57 kOhm a micrometre at -40 C, 27 C and 125 C at tt, so the bias current rises with temperature where the SKY130 high poly lets it fall a little. For the equations' sizing (``make size KIT=ihp-sg13g2`` on commit b389507) the equations put the held error's coefficient at +2.77 mV/K at tt and 3.3 V, of which +0.82 mV/K comes from the bias current, +1.62 mV/K from MN2's overdrive and +1.18 mV/K from the follower's threshold. The corner study's currents of chosen temperature shape were mapped on SKY130 only.
