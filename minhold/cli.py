import argparse
import dataclasses
import sys
from pathlib import Path

from . import (benches, blocks, crossings, datasheet, devices, kits, montecarlo, netlist, optimise, reference, sizing,
               spec)
from .blocks.bandgap import equations as bandgap_equations
from .blocks.detector import balance, cornermap, equations, levers, slope
from .ngspice import RunError

BLOCKS = ("detector", "bandgap")
# the detector's own studies and benches
STUDIED = ("detector",)
JOBS_HELP = "parallel ngspice runs, one a core by default"


def jobs(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be a whole number of 1 or more, not {text!r}")
    return count


def count(text):
    try:
        value = int(text)
    except ValueError:
        value = -1
    if value < 0:
        raise argparse.ArgumentTypeError(f"must be a whole number, not {text!r}")
    return value


def study_options(command, kit_help):
    command.add_argument("block", choices=STUDIED)
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--trials", type=count, required=True, metavar="N", help="trials of each study")
    command.add_argument("--samples", type=count, required=True, metavar="N",
                         help="Monte Carlo samples a trial at tt and 3.0 V")
    command.add_argument("--seed", type=count, required=True, metavar="N", help="the sampler's seed")
    command.add_argument("--storage", metavar="URL",
                         help="Optuna storage URL, an SQLite file under build/optimise by default")
    command.add_argument("--jobs", type=jobs, metavar="N", help=JOBS_HELP)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="minhold", description="sizes and builds the minhold analog blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    kit_help = f"kit to use, one of {', '.join(sorted(kits.KITS))}"

    command = commands.add_parser("netlist", help="render a block's topology with its sizing for a kit")
    command.add_argument("block", choices=BLOCKS)
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--out", default="build/netlist",
                         help="folder that receives KIT/BLOCK.spice and the layout's KIT/BLOCK_sizes.tcl "
                              "(default %(default)s)")

    command = commands.add_parser("characterise", help="fit square-law and subthreshold figures of the kit's devices")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--lengths", type=float, nargs="+", help="lengths in um, for both devices")
    command.add_argument("--jobs", type=jobs, metavar="N", help=JOBS_HELP)

    command = commands.add_parser("size", help="size a block from its design equations and write its sizing file")
    command.add_argument("block", choices=BLOCKS)
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--calibrate", metavar="NETLIST",
                         help="netlist of the committed sizing, such as the extracted one, to measure the lag of node a on")
    command.add_argument("--refresh", action="store_true",
                         help="keep the committed optimised sizes, set the ones that the equations derive from them, "
                              "such as RZ, and rewrite their point from the current fits")
    command.add_argument("--fingers", action="append", metavar="NAME=COUNT",
                         help="with --refresh, draw a transistor with COUNT fingers of its own width, recorded beside "
                              "the trial's count")
    command.add_argument("--replace-optimised", action="store_true",
                         help="replace an optimised sizing by the equations' own, which is refused without it")
    command.add_argument("--jobs", type=jobs, metavar="N", help=JOBS_HELP)

    command = commands.add_parser("datasheet", help="write a block's datasheet from its last whole sign-off run")
    command.add_argument("block", choices=BLOCKS)
    command.add_argument("--kit", required=True, help=kit_help)

    command = commands.add_parser("crossings", help="gather the runs of make crossings into the file that the "
                                                    "datasheet reads")
    command.add_argument("block", choices=STUDIED)
    command.add_argument("--kit", required=True, help=kit_help)

    command = commands.add_parser("slope", help="measure the held error's slope against ln of the bias current")
    command.add_argument("block", choices=STUDIED)
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--netlist", required=True, help="netlist to measure, such as build/extracted/detector.spice")
    command.add_argument("--jobs", type=jobs, default=slope.JOBS, metavar="N",
                         help=f"parallel ngspice runs, {slope.JOBS} by default")

    command = commands.add_parser("levers", help="measure the held error against each bias current alone on the lever "
                                                 "bench, map where the corner row holds and check three points")
    command.add_argument("block", choices=STUDIED)
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--jobs", type=jobs, metavar="N", help=JOBS_HELP)

    command = commands.add_parser("sim", help="a Monte Carlo batch of a capture bench, with its yield and Wilson "
                                              "interval, or of the bandgap's vref, with its sigma over mean")
    command.add_argument("block", choices=BLOCKS)
    command.add_argument("bench", choices=("capture", "capture_short", "dc"))
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--samples", type=jobs, required=True, metavar="N", help="samples, a seed each")
    command.add_argument("--corner", default="tt", help="sign-off corner (default %(default)s)")
    command.add_argument("--vdd", type=float, help="supply in place of the corner's")
    command.add_argument("--first-seed", type=jobs, default=montecarlo.CONFIRM_SEEDS, metavar="N",
                         help="first seed (default %(default)s, the first of the confirmation seeds)")
    command.add_argument("--netlist", help="netlist to run, the schematic in build/netlist by default")
    command.add_argument("--jobs", type=jobs, metavar="N", help=JOBS_HELP)

    command = commands.add_parser("optimise", help="refine a sizing for its 3.0 V yield and its corner error, and "
                                                   "replace it by the front's point that passes 300 fresh samples")
    study_options(command, kit_help)
    command.add_argument("--resume", action="store_true", help="go on with a stopped study, which must exist")

    command = commands.add_parser("reference", help="score the optimiser against equations-only, typical-only and "
                                                    "yield-only sizing on the same seeds, then accept as optimise does")
    study_options(command, kit_help)

    command = commands.add_parser("trials", help="write doc/optimiser_KIT_trials.csv again from the stored studies of a "
                                                 "reference run")
    command.add_argument("block", choices=STUDIED)
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--samples", type=count, required=True, metavar="N", help="the studies' sample count")
    command.add_argument("--seed", type=count, required=True, metavar="N", help="the studies' sampler seed")
    command.add_argument("--storage", metavar="URL",
                         help="Optuna storage URL, an SQLite file under build/optimise by default")

    arguments = parser.parse_args(argv)
    try:
        return globals()["_" + arguments.command](arguments)
    except (kits.KitError, blocks.BlockError, sizing.SizingError, devices.FitError, equations.DesignError,
            datasheet.DatasheetError, slope.SlopeError, crossings.CrossingsError, optimise.OptimiseError,
            montecarlo.MonteCarloError, reference.ReferenceError, spec.SpecError, levers.LeverError,
            cornermap.MapError, netlist.NetlistError, bandgap_equations.DesignError, RunError) as error:
        print(f"minhold: {error}", file=sys.stderr)
        return 2


