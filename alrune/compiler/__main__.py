# ==============================================================================
# compiler/__main__.py  Build command for layouts and netlists
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from alrune.compiler.assembler import AssemblyError, build_cell
from alrune.compiler.description import DescriptionError, load
from alrune.compiler.mos import MosError
from alrune.compiler.netlister import netlist
from alrune.compiler.tiler import TilerError
from alrune.pdk import KitError


def _replace(path, write):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(".part." + path.name)
    write(scratch)
    os.replace(scratch, path)


def _refuse(message):
    print(f"error: {message}", file=sys.stderr)
    return 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alrune.compiler")
    parser.add_argument("command", choices=["build"])
    parser.add_argument("description")
    parser.add_argument("--gds")
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)

    command = f"python3 -m alrune.compiler build {args.description}"
    if args.gds is not None:
        command += f" --gds {args.gds}"
    command += f" --netlist {args.netlist}"

    try:
        description = load(args.description)
        if description.is_block and not description.placed and args.gds is not None:
            return _refuse(f"{description.path} is a block without placement, so it has no layout "
                           f"(build it without --gds)")
        if (not description.is_block or description.placed) and args.gds is None:
            return _refuse(f"{description.path} has a layout and needs --gds")

        canvas = None
        if args.gds is not None:
            canvas, _ = build_cell(description)
        text = netlist(description, command)
    except (DescriptionError, TilerError, MosError, AssemblyError, KitError, ValueError) as error:
        return _refuse(error)

    written = [args.netlist]
    if canvas is not None:
        _replace(args.gds, lambda path: canvas.layout.write(str(path)))
        written.insert(0, args.gds)
    _replace(args.netlist, lambda path: path.write_text(text))
    print(f"wrote {' and '.join(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
