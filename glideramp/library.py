"""GlideRamp PCell library"""

from pathlib import Path

import klayout.db as db

from glideramp import fill, layout, strap
from glideramp.rules import load_rules
from glideramp.spec import FillSpec, StrapSpec, load_spec

LIBRARY = "GlideRamp"
ROOT = Path(__file__).resolve().parent.parent
TECHNOLOGY = "sg13g2"


class PfalGate(db.PCellDeclarationHelper):
    """A PFAL gate drawn from its cell spec; the widths may be changed per instance."""

    def __init__(self, spec_path):
        super().__init__()
        self.rules = load_rules()
        self.spec = load_spec(spec_path, self.rules)
        widths = self.spec.widths
        self.param("eval_width", self.TypeDouble, "Evaluation nMOS width", default=widths["eval"], unit="um")
        self.param("latch_n_width", self.TypeDouble, "Latch nMOS width", default=widths["latch_n"], unit="um")
        self.param("latch_p_width", self.TypeDouble, "Latch pMOS width", default=widths["latch_p"], unit="um")

    def display_text_impl(self):
        return f"{self.spec.name} (eval {self.eval_width:g}, latch {self.latch_n_width:g}/{self.latch_p_width:g} um)"

    def produce_impl(self):
        widths = {"eval": self.eval_width, "latch_n": self.latch_n_width, "latch_p": self.latch_p_width}
        layout.draw(self.layout, self.cell, self.rules, self.spec, widths)


class PfalStrap(db.PCellDeclarationHelper):
    """The power-clock strap cell, drawn from its cell spec."""

    def __init__(self, spec_path):
        super().__init__()
        self.rules = load_rules()
        self.spec = load_spec(spec_path, self.rules)

    def display_text_impl(self):
        return f"{self.spec.name} ({self.spec.phases} phases)"

    def produce_impl(self):
        strap.draw(self.layout, self.cell, self.rules, self.spec)


class PfalFill(db.PCellDeclarationHelper):
    """A spacer or endcap cell, drawn from its cell spec."""

    def __init__(self, spec_path):
        super().__init__()
        self.rules = load_rules()
        self.spec = load_spec(spec_path, self.rules)

    def display_text_impl(self):
        return f"{self.spec.name} ({self.spec.role}, {self.spec.sites} sites)"

    def produce_impl(self):
        fill.draw(self.layout, self.cell, self.rules, self.spec)


DECLARATIONS = {StrapSpec: PfalStrap, FillSpec: PfalFill}


def gate_specs(root: Path = ROOT):
    return sorted(path for path in (root / "cells").glob("pfal_*.toml"))


class GlideRamp(db.Library):
    def __init__(self, root: Path = ROOT):
        super().__init__()
        self.description = "PFAL cells for IHP SG13G2"
        self.technology = TECHNOLOGY
        for path in gate_specs(root):
            declaration = DECLARATIONS.get(type(load_spec(path, load_rules())), PfalGate)
            self.layout().register_pcell(path.stem, declaration(path))
        self.register(LIBRARY)


def register(root: Path = ROOT) -> db.Library:
    return db.Library.library_by_name(LIBRARY, TECHNOLOGY) or GlideRamp(root)


def static_cell(name: str, root: Path = ROOT) -> db.Layout:
    """A layout that holds the cell as a plain cell of its own name, as the library draws it by default."""
    library = register(root)
    target = db.Layout()
    target.dbu = 0.001
    target.technology_name = TECHNOLOGY
    variant = target.create_cell(name, LIBRARY, {})
    if variant is None:
        raise layout.LayoutError(f"the {LIBRARY} library has no cell {name}")
    index = target.convert_cell_to_static(variant.cell_index())
    target.delete_cell(variant.cell_index())
    target.cell(index).name = name
    del library
    return target