def _netlist(arguments):
    kits.get(arguments.kit)
    for path in netlist.write(arguments.block, arguments.kit, arguments.out):
        print(f"wrote {path}")
    return 0


def _characterise(arguments):
    kits.get(arguments.kit)
    command = f"minhold characterise --kit {arguments.kit}"
    sizes = devices.sizes(arguments.kit)
    if arguments.lengths:
        command += " --lengths " + " ".join(f"{length:g}" for length in arguments.lengths)
        sizes = [(device, length) for device in devices.POLARITY for length in arguments.lengths]
    shapes = [(device, length, devices.WIDTH) for device, length in sizes]

    # every transistor of a committed sizing is fitted again at its own length and finger width
    for block in BLOCKS:
        path = sizing.path_of(block, arguments.kit)
        if path.exists():
            data = sizing.load(path, block)
            for name, generic in sizing.instances(block).items():
                one = data["devices"][name]
                if generic in devices.POLARITY:
                    shapes.append((generic, float(one["l"]), round(one["w"] / one["nf"], 4)))
    shapes = sorted(set(shapes))

    requests = [(device, length, width, corner) for corner in devices.CORNERS for device, length, width in shapes]
    fits = devices.characterise(requests, arguments.kit, workers=arguments.jobs, progress=_flushed)
    print(f"{'device':6} {'l um':>5} {'w um':>6} {'corner':7} {'vt V':>6} {'kp uA/V2':>8} {'lambda':>7} {'swing':>6} "
          f"{'n':>5} {'gamma':>6}")
    for one in fits:
        print(f"{one.device:6} {one.length:5g} {one.width:6g} {one.corner:7} {one.vt:6.3f} {one.kp:8.1f} "
              f"{one.lambda_:7.4f} {one.swing:6.1f} {one.n:5.2f} {one.gamma:6.3f}")
    resistors = devices.resistor_fits(arguments.kit, workers=arguments.jobs, progress=_flushed)
    for name, (per_um, fixed) in resistors.items():
        print(f"hires  {name:7} {per_um / 1e3:8.2f} kohm/um {fixed / 1e3:8.2f} kohm")
    junctions = devices.pnp_fits(arguments.kit, workers=arguments.jobs, progress=_flushed)
    print(f"{'pnp':6} {'ie uA':7} " + " ".join(f"{current * 1e6:6.3g}" for current in devices.EMITTER_CURRENTS)
          + f" {'is A':>10}")
    for name, one in junctions.items():
        print(f"{'pnp':6} {name:7} " + " ".join(f"{value:6.4f}" for value in one.veb) + f" {one.saturation:10.4g}")
    path = devices.write_fits(arguments.kit, fits, command, resistors=resistors, junctions=junctions)
    print(f"wrote {path}")
    return 0


