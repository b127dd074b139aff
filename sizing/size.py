"""Print every block's device sizes with their reasons, and check the netlists against them."""
import argparse
import importlib
import sys

from sizing.device import differences
from sizing.spice import ROOT

BLOCKS = ["ringamp", "ringamp_cm", "tripref", "bootswitch", "strongarm", "clkgen", "dac", "dzbias",
          "dzladder", "subadc", "cmfb", "core", "mdac"]


def sized_blocks():
    """Blocks that have a sizing module, with their devices."""
    found = {}
    for block in BLOCKS:
        try:
            module = importlib.import_module(f"sizing.{block}")
        except ModuleNotFoundError as error:
            if error.name != f"sizing.{block}":
                raise
            continue
        found[block] = module.devices()
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="compare circuits/ with the sizing")
    args = parser.parse_args()
    problems = []
    for block, devices in sized_blocks().items():
        print(f"{block}")
        for device in devices:
            print(f"  {device.name:12s} {device.kind:5s} w={device.w_um:8.3f}u l={device.l_um:6.3f}u "
                  f"ng={device.ng:<3d} {device.reason}")
        netlist = ROOT / "circuits" / f"{block}.sp"
        if args.check and not netlist.is_file():
            problems.append(f"{block} is sized but {netlist.name} is missing")
        elif args.check:
            problems += differences(netlist, devices)
    for problem in problems:
        print(f"mismatch: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
