"""Layout of a PFAL gate"""

import dataclasses

import klayout.db as db

from glideramp.frame import frame
from glideramp.rules import Rules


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
    """Shapes in nm by layer name, and the pins that carry labels."""

    shapes: dict = dataclasses.field(default_factory=dict)
    pins: list = dataclasses.field(default_factory=list)

    def add(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} box ({x1}, {y1}; {x2}, {y2})")
        self.shapes.setdefault(layer, db.Region()).insert(db.Box(x1, y1, x2, y2))

    def pin(self, name, layer, box, direction, use="SIGNAL"):
        self.add(layer, box.left, box.bottom, box.right, box.top)
        self.pins.append(Pin(name, layer, box, direction, use))

    def region(self, layer):
        return self.shapes.get(layer, db.Region()).merged()

    def write(self, layout, cell, rules):
        for name, region in self.shapes.items():
            cell.shapes(layout.layer(*rules.layer(name))).insert(region.merged())
        for pin in self.pins:
            cell.shapes(layout.layer(*rules.layer(f"{pin.layer}_pin"))).insert(pin.box)
            cell.shapes(layout.layer(*rules.layer(f"{pin.layer}_label"))).insert(db.Text(pin.name, pin.box.center().x, pin.box.center().y))


def single(network, side):
    if len(network) != 1 or len(network[0]) != 1:
        raise LayoutError(f"the {side} network has more than one device; only one-device networks are drawn so far")
    return network[0][0]


