# Merge of a routed block with its cells

import argparse
import os
import re
import sys
import time
from pathlib import Path

import klayout.db as db

PLATFORM = Path("platforms") / "ihp-sg13g2"


class MergeError(RuntimeError):
    pass


def section(text, name):
    """Entries of a DEF section such as PINS or COMPONENTS, each without its leading dash."""
    found = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise MergeError(f"the DEF has no {name} section")
    entries = [entry.strip() for entry in found.group(2).split(";") if entry.strip()]
    if len(entries) != int(found.group(1)) or any(not entry.startswith("- ") for entry in entries):
        raise MergeError(f"the DEF's {name} section declares {found.group(1)} entries and holds {len(entries)}")
    return [entry[2:].split() for entry in entries]


def read_def(path):
    """Top cell, pin names and instance masters of a DEF."""
    if not Path(path).is_file():
        raise MergeError(f"no DEF {path}")
    text = Path(path).read_text(errors="replace")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.MULTILINE)
    if not design or not re.search(r"^\s*END\s+DESIGN\b", text, re.MULTILINE):
        raise MergeError(f"{path} is cut off or is not DEF")
    pins = [words[0] for words in section(text, "PINS")]
    components = section(text, "COMPONENTS")
    if any(len(words) < 2 for words in components):
        raise MergeError(f"{path} has a component with no cell")
    masters = {words[0]: words[1] for words in components}
    if not pins or not masters:
        raise MergeError(f"{path} has no pin or no instance")
    return design.group(1), pins, masters


def options(lefs, layer_map):
    settings = db.LoadLayoutOptions()
    config = settings.lefdef_config
    config.map_file = str(Path(layer_map).resolve())
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    config.read_lef_with_def = False
    config.dbu = 0.001
    return settings


def merge(def_path, lefs, cells, layer_map, target):
    """Writes the DEF's top cell with each macro from cells/gds/NAME.gds; returns the layout.

    lefs are the technology and site LEF, to which cells/lef/NAME.lef of each macro is added.
    """
    top, pins, masters = read_def(def_path)
    lefs = [*lefs, *(Path(cells) / "lef" / f"{name}.lef" for name in sorted(set(masters.values())))]
    for path in [*lefs, layer_map]:
        if not Path(path).is_file():
            raise MergeError(f"no file {path}")
    layout = db.Layout()
    layout.read(str(def_path), options(lefs, layer_map))
    if not layout.has_cell(top):
        raise MergeError(f"reading {def_path} gave no cell {top}")

    # empty the macros and read their GDS
    for name in sorted(set(masters.values())):
        gds = Path(cells) / "gds" / f"{name}.gds"
        if not gds.is_file() or not layout.has_cell(name):
            raise MergeError(f"no GDS {gds} or no cell {name} for the block's instances")
        layout.cell(name).clear()
        alone = db.Layout()
        alone.read(str(gds))
        if [cell.name for cell in alone.top_cells()] != [name]:
            raise MergeError(f"{gds} has top cells {[cell.name for cell in alone.top_cells()]}, not {name}")
        layout.read(str(gds))
        print(f"  {name} from {gds}")

    # keep the block's tree alone
    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top).copy_tree(layout.cell(top))
    empty = sorted(cell.name for cell in merged.each_cell() if cell.is_empty())
    if empty:
        raise MergeError(f"cells left empty: {empty}")
    check_pins(merged, top, pins)

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    settings = db.SaveLayoutOptions()
    settings.write_context_info = False
    merged.write(str(target), settings)
    return merged


def check_pins(layout, top, pins):
    """Fails unless each pin has a label on a text layer (datatype 25) over drawn metal of its layer."""
    cell = layout.cell(top)
    labelled = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(info.layer, 0)))
        for shape in cell.shapes(index).each():
            if shape.is_text():
                spot = db.Box(shape.text.trans.disp - db.Vector(1, 1), shape.text.trans.disp + db.Vector(1, 1))
                if not drawn.interacting(db.Region(spot)).is_empty():
                    labelled.setdefault(shape.text.string, []).append(f"{info.layer}/{info.datatype}")
    missing = [pin for pin in pins if pin not in labelled]
    if missing:
        raise MergeError(f"pins with no label over metal: {missing}")
    for pin in pins:
        print(f"  pin {pin} labelled on {', '.join(labelled[pin])}")


def main():
    parser = argparse.ArgumentParser(description="Merges a routed DEF with its cells' GDS")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--site", required=True, help="LEF of the site")
    parser.add_argument("--cells", required=True, help="build folder with lef/NAME.lef and gds/NAME.gds of each macro")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    start = time.time()

    # find the flow's technology LEF and layer map
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise MergeError("FLOW_HOME is not set")
    platform = Path(flow) / PLATFORM
    lefs = [platform / "lef" / "sg13g2_tech.lef", arguments.site]

    print(f"merge {arguments.def_path} with the cells in {arguments.cells}")
    merge(arguments.def_path, lefs, arguments.cells, platform / "sg13g2.map", arguments.output)
    print(f"wrote {arguments.output} in {time.time() - start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except MergeError as error:
        sys.exit(f"merge: {error}")
