"""Placement and channel wiring"""

from dataclasses import dataclass, field

import klayout.db as db

# GDS layers of sky130
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

# Sizes in nm
DIFF_GAP = 270
GROUP_GAP = 400
WELL_GAP = 700
STUB = 260
VIA1 = 150
VIA1_REACH = 160
VIA2 = 200
TRACK = 280
# Tracks are 0.46 um apart rather than the least 0.42, so that the via pads of stubs that come from both sides
# onto neighbouring tracks keep the first-metal spacing.
TRACK_PITCH = 460
TRACK_END = 200
EDGE_TO_TRACK = 300
INNER_TRACK = 210  # beside a rail, from the row's edge into the row
RAIL_GAP = 500
LEAST_CHANNEL = 1000
TRUNK = 370
TRUNK_PITCH = 700
MARGIN = 130
TAP_INSET = 200
WELL_OVER_TAP = 180
IMPLANT_OVER_TAP = 130
TAP = 290
CONTACT = 170
CONTACT_PITCH = 480
RAIL = 330
LI_OVER_CONTACT = 80


class PlacementError(Exception):
    pass


@dataclass
class Unit:
    """One drawn transistor: a unit of a device or a dummy, with the net on each terminal."""

    name: str
    cell: str
    pins: dict
    dummy: bool = False


@dataclass
class Row:
    name: str
    gates: str  # "up" or "down"
    groups: list  # lists of Unit; the groups of an n row and a p row may share one row
    placed: list = field(default_factory=list)  # (Unit, trans, Shape, group number)


@dataclass
class Shape:
    """A device cell's boxes, in the coordinates where it is used."""

    diff: db.Box
    channel: db.Box  # poly over diffusion
    poly: db.Box
    npc: db.Box
    gate: db.Box  # the gate contact's first metal
    drain: db.Box
    source: db.Box
    well: db.Box
    implant: tuple  # (layer name, box)

    def moved(self, trans):
        boxes = (self.diff, self.channel, self.poly, self.npc, self.gate, self.drain, self.source, self.well)
        return Shape(*(trans * box if not box.empty() else db.Box() for box in boxes), (self.implant[0], trans * self.implant[1]))


@dataclass
class Pin:
    net: str
    x: int
    edge: int  # where the stub leaves the terminal
    side: str  # "below" or "above" the channel
    length: int = 0  # of the terminal, away from the channel
    row: object = None


@dataclass
class Channel:
    first: int = 0  # y of track 0
    step: int = TRACK_PITCH
    pins: list = field(default_factory=list)
    rail_below: str = ""
    rail_above: str = ""
    tracks: dict = field(default_factory=dict)  # key: index
    spans: dict = field(default_factory=dict)  # key: (x0, x1)
    count: int = 0  # tracks, or beside a rail those between the row and the rail
    split: set = field(default_factory=set)  # nets with a track for each side

    def key(self, pin):
        """A track key: (net, side) for a net split in two, else (net, "")."""
        return (pin.net, pin.side if pin.net in self.split else "")

    def keys(self, net):
        return [key for key in self.tracks if key[0] == net]

    def track_y(self, key):
        return self.first + self.tracks[key] * self.step

    def to_rail(self, pin):
        return (pin.side == "above" and pin.net == self.rail_below) or (pin.side == "below" and pin.net == self.rail_above)


def cell_shape(cell):
    """Find the diffusion, gate, terminals, well and implant of a transistor drawn by Magic."""
    layout = cell.layout()

    def boxes(name):
        index = layout.find_layer(*LAYERS[name])
        return [] if index is None else [shape.bbox() for shape in cell.shapes(index).each()]

    def union(found):
        total = db.Box()
        for box in found:
            total += box
        return total

    diff = union(boxes("diff"))
    channel = union(boxes("poly")) & diff
    center = channel.center().x
    metal = boxes("met1")
    pads = [box for box in metal if not box.overlaps(diff)]
    strips = [box for box in metal if box.overlaps(diff)]
    drains = [box for box in strips if box.center().x < center]
    sources = [box for box in strips if box.center().x > center]
    if len(pads) != 1 or len(drains) != 1 or len(sources) != 1:
        raise PlacementError(f"cell {cell.name} does not look like one transistor with a gate contact on one side")
    implant = "psdm" if boxes("psdm") else "nsdm"
    return Shape(diff, channel, union(boxes("poly")), union(boxes("npc")), pads[0], drains[0], sources[0],
                 union(boxes("nwell")), (implant, union(boxes(implant))))