def keep_optimised(path, block, kit):
    """Refuses to size over the optimiser's accepted sizing, which the datasheet and the sign-off describe."""
    if not path.exists():
        return
    record = sizing.load(path, block).get("optimiser")
    if record:
        raise sizing.SizingError(
            f"{sizing.shown(path)} holds the optimiser's accepted sizing (trial {record.get('trial')} of "
            f"{record.get('study')}), which the equations' own would replace; give --replace-optimised, or run "
            "make size REPLACE=1, to replace it")


def temperature_split(terms, coefficient, bias_coefficient):
    """The held error's temperature coefficient and its terms, as minhold size prints them."""
    lines = [f"error at tt, 3.3 V from -40 C to 125 C: {coefficient:+.3f} mV/K at {equations.PEAKS[1]:g} V, "
             f"the bias current moving {bias_coefficient:+.3f} %/K"]
    return lines + [f"  {name:24} {value:+.3f} mV/K" for name, value in terms.items()]


def fingers_of(settings):
    """{transistor: finger count} of --fingers NAME=COUNT settings; a garbled one raises SizingError."""
    found = {}
    for setting in settings or ():
        name, _, count = setting.partition("=")
        if not name or not count.isdigit() or int(count) < 1:
            raise sizing.SizingError(f"--fingers {setting!r}: give a transistor and a finger count, such as MP2=8")
        found[name] = int(count)
    return found


