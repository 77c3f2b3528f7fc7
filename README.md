# minhold

minhold sizes the asymmetric CMOS peak-and-hold detector of *CMOS Voltage Peak Detector* (section 3, figure 9) for yield rather than for the typical corner, and builds the views that sign it off. The detector balances the overdrive of its input pair against the gate-source voltage of its output follower. The two are unlike quantities, so the held error moves with threshold spread, process corner and supply, and a sizing that only zeroes the typical error at 3.3 V loses yield at 3.0 V.

The tool fits the kit's 3.3 V devices from ngspice sweeps, sizes the detector from equations (1) to (17) of the report with those fits, writes one netlist topology for SKY130 or SG13G2, and feeds the SKY130 sizing to a Magic layout generator. The sign-off of every block is made by `signoff`, a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. Rows that are not met yet stand in `signoff/pending` with their figures.

## Use

Install the tool and sign off the committed SKY130 detector. The install is best made in a virtual environment, so that the packages that it fetches leave the system's Python alone:

    python3 -m venv .venv
    . .venv/bin/activate
    python3 -m pip install -e ".[test]" && make signoff

This renders the netlist and the layout of the committed sizing, `designs/detector/sky130.toml`, into `build/` and runs the sign-off on them. It changes no committed file. Run the tests with `make test`.

`make size` sizes the detector again from the equations. It runs `minhold characterise --kit sky130`, which rewrites `designs/fits/sky130.toml`, and `minhold size detector --kit sky130`, which rewrites `designs/detector/sky130.toml`. It runs both twice, because the second characterisation fits every transistor again at the length and finger width that the first sizing gave it. The SKY130 models are binned in width, so a device fitted at another width can be several millivolts off. Then it sizes once more with `--calibrate` on the netlist that `signoff extract` gives for that sizing's layout. The committed sizing is the optimiser's accepted point, which the datasheet describes, and `make size` refuses to replace it unless it is run as `make size REPLACE=1` (`minhold size` takes `--replace-optimised`). The refusal comes after the first characterisation, which fits the committed sizing's transistors again and leaves the fits file as committed. `make optimise` then refines the equations' sizing again. `make` alone renders both kits' netlists and the SKY130 layout from the committed sizings into `build/`.

`make signoff` runs `signoff run signoff/detector_sky130.toml`, which prints its verdict as its last line and leaves its results in `build/signoff/detector_sky130/`. Every run empties that folder first.

A passing run prints a line for each check and ends with `SIGNOFF PASS`. Three of its lines are expected and need no action.

- The spec check prints `note: stretch row corner_error, missed` with the error at ss_hot or ff_cold. The specification sets the corner row as a stretch row, which is printed on every run and gates nothing. The resistor bias leaves the SKY130 detector far outside it, and the detector biased from the bandgap reference is the later block that aims to meet it (`signoff/pending` gives the figures).
- The lock check (`lock`) compares the limits files in `signoff/` with the locked specification in `../shared/lock` and fails where one differs. Where the project is cloned without that folder beside it, the check reads N/A and compares nothing.
- The faults check (`faults`) builds a copy of the design with each planted bug of the configuration's `[[fault]]` entries (the patches in `tests/faults/`) and passes only where each copy fails the row that its entry names, so `PASS faults 2 of 2` says that the held-error and acquisition benches catch a doubled tail current and a halved hold capacitor.

| Path | Contents |
|---|---|
| `build/signoff/detector_sky130/report.json` | the verdict, and the figures and items of every check |
| `build/signoff/detector_sky130/spec/table.md` | every specification row with its limit, worst value, corner and status |
| `build/signoff/detector_sky130/spec/values.csv` | the value of every row, which the datasheet reads |
| `build/signoff/detector_sky130/CHECK/` | each tool's script, command line and log, such as `drc/magic_drc.log` |
| `build/gds/detector.gds` | the layout |

