#!/usr/bin/env python3
# Kit LVS tap fixture
import sys
from pathlib import Path

import klayout.db as db

from glideramp.rules import load_rules


def draw(target: Path):
    rules = load_rules()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("taps")

    def box(name, *corners):
        cell.shapes(layout.layer(*rules.layer(name))).insert(db.Box(*corners))

    def text(name, string, x, y):
        cell.shapes(layout.layer(*rules.layer(name))).insert(db.Text(string, x, y))

    # draw the n+ tie in its labelled n-well, 0.30 by 0.41 um
    box("NWell", 0, 0, 1500, 1610)
    box("Activ", 600, 600, 900, 1010)
    box("Cont", 670, 725, 830, 885)
    box("Metal1", 600, 655, 900, 955)
    text("Metal1_label", "PC", 750, 805)
    text("TEXT", "well", 200, 200)

    # draw the p+ tie in its substrate marker, 0.30 by 0.42 um
    box("Activ", 3000, 600, 3300, 1020)
    box("pSD", 2970, 570, 3330, 1050)
    box("Cont", 3070, 730, 3230, 890)
    box("Metal1", 3000, 660, 3300, 960)
    box("Substrate", 2900, 500, 3400, 1120)
    text("Metal1_label", "VSS", 3150, 810)
    text("TEXT", "sub!", 3150, 1060)

    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"taps: wrote {target}")
    return target


if __name__ == "__main__":
    draw(Path(sys.argv[1]))
