# ----------------------------------------------------------------------------
# __main__.py    Command that writes the comparator GDS from its netlist
# ----------------------------------------------------------------------------

import argparse
import sys

from .comparator import build
from .netlist import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kowla.layout",
                                     description="draw the SKY130 comparator layout from its schematic netlist")
    parser.add_argument("netlist", nargs="?", default="cells/comparator_sky130.spice")
    parser.add_argument("gds", nargs="?", default="build/gds/comparator_sky130.gds")
    args = parser.parse_args(argv)
    try:
        floorplan, box = build(args.netlist, args.gds)
    except LayoutError as error:
        print(f"kowla.layout: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.gds}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.1f} um2, "
          f"{len(floorplan.rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
