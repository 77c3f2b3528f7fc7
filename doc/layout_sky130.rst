SKY130 layout
=============

``layout/sky130/detector.tcl`` draws the detector in Magic from the sizes that ``minhold netlist`` writes to ``build/netlist/sky130/detector_sizes.tcl``. Every device comes from the kit's generators (``magic::gencell sky130::...``). A transistor is drawn as nf fingers of w/nf, and Magic's extraction gives one device a finger, which the sign-off merges back to the width of the schematic. The bias resistor R (vdd to bias) and the damping resistor RZ (charge to hold) are high poly (``sky130_fd_pr__res_high_po_0p35``) with the body on vss. Each is drawn in a guard ring of its own as straight segments of l/segments in series, joined on first metal, with both ends at the top next to the channel. An odd count leaves the last end at the bottom, and it is then taken out beside the ring. The capacitor is drawn as m separate MIM units with the top plate on hold. The netlist writer renders each resistor as the same segments in series, so that the schematic carries the heads of every segment as the layout does. The sizing keeps each segment at most 20 um long, about the height of the NMOS mirror's rows.

The pair (MN1, MN2), the PMOS mirrors (MP3, MP4, MP1, MP2, in one n-well) and the NMOS mirror (MN6, MN5, MN4, with MN5 in the middle) are each placed side by side inside shared guard rings. No dummies are drawn, because every device of a group sits in the same ring. MN3 sits in its own deep n-well with an n-well ring on vdd and a p-tap ring on out. Placement follows the generated cells' sizes: large devices are folded into rows of fingers, the blocks are packed into shelves with a routing channel above each, and one vertical wire a shared net joins the channels. vdd, vss, in and out are labelled as ports on third metal in the top cell, and hold is labelled there too.

Node a, tail and charge are kept short. The capacitance of node a slows its recovery after each peak, which makes the hold overshoot on a large step and then miss a following peak that is only slightly higher. Charge is MP2's drain and MN2's gate, and its capacitance slows the loop. The pair is always placed beside the PMOS mirror, with MP2 next to MN1, and RZ beside the pair on its other side, so that node a and charge each stay in one channel and need no vertical wire. Transistors on these three nets are folded into as few rows as fit, and their tracks run lowest in the channel at minimum width, in the order a, tail, charge, so that their stubs cross no other track. Tail lies between a and charge because their coupling adds to the gate-drain capacitance of MP2. Devices sit at the top of their shelf, next to the channel. Extraction gives node a 13.3 fF and charge 18.7 fF of wiring, where the first layout gave node a about 49 fF on the sizing of that time.

``make layout`` writes ``build/gds/detector.gds``. The script removes the old GDS first and exits non-zero when it fails.

Body of MN3
-----------

Before the full layout was drawn, a small cell checked that the extraction gives a transistor in deep n-well a body net of its own. The cell held a follower ``XM1 vdd g out out`` (w = 4 um in two fingers, l = 1 um) in a deep n-well with its n-well ring on vdd and its p-tap ring on out, and a second transistor ``XM2 out g vss vss`` on the substrate. ``signoff extract`` on it gave the two fingers of XM1 as ``X1 out g vdd out`` and ``X2 vdd g out out``, with the body on out, and XM2 as ``X0 out g vss vss``. ``signoff run --only drc,lvs`` passed on the cell. The cell itself was a scratch project and is not kept.

Results
-------

On commits 4246877 and 8d95b59 the sign-off run passed DRC in the KLayout deck and in Magic's full rules, and LVS matched 13 devices and 4 ports. The bounding box is 7706 um^2, against a limit of 20000 um^2. Most of it is the NMOS mirror, three devices of 74.8 um by 8 um, and the 1000 um^2 of MIM. With the planted fault, which doubles the width of MN4, a scratch build of the layout grew to 9595 um^2 and still passed DRC and LVS, so that the fault reaches the simulation, where the held-error row catches it. The optimiser's sizing, with MN4 and MN6 of 11 and 12 fingers against MN5's 10 and a 12 % larger hold capacitor, draws 10401 um^2 and passed DRC and LVS in the sign-off runs of commits c7e795d and 173a45a. The kit's device generator gave its 11-finger MN4 folded in one row and in eleven rows one cell name, so that the second was drawn over the first, until the script renamed every cell as it made it.

The bias resistor moved from the xhigh poly to the high poly, whose temperature coefficient ngspice applies, on commit 2e85a76. The equations' sizing of that commit has 587 um of high poly in 30 segments, and ``signoff run --only drc,lvs`` passed on it, with a drawn area of 8388 um^2.

With RZ of 27.69 um in two segments and MP2 of 8 fingers, the layout draws 9629 um^2, and ``signoff run --only drc,lvs`` passed on it in both DRC decks, with 44 devices and 4 ports matched in LVS.
