import argparse
import sys

from . import kits, netlist, sizing
from .ngspice import RunError

BLOCKS = ("detector",)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="minhold", description="sizes and builds the minhold analog blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render a block's topology with its sizing for a kit")
    command.add_argument("block", choices=BLOCKS)
    command.add_argument("--kit", required=True)
    command.add_argument("--out", default="build/netlist")

    arguments = parser.parse_args(argv)
    try:
        return globals()["_" + arguments.command](arguments)
    except (kits.KitError, sizing.SizingError, RunError) as error:
        print(f"minhold: {error}", file=sys.stderr)
        return 2


def _netlist(arguments):
    kits.get(arguments.kit)
    for path in netlist.write(arguments.block, arguments.kit, arguments.out):
        print(f"wrote {path}")
    return 0