def _size(arguments):
    if arguments.block == "bandgap":
        return _size_bandgap(arguments)
    kit = kits.get(arguments.kit)
    fits = devices.load_fits(kit.name)
    resistors = devices.load_resistors(kit.name)
    if arguments.refresh:
        if arguments.calibrate:
            raise sizing.SizingError("--refresh keeps the sizes, so --calibrate has nothing to aim")
        fingers = fingers_of(arguments.fingers)
        command = f"minhold size {arguments.block} --kit {kit.name} --refresh" + "".join(
            f" --fingers {name}={count}" for name, count in fingers.items())
        print(f"wrote {optimise.refresh(blocks.get(arguments.block), kit, fits, resistors, command, fingers)}")
        return 0
    if arguments.fingers:
        raise sizing.SizingError("--fingers changes an optimised sizing, so it goes with --refresh")
    coefficients = {generic: kit.mismatch_coefficient(generic) for generic in ("nmos", "pmos", "hires")}
    command = f"minhold size {arguments.block} --kit {kit.name}"
    path = sizing.path_of(arguments.block, kit.name)
    if not arguments.replace_optimised:
        keep_optimised(path, arguments.block, kit.name)

    # the readings lie above the equations by their model error, which a DC balance of the schematic measures,
    # and by the lag of node a after each peak, which one capture run measures on top of it
    if arguments.calibrate:
        command += f" --calibrate {arguments.calibrate}"
        measured_sizes = sizing.load(path, arguments.block)["devices"]
        where = arguments.calibrate
    else:
        measured_sizes = equations.design(fits, resistors, coefficients).sizes
        where = "the schematic of the uncorrected sizing"
    schematic = netlist.render(arguments.block, {"kit": kit.name, "devices": measured_sizes})
    circuit = benches.read_netlist(arguments.calibrate) if arguments.calibrate else schematic
    static = balance.static_balance(schematic, kit.name, equations.PEAKS, workers=arguments.jobs, progress=_flushed)
    static_centre = equations.middle(one["error_mv"] for one in static.values())
    measured, _ = balance.capture_centre(circuit, kit.name, workers=arguments.jobs, progress=_flushed)
    model_offset = static_centre - equations.equation_centre(measured_sizes, fits, resistors)
    lag_offset = measured - static_centre
    found = equations.design(fits, resistors, coefficients, model_offset + lag_offset)

    # the error over temperature and against the bias current, for the sizing just made
    terms, coefficient, bias_coefficient = equations.temperature_terms(found.sizes, fits, resistors)
    predicted = equations.predicted_errors(found.sizes, fits, resistors)
    slopes = equations.current_slopes(found.sizes, fits, resistors)

    window = found.window
    point = {"centre_mv": found.centre + model_offset + lag_offset, "target_mv": window.centre,
             "window_low_mv": window.lower, "window_high_mv": window.upper, "supply_shift_mv": window.shift,
             "peak_spread_mv": window.spread, "mismatch_sigma_mv": window.sigma, "model_offset_mv": model_offset,
             "lag_offset_mv": lag_offset, **found.checks, "area_um2": equations.area(found.sizes),
             "error_tc_mv_per_k": coefficient, **{f"current_slope_{corner}_v": value for corner, value in slopes.items()}}
    data = {"header": [f"written by `{command}` from designs/fits/{kit.stem}.toml; the netlist and the layout read it",
                       "point: what equations (1) to (17) and the sizing checks give for these sizes. model_offset_mv is",
                       "how far a DC balance of the schematic at tt, 3.3 V, hold swept until MN1 carries the pull-up",
                       "current, read above the equations, and lag_offset_mv how far the capture bench then read above",
                       f"that balance on {where}; the aim is lowered by both",
                       "reference: equation (17) as printed, error = 0 at 3.3 V, for the optimiser's reference runs"],
            "block": arguments.block, "kit": kit.name, "command": command,
            "point": {key: round(value, 4) for key, value in point.items()},
            "reference": {"MN2": dict(found.sizes["MN2"], w=found.reference_width)},
            "devices": found.sizes}
    sizing.replace(path, data)
    for key, value in point.items():
        print(f"{key:28} {value:10.3f}")
    print()
    for line in temperature_split(terms, coefficient, bias_coefficient):
        print(line)
    print("error predicted, mV: " + ", ".join(f"{corner} {value:+.1f}" for corner, value in predicted.items()))
    for name, width in equations.unfitted(found.sizes, fits):
        print(f"note: {name} is taken from the fit at {width:g} um, not at its own finger width; characterise and size again")
    print(f"wrote {path}")
    return 0