class Gate:
    """Stacks from the VSS rail up: tap, latch nMOS, cross-coupling, pMOS with the n-well tie, evaluation nMOS."""

    def __init__(self, rules: Rules, spec, widths=None):
        self.rules, self.spec, self.frame = rules, spec, frame(rules)
        self.widths = {key: round(value * 1000) for key, value in (widths or spec.widths).items()}
        self.true_input = single(spec.f, "f")
        self.complement_input = single(spec.dual, "dual")
        self.drawing = Drawing()

    def r(self, name):
        return self.rules.nm(name)

    def draw(self):
        self.columns()
        self.rail_and_tap()
        self.latch_nmos()
        self.cross_coupling()
        self.pmos_and_tie()
        self.evaluation()
        self.check_height()
        self.pins()
        self.boundary()
        return self.drawing

    # columns of contacts and gates, shared by every strip
    def columns(self):
        contact, gap, length = self.r("cont_size"), self.r("cont_gate_space"), self.r("gate_length")
        pitch = contact + 2 * gap + length
        centre = self.frame.width // 2
        self.c = {2: centre - pitch, 4: centre, 6: centre + pitch}
        self.g = {3: centre - pitch // 2, 5: centre + pitch // 2}
        enclosure = self.r("cont_activ_enclosure")
        self.strip_left = self.c[2] - contact // 2 - enclosure
        self.strip_right = self.c[6] + contact // 2 + enclosure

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

    def strip(self, bottom, width):
        top = bottom + width
        self.drawing.add("Activ", self.strip_left, bottom, self.strip_right, top)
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
            cap = half + self.r("via1_metal1_endcap")
            self.drawing.add("Metal1", x - cap, y - cap, x + cap, y + cap)
        cap = half + self.r("via1_metal2_endcap")
        return db.Box(x - cap, y - cap, x + cap, y + cap)

    def rail_and_tap(self):
        width, half_rail = self.frame.width, self.frame.rail_width // 2
        self.drawing.add("Metal1", 0, -half_rail, width, half_rail)
        size, enclosure = self.r("cont_size"), self.r("cont_activ_enclosure")
        half_tap = size // 2 + enclosure
        self.drawing.add("Activ", 0, -half_tap, width, half_tap)
        margin = self.r("psd_ptap_enclosure")
        self.drawing.add("pSD", -margin, -half_tap - margin, width + margin, half_tap + margin)
        for x in self.frame.signal_tracks:
            self.drawing.add("Cont", x - size // 2, -size // 2, x + size // 2, size // 2)
        self.psd_tap_top = half_tap + margin
        self.tap_top = half_tap

    def latch_nmos(self):
        # keep the tap's pSD off the nMOS gates (pSD.j)
        bottom = max(self.psd_tap_top + self.r("psd_ngate_space"), self.tap_top + self.r("activ_space"))
        top = self.strip(bottom, self.widths["latch_n"])
        self.latch_n = (bottom, top)
        low, high = self.contacts(self.c[2], bottom, top)
        if low - self.frame.rail_width // 2 < self.r("metal1_space"):
            raise LayoutError("the latch nMOS contacts come too close to the VSS rail")
        self.n_metal = (low, high)
        self.contacts(self.c[4], bottom, top)
        self.contacts(self.c[6], bottom, top)
        self.metal1_column(self.c[4], -self.frame.rail_width // 2, high)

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

    def pmos_and_tie(self):
        contact_top, arm_top, wire_top = self.coupling_top
        _, offset = self.contact_offset(self.widths["latch_p"])
        bottom = max(contact_top + self.r("poly_cont_activ_space"), arm_top + self.r("poly_activ_space"),
                     self.latch_n[1] + self.r("nwell_nactiv_space") + self.r("nwell_pactiv_enclosure"),
                     wire_top + self.r("metal1_space") + self.r("metal1_endcap") - offset)
        top = self.strip(bottom, self.widths["latch_p"])
        self.latch_p = (bottom, top)
        low, high = self.contacts(self.c[2], bottom, top)
        self.contacts(self.c[4], bottom, top)
        self.contacts(self.c[6], bottom, top)
        self.p_metal = (low, high)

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
        size, activ_enclosure = self.r("cont_size"), self.r("cont_activ_enclosure")
        tie_bottom = max(psd_high + self.r("psd_ntap_space"), top + endcap + self.r("poly_activ_space"))
        side = size + 2 * activ_enclosure
        tie_height = self.on_grid(max(side, -(-self.r("activ_area") * 1000 // side)), step=2)
        x = self.c[4]
        self.drawing.add("Activ", x - side // 2, tie_bottom, x + side // 2, tie_bottom + tie_height)
        middle = tie_bottom + tie_height // 2
        self.drawing.add("Cont", x - size // 2, middle - size // 2, x + size // 2, middle + size // 2)
        self.tie = (tie_bottom, tie_bottom + tie_height, x - side // 2, x + side // 2)

        well = self.r("nwell_pactiv_enclosure"), self.r("nwell_ntap_enclosure")
        self.well = (min(self.strip_left - well[0], self.tie[2] - well[1]), bottom - well[0],
                     max(self.strip_right + well[0], self.tie[3] + well[1]), self.tie[1] + well[1])
        self.drawing.add("NWell", *self.well)
        inset = self.frame.well_inset
        if min(self.well[0], self.well[1]) < inset or min(self.frame.width - self.well[2], self.frame.height - self.well[3]) < inset:
            raise LayoutError(f"the n-well {self.well} comes closer than {inset} nm to the cell edge")

    def snap(self, length):
        unit = round(self.rules.grid * 1000)
        return length // unit * unit

    def on_grid(self, length, step=1):
        unit = step * round(self.rules.grid * 1000)
        return -(-length // unit) * unit

    def evaluation(self):
        bottom = max(self.well[3] + self.r("nwell_nactiv_space"), self.tie[1] + self.r("poly_endcap") + self.r("poly_activ_space"))
        top = self.strip(bottom, self.widths["eval"])
        self.eval = (bottom, top)
        low, high = self.contacts(self.c[2], bottom, top)
        self.contacts(self.c[4], bottom, top)
        self.contacts(self.c[6], bottom, top)
        self.e_metal = (low, high)
        for x in (self.c[2], self.c[6]):
            self.metal1_column(x, low, high)

        # PC joins the pMOS sources, the well tie and the evaluation drains
        self.metal1_column(self.c[4], self.p_metal[0], high)

        # input contacts above the strip, one per gate line
        contact, poly, endcap = self.r("cont_size"), self.r("cont_poly_enclosure"), self.r("poly_endcap")
        low_contact = max(top + self.r("poly_cont_activ_space"), high + self.r("metal1_space"))
        self.inputs = {}
        for x, name in ((self.g[3], self.true_input), (self.g[5], self.complement_input)):
            self.gate_line(x, bottom - endcap, top + endcap)
            self.drawing.add("GatPoly", x - contact // 2 - poly, low_contact - poly, x + contact // 2 + poly, low_contact + contact + poly)
            self.drawing.add("Cont", x - contact // 2, low_contact, x + contact // 2, low_contact + contact)
            self.inputs[name] = (x, low_contact + contact // 2)
        self.input_pads(low_contact)

    def input_pads(self, low_contact):
        """Metal1 pads that join each input contact to a Via1 on the nearest signal track."""
        contact, space, half_via = self.r("cont_size"), self.r("metal1_space"), self.r("via1_size") // 2
        endcap, area = self.r("via1_metal1_endcap"), self.r("metal1_area") * 1000
        tracks = self.frame.signal_tracks
        self.input_vias = {}
        pads = []
        for name, (x, y) in self.inputs.items():
            track = min(tracks, key=lambda t: abs(t - x))
            left = min(x - contact // 2, track - half_via - endcap)
            right = max(x + contact // 2, track + half_via + endcap)
            pads.append([name, track, left, right])

        # part the two pads by the Metal1 space
        (_, _, _, right_first), (_, _, left_second, _) = pads
        if left_second - right_first < space:
            raise LayoutError("the input pads come too close")

        # a pad must clear the drain columns of the strip below
        column_top = self.e_metal[1]
        for name, track, left, right in pads:
            bottom = max(low_contact + contact // 2 - half_via - endcap, column_top + space)
            height = self.on_grid(max(2 * (half_via + endcap), -(-area // (right - left))), step=2)
            top = bottom + height
            if low_contact < bottom or low_contact + contact > top:
                raise LayoutError(f"the pad of {name} does not cover its contact")
            y = (bottom + top) // 2
            self.drawing.add("Metal1", left, bottom, right, top)
            self.input_vias[name] = (track, y, bottom, top)

    def pins(self):
        metal2_endcap, half_via = self.r("via1_metal2_endcap"), self.r("via1_size") // 2
        width, area = self.r("metal2_width"), self.r("metal2_area") * 1000
        half = width // 2
        ceiling = self.frame.height - self.r("metal2_space") // 2
        length = self.on_grid(-(-area // width))

        # inputs: a Metal2 pin on the track above each pad
        for name, (track, y, _, _) in self.input_vias.items():
            self.via1(track, y, metal1=False)
            top, bottom = ceiling, min(ceiling - length, y - half_via - metal2_endcap)
            if top < y + half_via + metal2_endcap:
                raise LayoutError(f"the pin of {name} does not cover its via")
            self.drawing.pin(name, "Metal2", db.Box(track - half, bottom, track + half, top), "INPUT")

        # outputs: a Metal2 pin that joins the pMOS drain and the evaluation drain
        tracks = self.frame.signal_tracks
        output_tracks = {}
        for name, x, toward in ((self.spec.outputs[0], self.c[2], -1), (self.spec.outputs[1], self.c[6], 1)):
            track = min((t for t in tracks if (t - x) * toward > 0), key=lambda t: abs(t - x))
            output_tracks[name] = track
            ends = []
            for low, high in (self.p_metal, self.e_metal):
                y = (low + high) // 2
                self.via1(track, y)
                cap = half_via + self.r("via1_metal1_endcap")
                self.drawing.add("Metal1", min(track - cap, x), y - cap, max(track + cap, x), y + cap)
                ends.append(y)
            self.drawing.pin(name, "Metal2", db.Box(track - half, ends[0] - half_via - metal2_endcap,
                                                   track + half, ends[1] + half_via + metal2_endcap), "OUTPUT")

        # PC: a riser over every PC track position, fed from the PC column between the pMOS and the evaluation strip
        pc_track = min((t for t in tracks if t > self.c[4] and t not in output_tracks.values()), key=lambda t: t - self.c[4])
        via2_cap = self.r("via2_size") // 2 + self.r("via2_metal2_endcap")
        riser_low, riser_high = self.frame.pc_tracks[0] - via2_cap, self.frame.pc_tracks[-1] + via2_cap
        cap, space = half_via + self.r("via1_metal1_endcap"), self.r("metal1_space")

        # keep the feed's pad clear of the drain columns and pads of Y_N above and below it
        below = max(self.p_metal[1], (self.p_metal[0] + self.p_metal[1]) // 2 + cap)
        lowest = max(riser_low + half_via + metal2_endcap, below + space + cap)
        highest = min(riser_high - half_via - metal2_endcap, self.e_metal[0] - space - cap)
        if lowest > highest:
            raise LayoutError("the PC feed has no room between the pMOS and the evaluation strip")
        y = self.snap(min(highest, max(lowest, (self.tie[1] + self.eval[0]) // 2)))
        self.via1(pc_track, y)
        self.drawing.add("Metal1", self.c[4] - self.r("metal1_width") // 2, y - cap, pc_track + cap, y + cap)
        riser = db.Box(pc_track - half, riser_low, pc_track + half, riser_high)
        if any(pin.box.enlarged(0, self.r("metal2_space") - 1).touches(riser) for pin in self.drawing.pins):
            raise LayoutError("the PC riser comes too close to a signal pin")
        self.drawing.pin("PC", "Metal2", riser, "INPUT", "CLOCK")

        # VSS: the rail
        half_rail = self.frame.rail_width // 2
        self.drawing.pin("VSS", "Metal1", db.Box(0, -half_rail, self.frame.width, half_rail), "INOUT", "GROUND")

    def boundary(self):
        self.drawing.add("prBoundary", 0, 0, self.frame.width, self.frame.height)

    def check_height(self):
        top = max(box.top for layer in ("Metal1", "GatPoly", "Activ") for box in [self.drawing.region(layer).bbox()])
        half_space = max(self.r("metal1_space"), self.r("poly_space"), self.r("activ_space")) // 2
        if top + half_space > self.frame.height:
            raise LayoutError(f"the gate needs {top + half_space} nm, more than the frame height {self.frame.height} nm")


def draw(layout: db.Layout, cell: db.Cell, rules: Rules, spec, widths=None) -> Drawing:
    drawing = Gate(rules, spec, widths).draw()
    drawing.write(layout, cell, rules)
    return drawing