def shareable(left, right):
    """How far right may overlap left, both as placed side by side, so that they share a drain or source; else None."""
    overlap = left.diff.right - left.channel.right
    if (left.implant[0] != right.implant[0] or left.diff.height() != right.diff.height()
            or right.channel.left - right.diff.left != overlap):
        return None
    shift = left.diff.right - overlap - right.diff.left
    # Gates must keep their spacing, while the npc of two gate contacts may merge.
    for name, least, merges in (("poly", 210, False), ("gate", 140, False), ("npc", 270, True)):
        near, far = getattr(left, name), getattr(right, name).moved(shift, 0)
        gap = far.left - near.right
        if not near.empty() and not far.empty() and gap < least and not (merges and gap < 0):
            return None
    return overlap


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def via1(self, x, y):
        self.centred("via1", x, y, VIA1, VIA1)
        self.centred("met1", x, y, STUB, 2 * VIA1_REACH)
        self.centred("met2", x, y, 2 * VIA1_REACH, TRACK)

    def via2(self, x, y):
        self.centred("via2", x, y, VIA2, VIA2)
        self.centred("met2", x, y, TRUNK, TRACK)
        self.centred("met3", x, y, TRUNK, TRUNK)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, x, y))


def constraints(channel, trunks):
    """The x span of each track key, and for each key the keys whose tracks must lie under it."""
    routed = [pin for pin in channel.pins if not channel.to_rail(pin)]
    spans = {}
    for pin in routed:
        key = channel.key(pin)
        low, high = spans.get(key, (pin.x, pin.x))
        spans[key] = (min(low, pin.x), max(high, pin.x))
    for key, (low, high) in spans.items():
        if key[0] in trunks:
            spans[key] = (min(low, trunks[key[0]]), max(high, trunks[key[0]]))
    under = {key: set() for key in spans}
    for low in routed:
        for high in routed:
            if (low.side == "below" and high.side == "above" and channel.key(low) != channel.key(high)
                    and abs(low.x - high.x) < STUB + 140):
                under[channel.key(high)].add(channel.key(low))
    return spans, under


def ordered(spans, under):
    """The keys, each after those that must lie under it; None if stubs from both sides would cross."""
    order, pending = [], sorted(spans, key=lambda key: spans[key])
    while pending:
        ready = [key for key in pending if under[key] <= set(order)]
        if not ready:
            return None
        order.append(ready[0])
        pending.remove(ready[0])
    return order


def assign_tracks(channel, trunks):
    """Give each key of the channel a track, packed from the left edge."""
    spans, under = constraints(channel, trunks)
    order = ordered(spans, under)
    if order is None:
        raise PlacementError(f"stubs of {', '.join(sorted(key[0] for key in spans))} would cross in a channel")

    # Put each key on the lowest free track above those it must clear
    used = []
    for key in order:
        low, high = spans[key]
        index = max((channel.tracks[other] + 1 for other in under[key]), default=0)
        while index < len(used) and any(low < other_high + 2 * TRACK_END + 140 and other_low < high + 2 * TRACK_END + 140
                                         for other_low, other_high in used[index]):
            index += 1
        if index == len(used):
            used.append([])
        used[index].append((low, high))
        channel.tracks[key] = index
    channel.spans = spans
    channel.count = len(used)


def assign_rail_tracks(channel, trunks):
    """Give each key a track beside a rail, where the row's drains and sources face it.

    Track 0 runs over the row at INNER_TRACK from its edge, track 1 a pitch further in, and so on, as far as every
    terminal of the key still holds the via; negative tracks lie between the row and the rail. Keys that can go
    deepest are placed first, to leave the shallow tracks to short terminals.
    """
    spans, _ = constraints(channel, trunks)

    # Find how deep each key's shortest terminal lets it go
    reach = {}
    for pin in channel.pins:
        if not channel.to_rail(pin):
            depth = (pin.length - INNER_TRACK - VIA1_REACH) // TRACK_PITCH
            reach[channel.key(pin)] = min(reach.get(channel.key(pin), depth), depth)

    # Put each key on the deepest free track it reaches
    used = {}
    for key in sorted(spans, key=lambda key: (-reach[key], spans[key])):
        low, high = spans[key]
        level = reach[key]
        while any(low < other_high + 2 * TRACK_END + 140 and other_low < high + 2 * TRACK_END + 140
                  for other_low, other_high in used.get(level, [])):
            level -= 1
        used.setdefault(level, []).append((low, high))
        channel.tracks[key] = level
    channel.spans = spans
    channel.count = max([0, *(-level for level in used)])