def _size_bandgap(arguments):
    kit = kits.get(arguments.kit)
    if arguments.calibrate or arguments.refresh or arguments.fingers:
        raise sizing.SizingError("the bandgap is sized from its equations alone, without --calibrate, --refresh or "
                                 "--fingers")
    command = f"minhold size bandgap --kit {kit.name}"
    block = blocks.get("bandgap")
    found = block.equations_point(kit)
    missed = bandgap_equations.misses(found.point)
    if missed:
        raise bandgap_equations.DesignError("the equations' sizing misses: " + "; ".join(missed))
    data = {"header": [f"written by `{command}` from designs/fits/{kit.stem}.toml; the netlist reads it",
                       *block.POINT_NOTES],
            "block": "bandgap", "kit": kit.name, "command": command, "point": found.point, "devices": found.sizes}
    path = sizing.replace(sizing.path_of("bandgap", kit.name), data)
    for key, value in found.point.items():
        print(f"{key:36} {value:10.4g}")
    print(f"wrote {path}")
    return 0


def _datasheet(arguments):
    kits.get(arguments.kit)
    print(f"wrote {datasheet.write(arguments.block, arguments.kit)}")
    return 0


def _crossings(arguments):
    kits.get(arguments.kit)
    print(f"wrote {crossings.collect(arguments.block, arguments.kit, datasheet.commit())}")
    return 0


def _slope(arguments):
    kit = kits.get(arguments.kit)
    circuit = benches.read_netlist(arguments.netlist)

    # the equations' slope beside the measured one
    sizes = sizing.load(sizing.path_of(arguments.block, kit.name), arguments.block)["devices"]
    predicted = equations.current_slopes(sizes, devices.load_fits(kit.name), devices.load_resistors(kit.name),
                                         [corner.name for corner in slope.corners(kit.name)])

    found = slope.measure(circuit, kit.name, workers=arguments.jobs, progress=_flushed)
    print(f"{'corner':8} {'idd uA':>26} {'centre mV':>26} {'slope V':>8} {'equations V':>11}")
    for name, one in found.items():
        currents = " ".join(f"{current:8.3f}" for current in one.currents)
        centres = " ".join(f"{centre:8.3f}" for centre in one.centres)
        print(f"{name:8} {currents} {centres} {one.slope:8.4f} {predicted[name]:11.4f}")
    return 0


def _study_command(arguments, name):
    command = (f"minhold {name} {arguments.block} --kit {arguments.kit} --trials {arguments.trials} "
               f"--samples {arguments.samples} --seed {arguments.seed}")
    if arguments.storage:
        command += f" --storage {arguments.storage}"
    return command


def _flushed(line):
    print(line, flush=True)


def _tried(tried):
    for trial, result in tried:
        if isinstance(result, optimise.Refused):
            print(f"trial {trial.number}: margin {trial.values[0]:.2f} sigma, corner error {trial.values[1]:.1f} mV, "
                  f"{result}")
            continue
        low, high = result.interval
        verdict = "accepted" if optimise.passes_confirmation(result) else "refused"
        print(f"trial {trial.number}: margin {trial.values[0]:.2f} sigma, corner error {trial.values[1]:.1f} mV, "
              f"{result.passes} of {result.count} passes{' before it stopped' if result.stopped else ''} (Wilson "
              f"{low:.3f} to {high:.3f}){reference.margin_of(result)}, {verdict}")


