#!/usr/bin/env python3
"""Frame height study"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glideramp import layout  # noqa: E402
from glideramp.frame import HEIGHT_NM, frame  # noqa: E402
from glideramp.rules import load_rules  # noqa: E402
from glideramp.spec import spec_from_table  # noqa: E402

# the networks of the library's cell table; a space is a series connection, + a parallel one
CELLS = {
    "pfal_buf": ("A", ["A"], "A", "A_N"),
    "pfal_and2": ("A & B", ["A", "B"], "A B", "A_N + B_N"),
    "pfal_or2": ("A | B", ["A", "B"], "A + B", "A_N B_N"),
    "pfal_xor2": ("A ^ B", ["A", "B"], "A B_N + A_N B", "A B + A_N B_N"),
    "pfal_mux2": ("S & B | !S & A", ["A", "B", "S"], "S B + S_N A", "S B_N + S_N A_N"),
    "pfal_and3": ("A & B & C", ["A", "B", "C"], "A B C", "A_N + B_N + C_N"),
    "pfal_maj3": ("A & B | B & C | A & C", ["A", "B", "C"], "A B + B C + A C", "A_N B_N + B_N C_N + A_N C_N"),
}
DENSE = ("pfal_xor2", "pfal_mux2", "pfal_maj3")
LATCH_UM = 0.5


def study_spec(name, eval_um, rules):
    function, inputs, f, dual = CELLS[name]
    rails = [rail for true in inputs for rail in (true, f"{true}_N")]
    ports = [{"name": rail, "direction": "input", "use": "signal", "side": "top"} for rail in rails]
    ports += [{"name": "Y", "direction": "output", "use": "signal", "side": "core"},
              {"name": "Y_N", "direction": "output", "use": "signal", "side": "core"},
              {"name": "PC", "direction": "input", "use": "clock", "side": "core"},
              {"name": "VSS", "direction": "inout", "use": "ground", "side": "bottom"}]
    table = {"name": name, "function": function, "inputs": [[true, f"{true}_N"] for true in inputs],
             "outputs": ["Y", "Y_N"], "ports": ports, "network": {"f": f, "dual": dual},
             "width": {"eval": eval_um, "latch_n": LATCH_UM, "latch_p": LATCH_UM}}
    return spec_from_table(table, rules, Path(f"studies/frame/{name}.toml"))


def drawn(name, eval_um, tap, rules):
    gate = layout.Gate(rules, study_spec(name, eval_um, rules), tap=tap, unbounded=True)
    gate.draw()
    return gate


def widest_eval(name, tap, height, rules):
    """The widest evaluation device, on the 5 nm grid, whose stack fits the height."""
    low, high = 300, 4000
    if drawn(name, low / 1000, tap, rules).needed_height() > height:
        return None
    while high - low > 5:
        middle = (low + high) // 10 * 5
        if drawn(name, middle / 1000, tap, rules).needed_height() <= height:
            low = middle
        else:
            high = middle
    return low / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the strip stack and the height of each cell and tap option")
    parser.add_argument("--eval", type=float, default=1.2, help="evaluation device width in um for the dense cells")
    parser.add_argument("--stacks", action="store_true", help="print the stack of every cell, not only the dense ones")
    args = parser.parse_args(argv)
    rules = load_rules()
    pitch = rules.nm("metal3_pitch")

    # print the stack of each dense cell with each tap option
    needed = {}
    for name in CELLS:
        for tap in layout.TAPS:
            gate = drawn(name, args.eval, tap, rules)
            needed[(name, tap)] = (gate.needed_height(), gate.width)
            if name not in DENSE and not args.stacks:
                continue
            print(f"\n{name}, tap {tap}, eval {args.eval:g} um, latch {LATCH_UM:g} um, "
                  f"{gate.width / 1000:g} um wide: {' '.join(column.name for column in gate.plan.columns)}")
            print(f"  {'strip':32s} {'bottom':>8s} {'top':>8s}")
            for strip, bottom, top in gate.stack:
                print(f"  {strip:32s} {bottom / 1000:8.3f} {top / 1000:8.3f}")
            print(f"  {'needed height':32s} {'':8s} {gate.needed_height() / 1000:8.3f}")

    # choose one height for the library from the dense cells and the lower tap option
    print(f"\n{'cell':12s} {'tap':8s} {'width um':>9s} {'needed um':>10s}")
    for (name, tap), (height, width) in needed.items():
        print(f"{name:12s} {tap:8s} {width / 1000:9.2f} {height / 1000:10.3f}")
    tap = min(layout.TAPS, key=lambda option: max(needed[(name, option)][0] for name in DENSE))
    tallest = max(needed[(name, tap)][0] for name in DENSE)
    chosen = -(-tallest // pitch) * pitch
    print(f"\ntap option {tap}; the dense cells need {tallest / 1000:.3f} um at eval {args.eval:g} um; "
          f"height {chosen / 1000:.3f} um ({chosen // pitch} Metal3 pitches)")
    if chosen != HEIGHT_NM:
        print(f"note: glideramp/frame.py has HEIGHT_NM = {HEIGHT_NM}, not {chosen}")

    # give the widest evaluation device of each cell at that height
    print(f"\n{'cell':12s} {'widest eval um':>15s}")
    for name in CELLS:
        widest = widest_eval(name, tap, chosen, rules)
        print(f"{name:12s} {widest if widest is not None else 'none':>15}")
    shape = frame(rules, chosen)
    print("\nPC tracks (Metal3, um): " + ", ".join(f"{y / 1000:g}" for y in shape.pc_tracks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
