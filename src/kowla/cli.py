# ----------------------------------------------------------------------------
# cli.py    Command line of the kowla tool
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import design, kits


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def netlist(args):
    text = design.render_netlist(args.spec, args.kit)
    _write(Path(args.out) / f"comparator_{args.kit}.spice", text)


def benches(args):
    for name, text in design.render_benches(args.spec).items():
        _write(Path(args.out) / name, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kowla", description="comparator sizing and layout")
    commands = parser.add_subparsers(dest="command", required=True)

    rendered = commands.add_parser("netlist", help="render the schematic netlist of a sized design")
    rendered.add_argument("spec")
    rendered.add_argument("--kit", required=True)
    rendered.add_argument("--out", default="build/cells")
    rendered.set_defaults(run=netlist)

    bench = commands.add_parser("benches", help="render the decision benches and the parameters they include")
    bench.add_argument("spec")
    bench.add_argument("--out", default="build/benches")
    bench.set_defaults(run=benches)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, kits.KitError) as error:
        print(f"kowla: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
