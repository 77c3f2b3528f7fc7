# minhold

minhold sizes the asymmetric CMOS peak-and-hold detector of *CMOS Voltage Peak Detector* (section 3, figure 9) for yield rather than for the typical corner, and builds the views that sign it off. The detector balances the overdrive of its input pair against the gate-source voltage of its output follower. The two are unlike quantities, so the held error moves with threshold spread, process corner and supply, and a sizing that only zeroes the typical error at 3.3 V loses yield at 3.0 V.

The tool fits the kit's 3.3 V devices from ngspice sweeps, sizes the detector from equations (1) to (17) of the report with those fits, writes one netlist topology for a chosen kit, and feeds the same sizing to a Magic layout generator. The sign-off of every block is made by `signoff`, a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. Rows that are not met yet stand in `signoff/pending` with their figures.

## Use

Set up, size, build and sign off the SKY130 detector:

    python3 -m pip install -e ".[test]" && make size && make signoff

Run the tests:

    make test

`make size` runs `minhold characterise --kit sky130`, which rewrites `designs/fits/sky130.toml`, and then `minhold size detector --kit sky130` twice, which rewrites `designs/detector/sky130.toml`. The equations leave out the lag of node a after each peak, so each sizing run measures it with one capture run at tt and 3.3 V and aims the equations below it by that much: first on the schematic, then with `--calibrate` on the netlist that `signoff extract` gives for the first sizing's layout. `make` alone renders the netlist and the layout from the committed sizing into `build/`.

| Command | Result |
|---|---|
| `minhold characterise --kit sky130` | VT, KP, lambda, swing and body effect of the NMOS and PMOS at the lengths of the design rules, and the bias resistor, at four corners |
| `minhold size detector --kit sky130` | the sizing file, with the figures that the equations predict |
| `minhold netlist detector --kit sky130` | `build/netlist/sky130/detector.spice` and the Tcl dictionary of sizes for the layout |

## Requirements

Python 3.11 or later with NumPy, ngspice, Magic, Netgen and KLayout on the path, the SKY130 kit under `$PDK_ROOT`, and `signoff`.

## Layout of the repository

| Path | Contents |
|---|---|
| `minhold/` | the tool |
| `designs/detector/detector.spice` | the topology, with generic devices |
| `designs/detector/sky130.toml` | the sizing, written by the tool |
| `designs/fits/sky130.toml` | the device fits, written by the tool |
| `benches/detector/` | the capture, acquire, droop and supply benches |
| `layout/sky130/detector.tcl` | the Magic layout generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table and the CI time |
