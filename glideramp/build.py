"""Build the GDS of each cell"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from glideramp import library
from glideramp.layout import LayoutError
from glideramp.spec import SpecError


def write_gds(name: str, target: Path, root: Path = library.ROOT) -> Path:
    layout = library.static_cell(name, root)
    target.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(layout.cell(name).cell_index())
    layout.write(str(target), options)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell spec)")
    parser.add_argument("--to", type=Path, default=Path("build/gds"))
    args = parser.parse_args(argv)
    names = args.cells or [path.stem for path in library.gate_specs()]
    if not names:
        print(f"build: no cell specs in {library.ROOT / 'cells'}", file=sys.stderr)
        return 1
    for name in names:
        try:
            path = write_gds(name, args.to / f"{name}.gds")
        except (LayoutError, SpecError) as error:
            missing = "" if (library.ROOT / "cells" / f"{name}.toml").exists() else f" (there is no cells/{name}.toml)"
            print(f"build: {error}{missing}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