def _optimise(arguments):
    kit = kits.get(arguments.kit)
    block = blocks.get(arguments.block)
    if arguments.samples < 2:
        raise optimise.OptimiseError("a normal fit needs 2 samples or more a trial")
    # the storage fails before the 20 s of the equations' point
    optimise.open_study(block, kit.name, "both", arguments.seed, arguments.samples, arguments.storage,
                        create=not arguments.resume)
    fits, resistors = devices.load_fits(kit.name), devices.load_resistors(kit.name)
    base = block.equations_point(kit, fits, resistors)
    study = optimise.run_study(block, "both", base, fits, resistors, kit, arguments.trials, arguments.samples,
                               arguments.seed, arguments.storage, arguments.jobs, _flushed)
    chosen, result, tried = optimise.accept_study(block, study, kit, arguments.jobs, _flushed)
    _tried(tried)
    if chosen is None:
        print(f"no feasible trial passed {optimise.CONFIRM_PASSES} of {optimise.CONFIRM_SAMPLES}; the sizing is "
              "left as it was")
        return 1
    run = optimise.Study(block, study, arguments.storage, arguments.seed, arguments.trials, arguments.samples,
                         kit.name)
    path = optimise.write_sizing(base, chosen, result, run, kit, fits, resistors, _study_command(arguments, "optimise"))
    print(f"wrote {path}")
    return 0


def _reference(arguments):
    kit = kits.get(arguments.kit)
    block = blocks.get(arguments.block)
    if arguments.samples < 2:
        raise optimise.OptimiseError("a normal fit needs 2 samples or more a trial")
    command = _study_command(arguments, "reference")
    optimise.storage(block, kit.name, arguments.storage)
    rows, tried, path = reference.run_all(block, kit, arguments.trials, arguments.samples, arguments.seed,
                                          arguments.storage, arguments.jobs, command, datasheet.commit(), _flushed)
    _tried(tried)
    for row in rows:
        print(f"{row['method']:10} {row['passes']:3d} of {row['samples']} ({row['wilson_low']:.3f} to "
              f"{row['wilson_high']:.3f}), mean {row['mean_mv']:.1f} mV, sigma {row['sigma_mv']:.2f} mV, tt "
              f"{row['tt_mv']:.1f}, ss_hot {row['ss_hot_mv']:.1f}, ff_cold {row['ff_cold_mv']:.1f} mV")
    files = reference.outputs(kit.name)
    print(f"wrote {files['csv']}, {files['table']}, {files['front']}, {files['histogram']} and {path}")
    return 0


def _trials(arguments):
    kit = kits.get(arguments.kit)
    command = f"minhold trials {arguments.block} --kit {kit.name} --samples {arguments.samples} --seed {arguments.seed}"
    if arguments.storage:
        command += f" --storage {arguments.storage}"
    found = reference.stored_trials(blocks.get(arguments.block), kit, arguments.samples, arguments.seed,
                                    arguments.storage, command)
    print(f"wrote {found}")
    return 0


def _levers(arguments):
    kit = kits.get(arguments.kit)
    command = f"minhold levers {arguments.block} --kit {kit.name}"
    points, checks, chosen, _ = levers.study(kit.name, command, datasheet.commit(), arguments.jobs, _flushed)
    slopes = sizing.read_rows(levers.SLOPES, levers.SLOPE_FIELDS, levers.LeverError, "lever table", comments=2)
    print(f"{'place':12}" + "".join(f" {lever:>10} {'eq.':>7}" for lever in equations.LEVERS))
    for row in slopes:
        print(f"{row['place']:12}" + "".join(f" {float(row[lever + '_v']):10.4f} " + (
            f"{float(row['equations_' + lever + '_v']):7.4f}" if row["equations_" + lever + "_v"] else f"{'':7}")
            for lever in equations.LEVERS))
    for row in points:
        print(f"{row['family']:10} excess {row['score']:+.3f}: tail {row['tail_level']:.3g} of the resistor bias's at "
              f"tt, {row['tail_cold']:.3g} at -40 C, {row['tail_hot']:.3g} at 125 C; pull-up {row['pull_up_level']:.3g} "
              f"and follower {row['follower_level']:.3g}, {row['rising_cold']:.3g} at -40 C, {row['rising_hot']:.3g} "
              f"at 125 C; drop {row['drop_v']:g} V, {100 * row['drop_per_k']:g} %/K")
        print(f"{'':10} ss_hot {row['ss_hot_mv']:+.1f} mV, ff_cold {row['ff_cold_mv']:+.1f} mV, acquisition "
              f"{row['acquisition_us']:.3f} us, supply {row['supply_ua']:.1f} uA, margin {row['margin_z']:.2f} sigma; "
              f"binding: {row['binding']}")
    judged = [row for row in checks if row["within"] != ""]
    missed = [row for row in judged if not row["within"]]
    print(f"the best is {chosen}; {len(judged) - len(missed)} of {len(judged)} checked figures within the study's "
          f"tolerance of the map")
    for row in missed:
        print(f"  outside: {row['point']} {row['figure']} at {row['place']}: map {row['map']:.4g}, bench "
              f"{row['bench']:.4g}")
    for row in checks:
        if row["meets"] == 0:
            print(f"  misses its row: {row['point']} {row['figure']} at {row['place']}: {row['bench']:.4g}")
    print(f"wrote {levers.SLOPES}, {levers.POINTS}, {levers.CHECKS} and {levers.FIGURE}")
    return 0


