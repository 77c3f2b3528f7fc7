import argparse
import sys

from . import benches, datasheet, detector, devices, kits, netlist, sizing
from .ngspice import RunError

BLOCKS = ("detector",)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="minhold", description="sizes and builds the minhold analog blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render a block's topology with its sizing for a kit")
    command.add_argument("block", choices=BLOCKS)
    command.add_argument("--kit", required=True)
    command.add_argument("--out", default="build/netlist")

    command = commands.add_parser("characterise", help="fit square-law and subthreshold figures of the kit's devices")
    command.add_argument("--kit", required=True)
    command.add_argument("--lengths", type=float, nargs="+", help="lengths in um, for both devices")

    command = commands.add_parser("size", help="size a block from its design equations and write its sizing file")
    command.add_argument("block", choices=BLOCKS)
    command.add_argument("--kit", required=True)
    command.add_argument("--calibrate", metavar="NETLIST",
                         help="netlist of the committed sizing, such as the extracted one, to measure the lag of node a on")

    command = commands.add_parser("datasheet", help="write a block's datasheet from its last whole sign-off run")
    command.add_argument("block", choices=BLOCKS)
    command.add_argument("--kit", required=True)

    arguments = parser.parse_args(argv)
    try:
        return globals()["_" + arguments.command](arguments)
    except (kits.KitError, sizing.SizingError, devices.FitError, detector.DesignError, datasheet.DatasheetError,
            RunError) as error:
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
    sizes = devices.SIZES
    if arguments.lengths:
        command += " --lengths " + " ".join(f"{length:g}" for length in arguments.lengths)
        sizes = [(device, length) for device in devices.POLARITY for length in arguments.lengths]
    requests = [(device, length, devices.WIDTH, corner) for corner in devices.CORNERS for device, length in sizes]
    fits = devices.characterise(requests, arguments.kit)
    print(f"{'device':6} {'l um':>5} {'corner':7} {'vt V':>6} {'kp uA/V2':>8} {'lambda':>7} {'swing':>6} {'n':>5} {'gamma':>6}")
    for one in fits:
        print(f"{one.device:6} {one.length:5g} {one.corner:7} {one.vt:6.3f} {one.kp:8.1f} {one.lambda_:7.4f} "
              f"{one.swing:6.1f} {one.n:5.2f} {one.gamma:6.3f}")
    resistors = devices.resistor_fits(arguments.kit)
    for name, (per_um, fixed) in resistors.items():
        print(f"hires  {name:7} {per_um / 1e3:8.2f} kohm/um {fixed / 1e3:8.2f} kohm")
    print(f"wrote {devices.write_fits(arguments.kit, fits, command, resistors=resistors)}")
    return 0


def _size(arguments):
    kit = kits.get(arguments.kit)
    fits = devices.load_fits(kit.name)
    resistors = devices.load_resistors(kit.name)
    coefficients = {generic: kit.mismatch_coefficient(generic) for generic in ("nmos", "pmos", "hires")}
    command = f"minhold size {arguments.block} --kit {kit.name}"
    path = sizing.path_of(arguments.block, kit.name)

    # the equations leave out the lag of node a, so one capture run measures how far the readings lie above them
    if arguments.calibrate:
        command += f" --calibrate {arguments.calibrate}"
        measured_sizes = sizing.load(path, arguments.block)["devices"]
        circuit = benches.read_netlist(arguments.calibrate)
        where = arguments.calibrate
    else:
        measured_sizes = detector.design(fits, resistors, coefficients).sizes
        circuit = netlist.render(arguments.block, {"kit": kit.name, "devices": measured_sizes})
        where = "the schematic of the uncorrected sizing"
    measured, _ = benches.capture_centre(circuit, kit.name)
    offset = measured - detector.equation_centre(measured_sizes, fits, resistors)
    found = detector.design(fits, resistors, coefficients, offset)

    window = found.window
    point = {"centre_mv": found.centre + offset, "target_mv": window.centre, "window_low_mv": window.lower,
             "window_high_mv": window.upper, "supply_shift_mv": window.shift, "peak_spread_mv": window.spread,
             "mismatch_sigma_mv": window.sigma, "lag_offset_mv": offset, **found.checks,
             "area_um2": detector.area(found.sizes)}
    data = {"header": [f"written by `{command}` from designs/fits/{kit.name}.toml; the netlist and the layout read it",
                       "point: what equations (1) to (17) and the sizing checks give for these sizes; lag_offset_mv is",
                       f"how far the capture bench at tt, 3.3 V read above the equations on {where}",
                       "reference: equation (17) as printed, error = 0 at 3.3 V, for the optimiser's reference runs"],
            "block": arguments.block, "kit": kit.name, "command": command,
            "point": {key: round(value, 3) for key, value in point.items()},
            "reference": {"MN2": dict(found.sizes["MN2"], w=found.reference_width)},
            "devices": found.sizes}
    trial = path.with_suffix(".trial")
    trial.write_text(sizing.dump(data))
    try:
        sizing.load(trial, arguments.block)
    except sizing.SizingError:
        trial.unlink()
        raise
    trial.replace(path)
    for key, value in point.items():
        print(f"{key:28} {value:10.3f}")
    print(f"wrote {path}")
    return 0


def _datasheet(arguments):
    kits.get(arguments.kit)
    print(f"wrote {datasheet.write(arguments.block, arguments.kit)}")
    return 0