def channel_height(channel):
    return max(LEAST_CHANNEL, 2 * EDGE_TO_TRACK + max(channel.count - 1, 0) * TRACK_PITCH)


def snap(value, grid=5):
    return int(round(value / grid)) * grid


class Floorplan:
    """Rows of transistors between a bottom and a top tap rail, with a wiring channel under, between and over them.

    A terminal is joined by a first-metal stub to a second-metal track in the channel beside it, and a net that
    lies in several channels, or on a rail, gets one third-metal trunk across them.
    """

    def __init__(self, layout, top, shapes, rows, rails=("VSS", "VDD")):
        self.drawing = Drawing(layout, top)
        self.layout, self.top = layout, top
        self.shapes, self.rows = shapes, rows
        self.low_rail, self.high_rail = rails
        self.channels = [Channel() for _ in range(len(rows) + 1)]
        self.channels[0].rail_below = self.low_rail
        self.channels[-1].rail_above = self.high_rail
        self.trunks = {}
        self._place_units()
        self._collect_pins()
        self._split_crossings()
        self._place_trunks()
        for index, channel in enumerate(self.channels):
            if self._beside_rail(index):
                assign_rail_tracks(channel, self.trunks)
            else:
                assign_tracks(channel, self.trunks)
        self._stack()

    # Placement

    def _place_units(self):
        widths = []
        for row in self.rows:
            x, row.placed, previous_well = 0, [], None
            for number, group in enumerate(row.groups):
                last = None  # (turned shape at x, net on its right)
                mirrors = []
                symmetric = all((unit.cell, unit.pins) == (other.cell, other.pins) for unit, other in zip(group, reversed(group)))
                for index, unit in enumerate(group):
                    shape = self.shapes[unit.cell]
                    well = not shape.well.empty()
                    if index == 0 and number > 0:
                        x += (WELL_GAP if well != previous_well else GROUP_GAP) - DIFF_GAP
                    previous_well = well

                    # Turn the unit to share a drain or source with the last, else mirror the right half of the
                    # group. A symmetric group's right half is always the mirror image of its left half.
                    partner = len(group) - 1 - index
                    if symmetric and partner < index:
                        choices = [not mirrors[partner]]
                    else:
                        choices = [index >= len(group) / 2, index < len(group) / 2]
                    mirror, overlap = choices[0], None
                    for choice in choices:
                        turned = shape.moved(db.Trans(self._orientation(choice, row)))
                        if last and unit.pins["S" if choice else "D"] == last[1]:
                            overlap = shareable(last[0], turned.moved(db.Trans(db.Vector(x - turned.diff.left, 0))))
                            if overlap is not None:
                                mirror = choice
                                break
                    mirrors.append(mirror)
                    turned = shape.moved(db.Trans(self._orientation(mirror, row)))
                    if overlap is not None:
                        x -= DIFF_GAP + overlap

                    # Line up the drains and sources of the row
                    anchor = turned.diff.bottom if row.gates == "up" else turned.diff.top
                    trans = db.Trans(self._orientation(mirror, row), db.Vector(x - turned.diff.left, -anchor))
                    row.placed.append((unit, trans, shape.moved(trans), number))
                    last = (shape.moved(trans).moved(db.Trans(db.Vector(0, anchor))), unit.pins["D" if mirror else "S"])
                    x += turned.diff.width() + DIFF_GAP
            widths.append(x - DIFF_GAP)

        # Centre the rows
        widest = max(widths)
        self.width = widest + 2 * MARGIN
        for row, width in zip(self.rows, widths):
            row.dx = MARGIN + snap((widest - width) / 2)

    @staticmethod
    def _orientation(mirror, row):
        return {(False, "up"): db.Trans.R0, (True, "up"): db.Trans.M90,
                (False, "down"): db.Trans.M0, (True, "down"): db.Trans.R180}[(mirror, row.gates)]

    def _terminals(self, row):
        """(unit, terminal, box) of every routed terminal, in the row's own y and the cell's x."""
        for unit, _, shape, _ in row.placed:
            for terminal, box in (("G", shape.gate), ("D", shape.drain), ("S", shape.source)):
                if not (unit.dummy and terminal == "G"):
                    yield unit, terminal, box.moved(row.dx, 0)

    def _collect_pins(self):
        for number, row in enumerate(self.rows):
            below, above = self.channels[number], self.channels[number + 1]
            for unit, terminal, box in self._terminals(row):
                toward_below = (row.gates == "down") == (terminal == "G")
                channel, side = (below, "above") if toward_below else (above, "below")
                edge = box.bottom if toward_below else box.top
                channel.pins.append(Pin(unit.pins[terminal], box.center().x, edge, side, box.height(), row))

    def _split_crossings(self):
        """Split the nets on both sides of a channel whose stubs would otherwise cross; their trunk joins the halves."""
        for channel in self.channels:
            if ordered(*constraints(channel, {})) is None:
                sides = {}
                for pin in channel.pins:
                    if not channel.to_rail(pin):
                        sides.setdefault(pin.net, set()).add(pin.side)
                channel.split = {net for net, found in sides.items() if len(found) == 2}

    def _places(self, net):
        """(channel index, track key) of each of the net's tracks, and (-1 or len(channels), None) for its rail."""
        places = sorted({(index, channel.key(pin)) for index, channel in enumerate(self.channels)
                         for pin in channel.pins if pin.net == net and not channel.to_rail(pin)})
        if places and net == self.low_rail:
            places.insert(0, (-1, None))
        if places and net == self.high_rail:
            places.append((len(self.channels), None))
        return places

    def _place_y(self, place):
        index, key = place
        return self.channels[index].track_y(key) if key else self.rail_y(self.low_rail if index < 0 else self.high_rail)

    def _place_trunks(self):
        nets = sorted({pin.net for channel in self.channels for pin in channel.pins})
        for net in nets:
            if len(self._places(net)) < 2:
                continue
            xs = [pin.x for channel in self.channels for pin in channel.pins if pin.net == net and not channel.to_rail(pin)]
            wanted = snap(sum(xs) / len(xs), 10)
            for step in range(200):
                x = wanted + (step + 1) // 2 * TRUNK_PITCH // 2 * (1 if step % 2 else -1)
                if MARGIN <= x <= self.width - MARGIN and all(abs(x - other) >= TRUNK_PITCH for other in self.trunks.values()):
                    self.trunks[net] = x
                    break
            else:
                raise PlacementError(f"no room for a trunk of {net}")

    def _beside_rail(self, index):
        """Whether the channel lies between a rail and a row that turns its drains and sources to it."""
        if index == 0:
            return self.rows[0].gates == "up"
        return index == len(self.channels) - 1 and self.rows[-1].gates == "down"

    def _stack(self):
        """Set the rows' heights. Beside a rail the tracks start over the row's own terminals, which reach them by a via."""
        rows, channels = self.rows, self.channels

        # Set the bottom rail and the first row, keeping the tap's implant inside the cell
        low, _ = self._row_edges(rows[0])
        self.rail_ys = {self.low_rail: max(RAIL, TAP + 2 * IMPLANT_OVER_TAP) // 2}
        rail_top = self.rail_ys[self.low_rail] + RAIL // 2
        rows[0].dy = rail_top + self._rail_gap(0) - low
        if self._beside_rail(0):
            channels[0].first, channels[0].step = low + rows[0].dy + INNER_TRACK, TRACK_PITCH
        else:
            channels[0].first = rail_top + EDGE_TO_TRACK

        # Stack each further row over its channel
        for below, channel, row in zip(rows, channels[1:], rows[1:]):
            bottom = self._row_edges(below)[1] + below.dy
            channel.first = bottom + EDGE_TO_TRACK
            row.dy = bottom + channel_height(channel) - self._row_edges(row)[0]

        # Set the top rail
        last, top = channels[-1], self._row_edges(rows[-1])[1] + rows[-1].dy
        if self._beside_rail(len(channels) - 1):
            last.first, last.step = top - INNER_TRACK, -TRACK_PITCH
        else:
            last.first = top + EDGE_TO_TRACK
        self.rail_ys[self.high_rail] = top + self._rail_gap(len(channels) - 1) + RAIL // 2
        self.height = self.rail_ys[self.high_rail] + max(RAIL, TAP + 2 * WELL_OVER_TAP) // 2

        # Move the pins with their rows
        for channel in channels:
            for pin in channel.pins:
                pin.edge += pin.row.dy

    def _rail_gap(self, index):
        channel = self.channels[index]
        if self._beside_rail(index):
            return max(RAIL_GAP, EDGE_TO_TRACK - INNER_TRACK + channel.count * TRACK_PITCH)
        return channel_height(channel)

    def _row_edges(self, row):
        boxes = [box for _, _, box in self._terminals(row)]
        boxes += [shape.gate for _, _, shape, _ in row.placed]
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    # Devices, wells and taps

    def draw_devices(self):
        for row in self.rows:
            shift = db.Trans(db.Vector(row.dx, row.dy))
            for unit, trans, shape, number in row.placed:
                self.top.insert(db.CellInstArray(self.layout.cell(unit.cell).cell_index(), shift * trans))
                if unit.dummy:
                    self._tie_gate(row, shape.moved(shift), number)
            self._implants(row, shift)

    def _tie_gate(self, row, shape, number):
        """Join a dummy's gate to its outer terminal, whose stub takes both to the rail."""
        group = [placed[2].diff.center().x + row.dx for placed in row.placed if placed[3] == number]
        middle = sum(group) / len(group)
        terminals = sorted((shape.drain, shape.source), key=lambda box: box.center().x)
        outer = terminals[0] if shape.diff.center().x < middle else terminals[-1]
        gate = shape.gate
        self.drawing.box("met1", outer.left, min(outer.bottom, gate.bottom), outer.right, max(outer.top, gate.top))
        self.drawing.box("met1", min(outer.left, gate.left), gate.bottom, max(outer.right, gate.right), gate.top)

    def _implants(self, row, shift):
        """Cover each run of like transistors with one implant, so that no gap is left between them."""
        runs = []
        for unit, _, shape, _ in row.placed:
            layer, box = shape.implant
            if runs and runs[-1][0] == layer:
                runs[-1][1] += box
            else:
                runs.append([layer, db.Box(box)])
        for layer, box in runs:
            box = shift * box
            self.drawing.box(layer, box.left, box.bottom, box.right, box.top)

    def draw_wells(self):
        """Draw the nwell over every run of p groups and up to the top tap, and check its distance to n diffusion."""
        # Cover the top tap
        tap_top = self.rail_y(self.high_rail) + TAP // 2
        well = db.Region(db.Box(0, tap_top - TAP - 2 * WELL_OVER_TAP, self.width, tap_top + WELL_OVER_TAP))

        # Extend each run of p groups up to the tap, and to the cell's side at a row's end
        for row in self.rows:
            shift = db.Trans(db.Vector(row.dx, row.dy))
            boxes = {}
            for unit, _, shape, number in row.placed:
                if not shape.well.empty():
                    boxes.setdefault(number, db.Box())
                    boxes[number] += shift * shape.well
            runs = []
            for number in range(len(row.groups)):
                if number in boxes and runs and runs[-1][-1] == number - 1:
                    runs[-1].append(number)
                elif number in boxes:
                    runs.append([number])
            for run in runs:
                box = db.Box()
                for number in run:
                    box += boxes[number]
                left = 0 if run[0] == 0 else box.left
                right = self.width if run[-1] == len(row.groups) - 1 else box.right
                well.insert(db.Box(left, box.bottom, right, tap_top + WELL_OVER_TAP))
        self.well = well.merged()
        self.top.shapes(self.layout.layer(*LAYERS["nwell"])).insert(self.well)

        # Check the n diffusion
        ndiff = db.Region()
        for row in self.rows:
            shift = db.Trans(db.Vector(row.dx, row.dy))
            for unit, _, shape, _ in row.placed:
                if shape.well.empty():
                    ndiff.insert(shift * shape.diff)
        if not ndiff.separation_check(self.well, 340).is_empty() or not ndiff.and_(self.well).is_empty():
            raise PlacementError("n diffusion lies within 0.34 um of the nwell; widen the gap between the rows")

    def draw_taps(self):
        self._tap(self.rail_y(self.low_rail), "psdm")
        self._tap(self.rail_y(self.high_rail), "nsdm")

    def _tap(self, y, implant):
        # Draw the tap and its implant
        left, right = TAP_INSET, self.width - TAP_INSET
        self.drawing.box("tap", left, y - TAP // 2, right, y + TAP // 2)
        self.drawing.box(implant, left - IMPLANT_OVER_TAP, y - TAP // 2 - IMPLANT_OVER_TAP, right + IMPLANT_OVER_TAP, y + TAP // 2 + IMPLANT_OVER_TAP)

        # Contact it to the rail, keeping 0.12 um of tap beyond the end contacts
        count = (right - left - 2 * 120 - CONTACT) // CONTACT_PITCH + 1
        start = snap((left + right - (count - 1) * CONTACT_PITCH) / 2)
        for index in range(count):
            x = start + index * CONTACT_PITCH
            self.drawing.centred("licon", x, y, CONTACT, CONTACT)
            self.drawing.centred("mcon", x, y, CONTACT, CONTACT)
        self.drawing.box("li", start - CONTACT // 2 - LI_OVER_CONTACT, y - CONTACT // 2 - LI_OVER_CONTACT,
                         start + (count - 1) * CONTACT_PITCH + CONTACT // 2 + LI_OVER_CONTACT, y + CONTACT // 2 + LI_OVER_CONTACT)
        self.drawing.box("met1", 0, y - RAIL // 2, self.width, y + RAIL // 2)

    def rail_y(self, net):
        return self.rail_ys[net]

    # Wiring

    def draw_stubs(self, net):
        """Join each of the net's terminals to its track, or to its rail, in first metal."""
        for channel in self.channels:
            vias = {}
            for pin in channel.pins:
                if pin.net != net:
                    continue
                end = self.rail_y(net) if channel.to_rail(pin) else channel.track_y(channel.key(pin))
                reach = 0 if channel.to_rail(pin) else VIA1_REACH
                # Overlap the terminal a little, so that the stub and the terminal merge.
                low, high = (end - reach, pin.edge + 100) if end < pin.edge else (pin.edge - 100, end + reach)
                self.drawing.box("met1", pin.x - STUB // 2, low, pin.x + STUB // 2, high)
                if not channel.to_rail(pin):
                    vias.setdefault(end, []).append(pin.x)

            # Drop the vias onto the tracks
            for y, xs in vias.items():
                self._vias(sorted(xs), y)

    def draw_tracks(self, net):
        for channel in self.channels:
            for key in channel.keys(net):
                low, high = channel.spans[key]
                y = channel.track_y(key)
                self.drawing.box("met2", low - TRACK_END, y - TRACK // 2, high + TRACK_END, y + TRACK // 2)

    def draw_trunk(self, net):
        """Join the net's tracks and its rail in third metal."""
        if net not in self.trunks:
            return
        x = self.trunks[net]
        places = self._places(net)
        ys = [self._place_y(place) for place in places]
        self.drawing.box("met3", x - TRUNK // 2, min(ys) - TRUNK // 2, x + TRUNK // 2, max(ys) + TRUNK // 2)
        for (index, key), y in zip(places, ys):
            if key is None:
                self.drawing.centred("via1", x, y, VIA1, VIA1)
            self.drawing.via2(x, y)

    def _vias(self, xs, y):
        """Draw the vias of one track; stubs that meet from both sides share a pad and, if close, one via."""
        previous = last_via = None
        for x in xs:
            if previous is not None and x - previous < STUB + 140:
                self.drawing.box("met1", previous - STUB // 2, y - VIA1_REACH, x + STUB // 2, y + VIA1_REACH)
            if last_via is None or x - last_via >= VIA1 + 170:
                self.drawing.via1(x, y)
                last_via = x
            previous = x

    def label(self, net):
        """Put the net's text on its first track, or on its rail."""
        if net in (self.low_rail, self.high_rail):
            self.drawing.label("met1", net, self.width // 2, self.rail_y(net))
            return
        for channel in self.channels:
            for key in channel.keys(net):
                low, high = channel.spans[key]
                self.drawing.label("met2", net, snap((low + high) / 2), channel.track_y(key))
                return
        raise PlacementError(f"the net {net} has no track to carry its label")
