"""Layout of a PFAL gate"""

import dataclasses
import itertools

import klayout.db as db

from glideramp.frame import frame
from glideramp.rules import Rules

TAPS = ("island", "strip")
MOST_SITES = 32
MOST_CHAINS = 7
SUBSTRATE_NET = "sub!"
WELL_NET = "well"


class LayoutError(ValueError):
    pass


@dataclasses.dataclass
class Pin:
    name: str
    layer: str
    box: db.Box
    direction: str
    use: str


@dataclasses.dataclass
class Drawing:
    """Shapes in nm by layer name, the pins that carry labels, and marker texts."""

    shapes: dict = dataclasses.field(default_factory=dict)
    pins: list = dataclasses.field(default_factory=list)
    texts: list = dataclasses.field(default_factory=list)

    def add(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box ({x1}, {y1}; {x2}, {y2})")
        self.shapes.setdefault(layer, db.Region()).insert(db.Box(x1, y1, x2, y2))

    def pin(self, name, layer, box, direction, use="SIGNAL"):
        self.add(layer, box.left, box.bottom, box.right, box.top)
        self.pins.append(Pin(name, layer, box, direction, use))

    def text(self, layer, string, x, y):
        self.texts.append((layer, string, x, y))

    def region(self, layer):
        return self.shapes.get(layer, db.Region()).merged()

    def write(self, layout, cell, rules):
        for name, region in self.shapes.items():
            cell.shapes(layout.layer(*rules.layer(name))).insert(region.merged())
        for pin in self.pins:
            cell.shapes(layout.layer(*rules.layer(f"{pin.layer}_pin"))).insert(pin.box)
            cell.shapes(layout.layer(*rules.layer(f"{pin.layer}_label"))).insert(db.Text(pin.name, pin.box.center().x, pin.box.center().y))
        for layer, string, x, y in self.texts:
            cell.shapes(layout.layer(*rules.layer(layer))).insert(db.Text(string, x, y))


def on_grid(rules: Rules, length: int, step: int = 1) -> int:
    unit = step * round(rules.grid * 1000)
    return -(-length // unit) * unit


def draw_tie(drawing: Drawing, rules: Rules, x: int, bottom: int) -> db.Box:
    """A square-ended tie of one contact, as tall as Act.d needs; returns its box."""
    size, enclosure = rules.nm("cont_size"), rules.nm("cont_activ_enclosure")
    side = size + 2 * enclosure
    height = on_grid(rules, max(side, -(-rules.nm("activ_area") * 1000 // side)), step=2)
    box = db.Box(x - side // 2, bottom, x + side // 2, bottom + height)
    drawing.add("Activ", box.left, box.bottom, box.right, box.top)
    middle = box.center().y
    drawing.add("Cont", x - size // 2, middle - size // 2, x + size // 2, middle + size // 2)
    return box


def substrate_implant(rules: Rules, box: db.Box) -> db.Box:
    """The pSD over a p+ tie, grown to pSD.k away from the latch nMOS on its right."""
    margin = rules.nm("psd_ptap_enclosure")
    implant = box.enlarged(margin, margin)
    short = -(-rules.nm("psd_area") * 1000 // implant.height()) - implant.width()
    if short > 0:
        implant = db.Box(implant.left - on_grid(rules, short), implant.bottom, implant.right, implant.top)
    return implant


def mark_substrate_tap(drawing: Drawing, rules: Rules, box: db.Box, width: int) -> db.Box:
    """pSD, the Substrate marker and its sub! text over a p+ tie, all inside a cell of the given width."""
    implant = substrate_implant(rules, box)
    inset = rules.nm("psd_space") // 2
    if min(implant.left, implant.bottom, width - implant.right) < inset:
        raise LayoutError(f"the p+ tie's implant {implant} comes closer than {inset} nm to the cell edge")
    drawing.add("pSD", implant.left, implant.bottom, implant.right, implant.top)
    drawing.add("Substrate", implant.left, implant.bottom, implant.right, implant.top)
    drawing.text("TEXT", SUBSTRATE_NET, box.center().x, box.center().y)
    return implant


def draw_rail(drawing: Drawing, shape, width: int) -> db.Box:
    """The VSS rail pin, centred on the lower edge across the whole width."""
    rail = db.Box(0, -shape.half_rail, width, shape.half_rail)
    drawing.pin("VSS", "Metal1", rail, "INOUT", "GROUND")
    return rail


def rail_tie_bottom(rules: Rules, shape) -> int:
    return shape.half_rail + rules.nm("metal1_space") + rules.nm("metal1_endcap")


def draw_rail_tie(drawing: Drawing, rules: Rules, shape, x: int, width: int) -> db.Box:
    """A marked p+ tie above the rail, fed from it by a Metal1 stub; returns its implant."""
    tie = draw_tie(drawing, rules, x, rail_tie_bottom(rules, shape))
    implant = mark_substrate_tap(drawing, rules, tie, width)
    contact_top = tie.center().y + rules.nm("cont_size") // 2 + rules.nm("metal1_endcap")
    half_metal1 = rules.nm("metal1_width") // 2
    drawing.add("Metal1", tie.center().x - half_metal1, -shape.half_rail, tie.center().x + half_metal1, contact_top)
    return implant


@dataclasses.dataclass(frozen=True)
class Column:
    kind: str
    x: int
    name: str


@dataclasses.dataclass(frozen=True)
class Strip:
    """A diffusion strip: contact and gate columns from the left end of its Activ at x = 0."""

    columns: tuple
    width: int

    def contacts(self, net=None):
        return [column for column in self.columns if column.kind == "contact" and net in (None, column.name)]

    def gates(self):
        return [column for column in self.columns if column.kind == "gate"]

    def nodes(self):
        found = {}
        for column in self.contacts():
            found.setdefault(column.name, []).append(column.x)
        return found

    def shifted(self, offset):
        return Strip(tuple(dataclasses.replace(column, x=column.x + offset) for column in self.columns), self.width)

    def stretched(self, after, slack):
        """The strip with every column right of x = after moved right by slack."""
        columns = tuple(dataclasses.replace(column, x=column.x + slack) if column.x > after else column
                        for column in self.columns)
        return Strip(columns, self.width + slack)


def pitches(rules: Rules):
    """Distances between column centres: contact to gate, and gate to gate with no contact between."""
    contact, length = rules.nm("cont_size"), rules.nm("gate_length")
    to_gate = contact // 2 + rules.nm("cont_gate_space") + length // 2

    # every gate gets a poly contact above the strip, so neighbours keep a pad and a space apart
    pad = contact + 2 * rules.nm("cont_poly_enclosure")
    gate_to_gate = max(length + rules.nm("poly_space"), pad + rules.nm("poly_space"))
    return to_gate, gate_to_gate


def chains(f, dual, outputs):
    y, y_n = outputs
    return [(y, tuple(product)) for product in f] + [(y_n, tuple(product)) for product in dual]


def sequence_of(order, start):
    """Contacts and gates of a chain order from a start contact, or None where a chain cannot follow."""
    here, sequence = start, [("contact", start)]
    for output, literals in order:
        if here == "PC":
            here, gates = output, literals
        elif here == output:
            here, gates = "PC", tuple(reversed(literals))
        else:
            return None
        sequence += [("gate", literal) for literal in gates] + [("contact", here)]
    return sequence


def arrangements(f, dual, outputs):
    """Every chain order and start contact that gives one unbroken strip, each sequence once."""
    if not f or not dual:
        raise LayoutError("both evaluation networks need at least one device")
    if len(f) + len(dual) > MOST_CHAINS:
        raise LayoutError(f"the networks have {len(f) + len(dual)} chains; the placer orders at most {MOST_CHAINS}")
    found = []
    for order in dict.fromkeys(itertools.permutations(chains(f, dual, outputs))):
        for start in ("PC",) + tuple(dict.fromkeys(output for output, _ in order[:1])):
            sequence = sequence_of(order, start)
            if sequence is not None and sequence not in found:
                found.append(sequence)
    return found


def place(sequence, rules: Rules) -> Strip:
    """Lay out a sequence of contacts and gates as one strip; series gates share diffusion with no contact."""
    to_gate, gate_to_gate = pitches(rules)
    end = rules.nm("cont_size") // 2 + rules.nm("cont_activ_enclosure")
    columns, x, previous = [], end, None
    for kind, name in sequence:
        if previous is not None:
            x += gate_to_gate if kind == previous == "gate" else to_gate
        columns.append(Column(kind, x, name))
        previous = kind
    return Strip(tuple(columns), x + end)


def pack_rows(strip: Strip, tracks, rules: Rules):
    """Pin tracks of the inputs and their Metal1 rows by the left-edge rule.

    Returns (tracks by input, span by input, rows), each row a list of inputs.
    """
    contact, endcap, space = rules.nm("cont_size"), rules.nm("metal1_endcap"), rules.nm("metal1_space")
    via_cap = rules.nm("via1_size") // 2 + rules.nm("via1_metal1_endcap")
    row_height = rules.nm("via1_size") + 2 * rules.nm("via1_metal1_enclosure")
    length = -(-round(rules.r("metal1_area") * 1e6) // row_height)
    pad = contact // 2 + endcap
    gates = {}
    for column in strip.gates():
        gates.setdefault(column.name, []).append(column.x)

    # give each input the free track nearest the middle of its gates
    chosen = {}
    for name in sorted(gates, key=lambda n: (sum(gates[n]) / len(gates[n]), n)):
        middle = sum(gates[name]) / len(gates[name])
        free = [track for track in tracks if track not in chosen.values()]
        if not free:
            raise LayoutError(f"no signal track is left for the pin of {name}")
        chosen[name] = min(free, key=lambda track: (abs(track - middle), track))

    spans = {}
    for name, xs in gates.items():
        left, right = min(min(xs) - pad, chosen[name] - via_cap), max(max(xs) + pad, chosen[name] + via_cap)
        spans[name] = (left, max(right, left + length))
    rows = []
    for name in sorted(spans, key=lambda n: (spans[n][0], n)):
        for row in rows:
            if spans[row[-1]][1] + space <= spans[name][0]:
                row.append(name)
                break
        else:
            rows.append([name])
    return chosen, spans, rows


def output_spans(strip: Strip, outputs):
    """Span of the contacts of each output, or None where both need a row above the strip and they overlap."""
    nodes = strip.nodes()
    spans = {name: (min(nodes[name]), max(nodes[name])) for name in outputs}
    (a_left, a_right), (b_left, b_right) = spans.values()
    both = all(len(nodes[name]) > 1 for name in outputs)
    if both and a_left <= b_right and b_left <= a_right:
        return None
    return spans


class Gate:
    """Stacks from the VSS rail up: tap, latch nMOS, cross-coupling, pMOS and n-well tie, PC row,
    evaluation strip, output row and input rows."""

    def __init__(self, rules: Rules, spec, widths=None, tap="island", height=None, unbounded=False):
        if tap not in TAPS:
            raise LayoutError(f"unknown tap option {tap!r}; options: {', '.join(TAPS)}")
        self.rules, self.spec, self.tap = rules, spec, tap
        self.frame = frame(rules) if height is None else frame(rules, height)
        self.height = self.frame.height
        self.unbounded = unbounded
        self.widths = {key: round(value * 1000) for key, value in (widths or spec.widths).items()}
        self.drawing = Drawing()
        self.stack = []

    def r(self, name):
        return self.rules.nm(name)

    def draw(self):
        self.columns()
        self.rail_and_tap()
        self.latch_nmos()
        self.cross_coupling()
        self.pmos_and_tie()
        self.pc_row()
        self.evaluation()
        self.output_row()
        self.input_rows()
        self.pins()
        self.check_height()
        self.boundary()
        return self.drawing

    def snap(self, length):
        unit = round(self.rules.grid * 1000)
        return length // unit * unit

    def on_grid(self, length, step=1):
        return on_grid(self.rules, length, step)

    def note(self, name, bottom, top):
        self.stack.append((name, bottom, top))

    # choose the arrangement of the strip with the fewest rows, then the narrowest
    def columns(self):
        best, reasons = None, {}
        for index, sequence in enumerate(arrangements(self.spec.f, self.spec.dual, self.spec.outputs)):
            try:
                candidate = self.arrange(place(sequence, self.rules))
            except LayoutError as error:
                reasons.setdefault(str(error), index)
                continue
            cost = (candidate["channel_height"], candidate["width"], index)
            if best is None or cost < best[0]:
                best = (cost, candidate)
        if best is None:
            raise LayoutError(f"no arrangement of the evaluation networks of {self.spec.name} fits: " + "; ".join(reasons))
        for key, value in best[1].items():
            setattr(self, key, value)
        contact, enclosure = self.r("cont_size"), self.r("cont_activ_enclosure")
        self.strip_left = self.c[2] - contact // 2 - enclosure
        self.strip_right = self.c[6] + contact // 2 + enclosure

    def arrange(self, plan):
        """Place one arrangement across the cell: output contacts on tracks, the latch between them."""
        site, contact, enclosure = self.frame.site_width, self.r("cont_size"), self.r("cont_activ_enclosure")
        y, y_n = self.spec.outputs
        if output_spans(plan, self.spec.outputs) is None:
            raise LayoutError("the contacts of the two outputs interleave, and both need a row")
        first, last = plan.contacts(y)[0].x, plan.contacts(y_n)[-1].x
        if last <= first:
            raise LayoutError(f"the contacts of {y_n} do not end right of those of {y}")

        # put both pin contacts on signal tracks
        spread = last - first
        slack = -(-spread // site) * site - spread
        between = [column.x for column in plan.contacts("PC") if first < column.x < last]
        if slack and not between:
            raise LayoutError("no PC contact lies between the output contacts to take the slack")
        if slack:
            plan = plan.stretched(max(between), slack)
            last += slack

        # keep the strip, its poly pads and rows inside the cell edge
        margin = max(self.r("activ_space") // 2, contact // 2 + self.r("cont_poly_enclosure") + self.r("poly_space") // 2)
        offset = site // 2 - first
        while offset < margin:
            offset += site

        # centre the latch between the two output tracks, with its n-well the inset inside the cell
        pitch = contact + 2 * self.r("cont_gate_space") + self.r("gate_length")
        to_well = contact // 2 + enclosure + self.r("nwell_pactiv_enclosure")
        while (first + last) // 2 + offset - pitch - to_well < self.frame.well_inset:
            offset += site
        plan = plan.shifted(offset)
        x_y, x_y_n = first + offset, last + offset
        centre = self.snap((x_y + x_y_n) // 2)
        reach = pitch - contact // 2 - self.r("metal1_space") - self.r("via1_size") // 2 - self.r("via1_metal1_endcap")
        if x_y > centre - pitch + reach or x_y_n < centre + pitch - reach:
            raise LayoutError("the output tracks lie too far inside the latch columns")

        # size the cell in whole sites
        right = max(plan.width + offset + margin, centre + pitch + to_well + self.frame.well_inset, x_y_n + site // 2)
        sites = -(-right // site)
        if sites > MOST_SITES:
            raise LayoutError(f"the evaluation strip needs {sites} sites, more than the {MOST_SITES} a cell may have")
        width = sites * site
        tracks = self.frame.signal_tracks(width)
        input_tracks, input_spans, rows = pack_rows(plan, tracks, self.rules)
        joined = any(len(plan.contacts(name)) > 1 for name in self.spec.outputs)
        return {"plan": plan, "c": {2: centre - pitch, 4: centre, 6: centre + pitch},
                "g": {3: centre - pitch // 2, 5: centre + pitch // 2}, "output_tracks": {y: x_y, y_n: x_y_n},
                "width": width, "tracks": tracks, "input_tracks": input_tracks, "input_spans": input_spans,
                "row_lists": rows, "joined": joined,
                "channel_height": len(rows) * (self.r("via1_size") + 2 * self.r("via1_metal1_enclosure") + self.r("metal1_space"))
                + (self.r("metal1_width") + self.r("metal1_space") if joined else 0)}

    def contact_offset(self, width):
        """(count, distance from the strip's lower edge to its first contact) of a column of contacts."""
        size, space, enclosure = self.r("cont_size"), self.r("cont_space"), self.r("cont_activ_enclosure")
        count = (width - 2 * enclosure + space) // (size + space)
        if count < 1:
            raise LayoutError(f"a strip {width} nm wide has no room for a contact")
        span = count * size + (count - 1) * space
        return count, self.snap((width - span) // 2)

    def contacts(self, x, bottom, top):
        """Contacts in one column of a strip; returns the extent of the Metal1 over them."""
        size, space = self.r("cont_size"), self.r("cont_space")
        count, offset = self.contact_offset(top - bottom)
        span = count * size + (count - 1) * space
        first = bottom + offset
        for k in range(count):
            y = first + k * (size + space)
            self.drawing.add("Cont", x - size // 2, y, x + size // 2, y + size)
        endcap = self.r("metal1_endcap")
        return first - endcap, first + span + endcap

    def strip(self, left, right, bottom, width):
        top = bottom + width
        self.drawing.add("Activ", left, bottom, right, top)
        return top

    def gate_line(self, x, bottom, top):
        half = self.r("gate_length") // 2
        self.drawing.add("GatPoly", x - half, bottom, x + half, top)

    def metal1_column(self, x, bottom, top):
        half = self.r("metal1_width") // 2
        self.drawing.add("Metal1", x - half, bottom, x + half, top)

    def via1(self, x, y, metal1=True):
        """A Via1 with Metal1 and Metal2 landings; returns the Metal2 landing."""
        half = self.r("via1_size") // 2
        self.drawing.add("Via1", x - half, y - half, x + half, y + half)
        if metal1:
            side, cap = half + self.r("via1_metal1_enclosure"), half + self.r("via1_metal1_endcap")
            self.drawing.add("Metal1", x - side, y - cap, x + side, y + cap)
        side, cap = half + self.r("via1_metal2_enclosure"), half + self.r("via1_metal2_endcap")
        return db.Box(x - side, y - cap, x + side, y + cap)

    def tie(self, x, bottom):
        return draw_tie(self.drawing, self.rules, x, bottom)

    def rail_and_tap(self):
        half_rail = self.frame.half_rail
        self.drawing.add("Metal1", 0, -half_rail, self.width, half_rail)
        self.note("VSS rail", -half_rail, half_rail)
        if self.tap == "strip":
            self.tap_strip()

    def substrate_tap(self, box):
        self.ptap = box
        return mark_substrate_tap(self.drawing, self.rules, box, self.width)

    def tap_strip(self):
        # a p+ tie along the rail, wholly inside the cell
        size, enclosure = self.r("cont_size"), self.r("cont_activ_enclosure")
        bottom = self.r("psd_space") // 2 + self.r("psd_ptap_enclosure")
        box = db.Box(bottom, bottom, self.width - bottom, bottom + size + 2 * enclosure)
        self.drawing.add("Activ", box.left, box.bottom, box.right, box.top)
        middle = box.center().y
        for x in self.tracks:
            self.drawing.add("Cont", x - size // 2, middle - size // 2, x + size // 2, middle + size // 2)
        self.drawing.add("Metal1", 0, 0, self.width, middle + size // 2 + self.r("metal1_endcap"))
        implant = self.substrate_tap(box)
        self.note("p+ tie strip", box.bottom, implant.top)
        self.tap_top = (box.top, implant.top)

    def latch_nmos(self):
        width = self.widths["latch_n"]
        _, offset = self.contact_offset(width)

        # clear the rail with the drain contacts, and the cell edge with the gate ends
        bottom = max(self.frame.half_rail + self.r("metal1_space") + self.r("metal1_endcap") - offset,
                     self.r("poly_space") // 2 + self.r("poly_endcap"))
        if self.tap == "strip":
            box_top, implant_top = self.tap_top
            bottom = max(bottom, implant_top + self.r("psd_ngate_space"), box_top + self.r("activ_space"))
        bottom = self.on_grid(bottom)
        top = self.strip(self.strip_left, self.strip_right, bottom, width)
        self.latch_n = (bottom, top)
        low, high = self.contacts(self.c[2], bottom, top)
        self.n_metal = (low, high)
        self.contacts(self.c[4], bottom, top)
        self.contacts(self.c[6], bottom, top)
        self.metal1_column(self.c[4], -self.frame.half_rail, high)
        self.note("latch nMOS", bottom, top)
        if self.tap == "island":
            self.tap_island()

    def tap_island(self):
        # a p+ tie beside the latch nMOS, fed from the rail by a Metal1 stub
        side = self.r("cont_size") + 2 * self.r("cont_activ_enclosure")
        right = self.strip_left - max(self.r("activ_space"), self.r("psd_ptap_enclosure") + self.r("psd_nactiv_space"))
        box = self.tie(right - side // 2, self.latch_n[0])
        self.substrate_tap(box)
        self.metal1_column(box.center().x, -self.frame.half_rail, box.center().y + self.r("cont_size") // 2 + self.r("metal1_endcap"))

    def cross_coupling(self):
        """Each latch gate line turns into an arm with a contact, wired to the opposite drain column."""
        contact, poly, space = self.r("cont_size"), self.r("cont_poly_enclosure"), self.r("metal1_space")
        half_metal, endcap = self.r("metal1_width") // 2, self.r("metal1_endcap")
        half_gate = self.r("gate_length") // 2

        # the Y_N wire to the gates of the Y side, MN1 and MP1
        low = max(self.latch_n[1] + self.r("poly_cont_activ_space"), self.n_metal[1] + space + endcap)
        left = self.c[2] + half_metal + space
        self.drawing.add("GatPoly", self.g[3] - half_gate, low - poly, left + contact + poly, low + contact + poly)
        self.drawing.add("Cont", left, low, left + contact, low + contact)
        self.drawing.add("Metal1", left, low - endcap, self.c[6] + half_metal, low + contact + endcap)
        arm_top = low + contact + poly

        # the Y wire to the gates of the Y_N side, MN2 and MP2
        high = arm_top + self.r("poly_space") + poly
        right = self.c[6] - half_metal - space
        self.drawing.add("GatPoly", right - contact - poly, high - poly, self.g[5] + half_gate, high + contact + poly)
        self.drawing.add("Cont", right - contact, high, right, high + contact)
        self.drawing.add("Metal1", self.c[2] - half_metal, high - endcap, right, high + contact + endcap)
        if min(right - contact - poly - (self.g[3] + half_gate), self.g[5] - half_gate - (left + contact + poly)) < self.r("poly_space"):
            raise LayoutError("the cross-coupling arms come too close to the gate lines")
        self.coupling_top = (high + contact, high + contact + poly, high + contact + endcap)
        self.note("cross-coupling", self.latch_n[1], high + contact + poly)

    def pmos_and_tie(self):
        contact_top, arm_top, wire_top = self.coupling_top
        _, offset = self.contact_offset(self.widths["latch_p"])
        bottom = max(contact_top + self.r("poly_cont_activ_space"), arm_top + self.r("poly_activ_space"),
                     self.latch_n[1] + self.r("nwell_nactiv_space") + self.r("nwell_pactiv_enclosure"),
                     wire_top + self.r("metal1_space") + self.r("metal1_endcap") - offset)
        top = self.strip(self.strip_left, self.strip_right, bottom, self.widths["latch_p"])
        self.latch_p = (bottom, top)
        low, high = self.contacts(self.c[2], bottom, top)
        self.contacts(self.c[4], bottom, top)
        self.contacts(self.c[6], bottom, top)
        self.p_metal = (low, high)
        self.note("latch pMOS", bottom, top)

        # join the drains of both latch strips
        for x in (self.c[2], self.c[6]):
            self.metal1_column(x, self.n_metal[0], high)

        endcap = self.r("poly_endcap")
        for x in self.g.values():
            self.gate_line(x, self.latch_n[0] - endcap, top + endcap)
        psd_low, psd_high = bottom - self.r("psd_pgate_enclosure"), top + self.r("psd_pgate_enclosure")
        enclosure = self.r("psd_pactiv_enclosure")
        self.drawing.add("pSD", self.strip_left - enclosure, psd_low, self.strip_right + enclosure, psd_high)
        if psd_low - self.latch_n[1] < self.r("psd_ngate_space"):
            raise LayoutError("the pMOS implant comes too close to the latch nMOS gates")

        # tie the well to PC with an n+ tap above the pMOS
        tie_bottom = max(psd_high + self.r("psd_ntap_space"), top + endcap + self.r("poly_activ_space"))
        self.ntap = self.tie(self.c[4], tie_bottom)
        self.drawing.text("TEXT", WELL_NET, self.ntap.center().x, self.ntap.center().y)
        self.note("n-well tie", tie_bottom, self.ntap.top)

        well = self.r("nwell_pactiv_enclosure"), self.r("nwell_ntap_enclosure")
        self.well = (min(self.strip_left - well[0], self.ntap.left - well[1]), bottom - well[0],
                     max(self.strip_right + well[0], self.ntap.right + well[1]), self.ntap.top + well[1])
        self.drawing.add("NWell", *self.well)
        inset = self.frame.well_inset
        if min(self.well[0], self.well[1]) < inset or self.width - self.well[2] < inset:
            raise LayoutError(f"the n-well {self.well} comes closer than {inset} nm to the cell edge")

    def pc_row(self):
        """PC joins the pMOS sources, the n-well tie, the evaluation drains and the riser on one Metal1 row."""
        middle = self.ntap.center().y
        half = self.r("via1_size") // 2 + self.r("via1_metal1_enclosure")
        self.metal1_column(self.c[4], self.p_metal[0], middle)

        # choose the riser track nearest the latch's PC column
        taken = set(self.output_tracks.values())
        self.pc_track = min((t for t in self.tracks if t not in taken), key=lambda t: (abs(t - self.c[4]), t))
        xs = [self.c[4], self.pc_track] + [column.x for column in self.plan.contacts("PC")]
        cap = self.r("via1_size") // 2 + self.r("via1_metal1_endcap")
        self.pc_row_box = db.Box(min(xs) - cap, middle - half, max(xs) + cap, middle + half)
        self.drawing.add("Metal1", self.pc_row_box.left, self.pc_row_box.bottom, self.pc_row_box.right, self.pc_row_box.top)
        self.note("PC row", self.pc_row_box.bottom, self.pc_row_box.top)

    def evaluation(self):
        width = self.widths["eval"]
        endcap = self.r("poly_endcap")
        bottom = max(self.well[3] + self.r("nwell_nactiv_space"), self.ntap.top + endcap + self.r("poly_activ_space"))
        left = self.plan.columns[0].x - self.r("cont_size") // 2 - self.r("cont_activ_enclosure")
        right = self.plan.columns[-1].x + self.r("cont_size") // 2 + self.r("cont_activ_enclosure")
        top = self.strip(left, right, bottom, width)
        self.eval = (bottom, top)
        self.note("evaluation strip", bottom, top)

        # contacts: PC drops into its row, and each output's pin contact reaches down for its Via1
        area = self.r("metal1_area") * 1000
        half = self.r("metal1_width") // 2
        pins = set(self.output_tracks.values())
        floor = self.pc_row_box.top + self.r("metal1_space")
        self.metal_tops = {}
        for column in self.plan.contacts():
            low, high = self.contacts(column.x, bottom, top)
            if column.name == "PC":
                low = self.pc_row_box.bottom
            elif column.x in pins:
                low = floor
            else:
                short = -(-area // (2 * half)) - (high - low)
                if short > 0:
                    high += self.on_grid(short)
            self.metal1_column(column.x, low, high)
            self.metal_tops[column.x] = (low, high)
        self.eval_metal_top = max(high for _, high in self.metal_tops.values())

        for column in self.plan.gates():
            self.gate_line(column.x, bottom - endcap, top + endcap)

    def output_row(self):
        """One Metal1 row above the strip joins the contacts of an output that has more than one."""
        self.row_floor = self.eval_metal_top + self.r("metal1_space")
        nodes = self.plan.nodes()
        joined = [name for name in self.spec.outputs if len(nodes[name]) > 1]
        if not joined:
            return
        bottom, height = self.row_floor, self.r("metal1_width")
        half = self.r("metal1_width") // 2
        for name in joined:
            xs = nodes[name]
            self.drawing.add("Metal1", min(xs) - half, bottom, max(xs) + half, bottom + height)
            for x in xs:
                self.metal1_column(x, self.metal_tops[x][1] - half, bottom + height)
        self.note("output row", bottom, bottom + height)
        self.row_floor = bottom + height + self.r("metal1_space")

    def input_rows(self):
        """Each input gets a Metal1 row; its gates rise on poly to a contact in that row."""
        contact, poly, space = self.r("cont_size"), self.r("cont_poly_enclosure"), self.r("metal1_space")
        row_height = self.r("via1_size") + 2 * self.r("via1_metal1_enclosure")
        gates = {}
        for column in self.plan.gates():
            gates.setdefault(column.name, []).append(column.x)
        spans, rows = self.input_spans, self.row_lists

        # draw each row with its poly contacts and pin via
        bottom = max(self.row_floor, self.eval[1] + self.r("poly_cont_activ_space") - (row_height - contact) // 2)
        bottom = self.on_grid(bottom)
        self.input_vias = {}
        half_gate = self.r("gate_length") // 2
        for index, row in enumerate(rows):
            low = bottom + index * (row_height + space)
            middle = low + row_height // 2
            for name in row:
                left, right = spans[name]
                self.drawing.add("Metal1", left, low, right, low + row_height)
                for x in gates[name]:
                    self.drawing.add("GatPoly", x - half_gate, self.eval[1], x + half_gate, middle)
                    self.drawing.add("GatPoly", x - contact // 2 - poly, middle - contact // 2 - poly,
                                     x + contact // 2 + poly, middle + contact // 2 + poly)
                    self.drawing.add("Cont", x - contact // 2, middle - contact // 2, x + contact // 2, middle + contact // 2)
                self.input_vias[name] = (self.input_tracks[name], middle)
            self.note(f"input row {index + 1} ({', '.join(row)})", low, low + row_height)

    def pins(self):
        metal2_endcap, half_via = self.r("via1_metal2_endcap"), self.r("via1_size") // 2
        width, area = self.r("metal2_width"), self.r("metal2_area") * 1000
        half = width // 2
        length = self.on_grid(-(-area // width))
        reach = half_via + metal2_endcap
        ceiling = None if self.unbounded else self.height - self.r("metal2_space") // 2

        # inputs: a Metal2 pin on its track, down from the via on its row unless another pin lies below
        below = {self.output_tracks[name]: self.metal_tops[self.output_tracks[name]][0] + 2 * reach
                 for name in self.spec.outputs}
        below[self.pc_track] = self.pc_row_box.center().y + reach
        for name, (track, y) in self.input_vias.items():
            self.via1(track, y, metal1=False)
            top = y + reach
            bottom = top - max(length, 2 * reach)
            if track in below and bottom - below[track] < self.r("metal2_space"):
                bottom = y - reach
                top = bottom + max(length, 2 * reach)
                if ceiling is not None and top > ceiling:
                    raise LayoutError(f"the pin of {name} has no room on its track")
            self.drawing.pin(name, "Metal2", db.Box(track - half, bottom, track + half, top),
                             self.spec.port(name).direction.upper())

        # outputs: a Metal2 pin from the latch drain column up to the output's contact on its track
        y_p = (self.p_metal[0] + self.p_metal[1]) // 2
        cap = half_via + self.r("via1_metal1_endcap")
        for name, column in ((self.spec.outputs[0], self.c[2]), (self.spec.outputs[1], self.c[6])):
            track = self.output_tracks[name]
            self.via1(track, y_p)
            self.drawing.add("Metal1", min(track - cap, column), y_p - cap, max(track + cap, column), y_p + cap)
            y_e = self.metal_tops[track][0] + cap
            self.via1(track, y_e)
            self.drawing.pin(name, "Metal2", db.Box(track - half, y_p - reach, track + half, y_e + reach),
                             self.spec.port(name).direction.upper())

        # PC: a riser over every PC track position, down to the PC row
        via2_cap = self.r("via2_size") // 2 + self.r("via2_metal2_endcap")
        y_row = self.pc_row_box.center().y
        self.via1(self.pc_track, y_row, metal1=False)
        low = min(self.frame.pc_tracks[0] - via2_cap, y_row - reach)
        high = max(self.frame.pc_tracks[-1] + via2_cap, y_row + reach)
        riser = db.Box(self.pc_track - half, low, self.pc_track + half, high)
        self.drawing.pin("PC", "Metal2", riser, "INPUT", "CLOCK")

        # VSS: the rail
        half_rail = self.frame.half_rail
        self.drawing.pin("VSS", "Metal1", db.Box(0, -half_rail, self.width, half_rail), "INOUT", "GROUND")

    def boundary(self):
        self.drawing.add("prBoundary", 0, 0, self.width, self.height)

    def needed_height(self):
        """The lowest frame height that holds every shape, half a space from the top edge."""
        needed = 0
        for layer, space in (("Metal1", "metal1_space"), ("Metal2", "metal2_space"), ("GatPoly", "poly_space"),
                             ("Activ", "activ_space"), ("NWell", "nwell_space_other_net")):
            region = self.drawing.region(layer)
            if not region.is_empty():
                needed = max(needed, region.bbox().top + self.r(space) // 2)
        return needed

    def check_height(self):
        if self.unbounded:
            return
        needed = self.needed_height()
        if needed > self.height:
            raise LayoutError(f"the gate needs {needed} nm, more than the frame height {self.height} nm")


def draw(layout: db.Layout, cell: db.Cell, rules: Rules, spec, widths=None) -> Drawing:
    drawing = Gate(rules, spec, widths).draw()
    drawing.write(layout, cell, rules)
    return drawing