The detector_sky130 sign-off of commit 1863e14, whose capture bench simulates three detectors with fast edges, was on course for about 60 min on two cores, most of it in the spec check, and that clean-clone run of `.ci/run` did not finish while its row in `doc/ci_time.rst` was written, so the 55 min budget is missed. In the last whole clean-clone run in `doc/ci_time.rst`, of commit 2809f27, the detector_sky130 sign-off's spec check took 800 s and its two planted faults 23 s, the detector_sg13g2 sign-off's spec check 426 s, the bandgap_sky130 sign-off's spec check 58 s and its two faults 5 s, and the whole of `.ci/run` 30 min 21 s. On a machine busy with other work it takes longer: the README's command in a fresh virtual environment signed off commit f4c80f9 in 23 min 21 s on two cores. On commit b4fe948 the detector_sky130 sign-off took 7 min 16 s with `-j 4`, with a Monte Carlo run on four more cores. `make size` took 4 min 42 s on two cores (`taskset -c 4,5`, commit f0c49e9). Both are best started in the background.

A sign-off in progress can be followed from a second shell. `signoff run` prints a line as each check ends, and the spec check, which takes most of the time, writes the deck and log of each finished simulation to `build/signoff/detector_sky130/spec/BENCH/CORNER/` (`run.sp`, `run.log`), so `find build/signoff/detector_sky130/spec -name run.log | wc -l` counts the simulations done, 118 in all (the sign-off run of commit 0de9b2e), 100 of them the 3.0 V Monte Carlo samples. The minhold commands print a line as each ngspice deck, Monte Carlo batch or study trial finishes, so their progress shows on the terminal or with `tail -f` on a log that they are piped to.

`JOBS` sets how many ngspice runs and signoff cores `make size` and `make signoff` take at a time, as in `make signoff JOBS=2`. The minhold commands that run ngspice take the same count as `--jobs N`. An empty `JOBS` passes no count, so minhold starts one ngspice run a core (4 for `minhold slope`) and signoff takes its own default.

`make levers` runs the corner study of `doc/corner_study.rst`. It measures the slope of the shared bias current with `minhold slope` on the schematic and on the extracted layout, then `minhold levers detector --kit sky130`, which sets each bias current of the core alone on the lever bench `benches/detector/levers.sp`, maps which currents of chosen temperature shape meet the corner row together with acquisition, the supply current and the 3.0 V yield, and checks three points of the map on the bench. It writes `doc/corner_study_levers.csv`, `doc/corner_study_points.csv`, `doc/corner_study_checks.csv` and `doc/corner_study_map.png`. It took 10 min with `JOBS=6` on commit eb254fe, while a clean-clone CI run shared the cores, about half of it in the search of the map, which runs on one core.

`make crossings` runs the capture, acquire, supply and droop benches once on the extracted layout at the six crossings of process, temperature, supply and passives in `signoff/detector_sky130_crossings.toml`, which CI does not run, and gathers their values into `doc/detector_sky130_crossings.csv` with `minhold crossings detector --kit sky130`. It took 2 min on four cores (commit d3144e8).

The datasheet, `doc/detector_sky130.rst`, is written by `python3 -m minhold datasheet detector --kit sky130` from `build/signoff/detector_sky130/`, the crossings file and `doc/detector_sky130_notes.rst`. It must follow a whole `make signoff` on a committed tree, because the datasheet names the commit that it was measured on.

The layout can be viewed with `klayout build/gds/detector.gds`, or in Magic with the kit's rc file, where `gds read build/gds/detector.gds` and `load detector` open it:

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