def _sim(arguments):
    kit = kits.get(arguments.kit)
    block = blocks.get(arguments.block)
    config = spec.crossings(arguments.block, kit.name)
    if not config.exists():
        config = sizing.ROOT / "signoff" / f"{arguments.block}_{kit.stem}.toml"
    corners = spec.corners(config)
    if arguments.corner not in corners:
        raise spec.SpecError(f"no corner {arguments.corner!r}: the corners are {', '.join(corners)}")
    corner = corners[arguments.corner]
    if arguments.vdd is not None:
        corner = dataclasses.replace(corner, vdd=arguments.vdd)
    path = arguments.netlist or f"build/netlist/{kit.stem}/{arguments.block}.spice"
    if not arguments.netlist and not Path(path).exists():
        raise RunError(f"no netlist at {path}: make it with `minhold netlist {arguments.block} --kit {kit.name}` "
                       f"or `make netlist KIT={kit.name}`, or name one with --netlist")
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.samples)
    if (arguments.block == "bandgap") != (arguments.bench == "dc"):
        raise RunError(f"the {arguments.block} has no {arguments.bench} bench to run over mismatch")
    if arguments.block == "bandgap":
        found = montecarlo.spread(block, benches.read_netlist(path), "dc", "vref_v", corner, seeds, kit.name,
                                  folder="build/runs/sim", workers=arguments.jobs)
        print(f"vref over {len(found.values)} of {arguments.samples} samples at {corner.name} and {corner.vdd:g} V: "
              f"mean {found.mean:.5f} V, sigma over mean {100 * found.relative:.3f} %, "
              f"{len(found.failed)} without a value")
        return 0 if not found.failed else 1
    result = montecarlo.run(block, benches.read_netlist(path), arguments.bench, corner, seeds, block.YIELD_LIMIT,
                            kit=kit.name, folder="build/runs/sim", workers=arguments.jobs, progress=_flushed)
    low, high = result.interval
    print(f"{result.passes} of {result.count} within {block.YIELD_LIMIT:g} mV (Wilson {low:.3f} to {high:.3f}), "
          f"{len(result.failed)} without a value")
    if len(result.worsts) >= 2:
        record = result.record()
        print(f"worst reading mean {result.mean:.2f} mV, sigma {result.sigma:.2f} mV, normal-fit yield "
              f"{result.fitted_yield:.4f}")
        print(f"highest reading mean {record['high_mean_mv']:.2f} mV, sigma {record['high_sigma_mv']:.2f} mV; lowest "
              f"reading mean {record['low_mean_mv']:.2f} mV, sigma {record['low_sigma_mv']:.2f} mV")
        print(f"margin {result.margin:.2f} sigma to {block.YIELD_LIMIT:g} mV" if record["margin_z"] is not None
              else "no margin: a sample gave no reading or a side has a sigma of zero")
    return 0
