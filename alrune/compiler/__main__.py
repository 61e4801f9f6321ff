# ==============================================================================
# compiler/__main__.py  Build command for layouts and netlists
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from alrune.compiler.description import DescriptionError, load
from alrune.compiler.mos import MosError, build_mos_cell
from alrune.compiler.netlister import netlist
from alrune.compiler.tiler import TilerError, tile_mim_array
from alrune.pdk import KitError


def _replace(path, write):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(".part." + path.name)
    write(scratch)
    os.replace(scratch, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alrune.compiler")
    parser.add_argument("command", choices=["build"])
    parser.add_argument("description")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)

    command = f"python3 -m alrune.compiler build {args.description} --gds {args.gds} --netlist {args.netlist}"
    try:
        description = load(args.description)
        canvas = build_mos_cell(description) if description.is_mos else tile_mim_array(description)
        text = netlist(description, command)
    except (DescriptionError, TilerError, MosError, KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    _replace(args.gds, lambda path: canvas.layout.write(str(path)))
    _replace(args.netlist, lambda path: path.write_text(text))
    print(f"wrote {args.gds} and {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