The equations take every transistor from its measured gate voltage at 19 drain currents a square, with its body effect and the share of its current left at lower drain voltages, so that the pair, the follower and the mirrors are right in moderate inversion and MN4 is right near the edge of saturation. Each sizing run measures two offsets and aims the equations below their sum. `model_offset_mv` is how far a DC balance of the schematic reads above the equations at tt and 3.3 V, with hold swept until MN1 carries the pull-up current, and is the error of the device model (-0.4 mV for the equations' sizing). `lag_offset_mv` is how far one capture run at tt and 3.3 V then reads above that balance, and is the lag of node a after each peak together with the wiring of the extracted netlist (-7.3 mV, so the capture reads below the balance). Both come from `minhold size detector --kit sky130 --calibrate build/extracted/detector.spice` on the equations' sizing of commit 96cae27, and the optimiser keeps them, because its study aims MN2 of every trial with them.

`make optimise` runs `minhold optimise detector --kit sky130 --trials 100 --samples 32 --seed 1`, an Optuna study of the 3.0 V margin in sigmas and the error at ss_hot and ff_cold over the free sizes around the equations' point. It confirms the feasible trials in the order of the *Optimiser* document (the corner row met with 5 mV to spare, then a margin of 5 sigma or more, then the rest), replaces the sizing file by the first whose 300 fresh samples at tt and 3.0 V give at least 293 passes, and leaves it unchanged, with exit status 1, where none does. `make reference` runs the same study beside a typical-only and a yield-only study and the equations-only point, scores all four on the same 300 seeds, at the corners and at the crossings, writes `doc/optimiser_KIT_reference.rst` with its table and figures and `doc/optimiser_KIT_trials.csv` with every trial of the three studies, and then accepts as `make optimise` does. `minhold trials detector --kit sky130 --samples 32 --seed 1` writes the trials file again from the stored studies. Both then fit the accepted sizing's transistors at their own widths with `minhold characterise` and write its point again from those fits with `minhold size detector --kit sky130 --refresh`. `TRIALS`, `SAMPLES` and `SEED` set the counts. The studies are kept in `build/optimise/detector_sky130.db`, so a stopped run goes on where it stopped, and `--storage URL` names any other Optuna storage, which several machines can share. `doc/optimiser.rst` describes the study and the reference run.

| Command | Result |
|---|---|
| `minhold characterise --kit sky130` | VT, KP, lambda, swing, body effect and gate-voltage tables of the NMOS and PMOS at the lengths of the design rules and at every sized transistor's own length and width, the bias resistor, and VEB of the diode-connected PNP from 10 nA to 10 uA with its saturation current at 1 uA, at six corners |
| `minhold size detector --kit sky130` | the sizing file, with the figures that the equations predict, and the held error's temperature coefficient split into its terms; an optimised sizing is replaced only with `--replace-optimised` |
| `minhold size detector --kit sky130 --refresh` | the point of the committed optimised sizing written again from the current fits, with RZ set again by the damping equation and the other sizes and the record unchanged |
| `minhold size detector --kit sky130 --refresh --fingers MP2=8` | the same with MP2 drawn with 8 fingers of its own width, the trial's count kept beside it in the sizing file's repair table |
| `minhold slope detector --kit sky130 --netlist NETLIST` | the held error against ln of the bias current at tt, ss_hot and ff_cold, with the bias resistor 10 % shorter and longer, beside the equations' slope |
| `minhold netlist detector --kit sky130` | `build/netlist/sky130/detector.spice` and the Tcl dictionary of sizes for the layout |
| `minhold sim detector capture --kit sky130 --samples 100` | a Monte Carlo batch of the capture bench at a sign-off corner or crossing (`--corner`, `--vdd`), with its count, Wilson interval and normal-fit yield |
| `minhold optimise detector --kit sky130 --trials N --samples N --seed N` | the two-objective study and its acceptance; `--resume` goes on with a stopped study, which must exist |
| `minhold reference detector --kit sky130 --trials N --samples N --seed N` | the four methods scored side by side, and the acceptance |
| `minhold trials detector --kit sky130 --samples N --seed N` | `doc/optimiser_KIT_trials.csv` from the three stored studies of a reference run |
| `minhold levers detector --kit sky130` | the corner study's slopes, map, best points and checks in `doc/corner_study_*` |
| `minhold crossings detector --kit sky130` | `doc/detector_sky130_crossings.csv` from the runs of `make crossings` |
| `minhold datasheet detector --kit sky130` | `doc/detector_sky130.rst` from the last whole sign-off run, the crossings file and the notes |

## SG13G2

The second block is a current-mode bandgap reference (the *Bandgap reference* document, `doc/bandgap.rst`), drawn in `designs/bandgap/bandgap.spice` and sized on SKY130 by `minhold size bandgap --kit sky130` from the PNP, resistor and transistor fits, which writes `designs/bandgap/sky130.toml` with the figures that its equations predict; `make size` runs it too. `make netlist` renders it with the detector, and `signoff run signoff/bandgap_sky130.toml` holds its rows on the schematic until its layout release, with the rows that need the layout on `signoff/pending`. That run took 21 s for its spec check with `-j 6` on commit bc145ac's sizing. `minhold sim bandgap dc --kit sky130 --samples 40 --vdd 3.0` gives vref's sigma over mean from the project's own runner, and `python3 -m minhold datasheet bandgap --kit sky130` writes `doc/bandgap_sky130.rst` from the last whole sign-off run and `doc/bandgap_sky130_notes.rst`.

The same topology is rendered for SG13G2 from `designs/detector/sg13g2.toml`, with sg13_hv_nmos and sg13_hv_pmos, cap_cmim and rhigh, and sized by the same commands with `--kit ihp-sg13g2` (`KIT=ihp-sg13g2` for make). Its layout is a later release, so `make size KIT=ihp-sg13g2` aims the last sizing on the schematic of the committed sizing rather than on an extracted netlist, and `signoff run signoff/detector_sg13g2.toml` holds every row on the schematic through its ROW/schematic item, with the rows that need the layout on `signoff/pending`. The file names carry the kit's stem, so its fits are `designs/fits/sg13g2.toml`, its netlist `build/netlist/sg13g2/detector.spice`, its studies `build/optimise/detector_sg13g2.db` and its reference run `doc/optimiser_sg13g2_reference.rst`. The models are loaded as signoff loads them, from the kit's corner libraries with its PSP and r3_cmc OSDI modules, and the passive corners low and high are the kit's bcs and wcs. `make reference KIT=ihp-sg13g2` took 99 min on seven cores (commit b389507), while the test suite shared the cores for part of it. The SG13G2 sign-off took 3 min 43 s with `-j 4` on commit ed3f08b, while `make crossings KIT=ihp-sg13g2` ran the crossings on the schematic on three other cores in 52 s. `python3 -m minhold datasheet detector --kit ihp-sg13g2` writes `doc/detector_sg13g2.rst` from that sign-off run, `doc/detector_sg13g2_crossings.csv` and `doc/detector_sg13g2_notes.rst`.

## Requirements

Python 3.11 or later with NumPy, SciPy, Optuna and Matplotlib (which the install command fetches), ngspice with OSDI support, Magic, Netgen and KLayout on the path, the two kits under `$PDK_ROOT`, and `signoff`. `.ci/run` installs `make`, `patch` and `rsync` from Debian's packages where they are missing.

| Folder | Used for |
|---|---|
| `$PDK_ROOT/sky130A` | the SKY130 models (`libs.tech/combined`), the Magic rc file and device generators (`libs.tech/magic`) and the Netgen set-up for LVS |
| `$PDK_ROOT/ihp-sg13g2` | the SG13G2 corner libraries and mismatch models (`libs.tech/ngspice/models`) and the compiled PSP and r3_cmc modules (`libs.tech/ngspice/osdi`) |

`make` takes the kit as `KIT=sky130` (the default) or `KIT=ihp-sg13g2`, and stops with the list of known kits for any other name.

## Layout of the repository

| Path | Contents |
|---|---|
| `minhold/` | the tool |
| `designs/detector/detector.spice` | the topology, a core with three gate nets and the resistor bias that drives them, with generic devices |
| `designs/detector/sky130.toml`, `designs/detector/sg13g2.toml` | the sizings, written by the tool |
| `designs/fits/sky130.toml`, `designs/fits/sg13g2.toml` | the device fits, written by the tool |
| `benches/detector/` | the capture, acquire, droop and supply benches, the short capture bench of the optimiser's study, and the lever bench of the corner study |
| `layout/sky130/detector.tcl` | the Magic layout generator |
| `signoff/` | the sign-off configurations of both kits, the crossings configuration, the locked limits and the pending list |
| `tests/` | pytest, with the inputs that the tests read in `tests/cases/` and the planted bugs in `tests/faults/` |
| `doc/` | the datasheet with its crossings file and notes, the optimiser's method and reference run, the corner study, the design review table and the CI time |
