"""Placement and channel wiring"""

from collections import namedtuple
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
    "hvi": (75, 20),
    "hvntm": (125, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

# Sizes in nm
DIFF_GAP = 270
THICK_DIFF_GAP = 300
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
THICK_WELL_OVER_TAP = 330
THICK_OXIDE_OVER_TAP = 190
# Wells at different potentials, and any well with thick-oxide devices, keep these distances.
WELL_SPACE = 1270
THICK_WELL_SPACE = 2000
NDIFF_TO_WELL = 340
THICK_DIFF_TO_THIN_WELL = 825
IMPLANT_OVER_TAP = 130
TAP = 290
CONTACT = 170
CONTACT_PITCH = 480
RAIL = 330
LI_OVER_CONTACT = 80
TWIST = 350  # from the axis to the vias where a pair of nets trade tracks
# Other trunks keep well away from a twist, whose halves are drawn in different metals.
TWIST_CLEARANCE = 2000
METAL_GAP = 140
METAL3_GAP = 300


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
    spread: bool = False  # push the first and last groups out to the sides of the cell
    placed: list = field(default_factory=list)  # (Unit, trans, Shape, group number)


@dataclass
class Rail:
    """A tap strip under a first-metal rail, below, between or above the rows."""

    net: str
    implant: str  # "psdm" for a substrate tap, "nsdm" for a well tap
    thick: bool = False  # a 5 V well tap, under the thick-oxide marker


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
    thick: db.Box = field(default_factory=db.Box)  # the thick-oxide marker of a 5 V device
    tip: db.Box = field(default_factory=db.Box)  # its n tip implant

    def moved(self, trans):
        boxes = (self.diff, self.channel, self.poly, self.npc, self.gate, self.drain, self.source, self.well)
        markers = (self.thick, self.tip)
        return Shape(*(trans * box if not box.empty() else db.Box() for box in boxes), (self.implant[0], trans * self.implant[1]),
                     *(trans * box if not box.empty() else db.Box() for box in markers))


@dataclass
class Pin:
    net: str
    x: int
    edge: int  # where the stub leaves the terminal
    side: str  # "below" or "above" the channel
    length: int = 0  # of the terminal, away from the channel
    row: object = None
    half: str = ""  # "left" or "right" of the axis for a net that has a mirror partner


# A track of a net in one channel; half and side are empty unless the net is split that way
Key = namedtuple("Key", "net half side")


@dataclass
class Channel:
    first: int = 0  # y of track 0
    step: int = TRACK_PITCH
    pins: list = field(default_factory=list)
    rail_below: str = ""
    rail_above: str = ""
    keys: set = field(default_factory=set)
    tracks: dict = field(default_factory=dict)  # key: index
    extents: dict = field(default_factory=dict)  # key: (left, right) of its second metal
    count: int = 0  # tracks, or beside a rail those between the row and the rail
    row_below: object = None
    row_above: object = None
    split: set = field(default_factory=set)  # nets with a track for each side
    twist: tuple = ()  # two partner nets that trade tracks at the axis

    def key(self, pin):
        return Key(pin.net, pin.half, pin.side if pin.net in self.split else "")

    def keys_of(self, net):
        return sorted(key for key in self.tracks if key.net == net)

    def track_y(self, key):
        return self.first + self.tracks[key] * self.step

    def to_rail(self, pin):
        return (pin.side == "above" and pin.net == self.rail_below) or (pin.side == "below" and pin.net == self.rail_above)

    def routed(self):
        return [pin for pin in self.pins if not self.to_rail(pin)]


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
                 union(boxes("nwell")), (implant, union(boxes(implant))), union(boxes("hvi")), union(boxes("hvntm")))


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


def clash(extent, other):
    """Whether two tracks' second metal on one line would come closer than the spacing."""
    return extent[0] < other[1] + METAL_GAP and other[0] < extent[1] + METAL_GAP


def under_constraints(channel):
    """For each key, the keys whose tracks must lie under it, so that stubs from both sides don't meet."""
    routed = channel.routed()
    under = {key: set() for key in channel.keys}
    for low in routed:
        for high in routed:
            if (low.side == "below" and high.side == "above" and channel.key(low) != channel.key(high)
                    and abs(low.x - high.x) < STUB + METAL_GAP):
                under[channel.key(high)].add(channel.key(low))
    return under


def ordered(groups, under):
    """The groups of keys, each after those that must lie under it; None if stubs from both sides would cross."""
    order, done, pending = [], set(), list(groups)
    while pending:
        ready = [group for group in pending if all(under[key] <= done | set(group) for key in group)]
        if not ready:
            return None
        order.append(ready[0])
        done |= set(ready[0])
        pending.remove(ready[0])
    return order


def channel_height(channel):
    return max(LEAST_CHANNEL, 2 * EDGE_TO_TRACK + max(channel.count - 1, 0) * TRACK_PITCH)


def snap(value, grid=5):
    return int(round(value / grid)) * grid


class Floorplan:
    """Rows of transistors between a bottom and a top tap rail, mirror-symmetric about a vertical axis.

    A terminal is joined by a first-metal stub to a second-metal track in the channel beside it, and the tracks of a
    net in several channels, or on a rail, are joined by a third-metal trunk. The mirror maps each net of pairs onto
    its partner and every other net onto itself. A paired net gets separate tracks and trunks on each side of the
    axis, mirror images of its partner's, and its two sides are joined in one channel where it trades tracks with
    its partner at the axis (the twist). Every other net's tracks are centred on the axis, and its trunk lies on the
    axis or is drawn twice, once on each side.
    """

    def __init__(self, layout, top, shapes, rows, pairs, rails=("VSS", "VDD"), symmetric=True):
        self.drawing = Drawing(layout, top)
        self.layout, self.top = layout, top
        self.shapes = shapes
        self.symmetric = symmetric
        self.pairs = {**pairs, **{partner: net for net, partner in pairs.items()}}
        self._stack_items(rows, rails)
        self._place_units()
        self._collect_pins()
        self._split_crossings()
        self._choose_twists()
        self._place_trunks()
        for index, channel in enumerate(self.channels):
            channel.extents = self._extents(channel)
            if self._beside_rail(index):
                self._assign_rail_tracks(channel)
            else:
                self._assign_tracks(channel)
        self._stack()

    def _stack_items(self, rows, rails):
        """Set the rails and rows from the bottom up, and the channel between each neighbouring two.

        Without rails among the rows, a substrate tap under the first rail lies below them and a well tap above.
        """
        if not any(isinstance(item, Rail) for item in rows):
            rows = [Rail(rails[0], "psdm"), *rows, Rail(rails[1], "nsdm")]
        self.items = list(rows)
        self.rows = [item for item in self.items if isinstance(item, Row)]
        self.rails = [item for item in self.items if isinstance(item, Rail)]
        if not self.rows or not isinstance(self.items[0], Rail) or not isinstance(self.items[-1], Rail):
            raise PlacementError("the rows must lie between a rail below and a rail above")
        if len({rail.net for rail in self.rails}) != len(self.rails):
            raise PlacementError("each rail needs a net of its own")
        self.channels, self.rail_places = [], {}
        for index, (below, above) in enumerate(zip(self.items, self.items[1:])):
            if isinstance(below, Rail) and isinstance(above, Rail):
                raise PlacementError(f"the rails {below.net} and {above.net} have no row between them")
            channel = Channel()
            if isinstance(below, Rail):
                channel.rail_below = below.net
                self.rail_places[below.net] = index - 0.5
            else:
                channel.row_below = below
                below.above_channel = index
            if isinstance(above, Rail):
                channel.rail_above = above.net
                self.rail_places[above.net] = index + 0.5
            else:
                channel.row_above = above
                above.below_channel = index
            self.channels.append(channel)
        self.rail_at = {place: net for net, place in self.rail_places.items()}

    # Mirror

    def mirror_net(self, net):
        return self.pairs.get(net, net)

    def mirror_key(self, key):
        return Key(self.mirror_net(key.net), {"left": "right", "right": "left"}.get(key.half, ""), key.side)

    def mirror_x(self, x):
        return 2 * self.axis - x

    def _is_mirror(self, unit, other):
        """Whether the unit is the mirror image of the other, net for net."""
        return unit.dummy == other.dummy and unit.pins == {terminal: self.mirror_net(net) for terminal, net in other.pins.items()}

    def _bundles(self, keys):
        """The keys in groups that take one track: a key with its mirror image."""
        groups, seen = [], set()
        for key in sorted(keys):
            if key not in seen:
                group = tuple(sorted({key, self.mirror_key(key)} & set(keys)))
                groups.append(group)
                seen |= set(group)
        return groups

    # Placement

    def _place_units(self):
        widths = [self._place_row(row) for row in self.rows]
        widest = max(widths)
        # The well of 5 V pfets ends at the cell's sides, so it needs a wider margin to enclose them.
        thick_p = any(not shape.thick.empty() and not shape.well.empty() for row in self.rows for _, _, shape, _ in row.placed)
        margin = THICK_WELL_OVER_TAP if thick_p else MARGIN
        self.width = max(width + 2 * max(margin, self._overhang(row, width)) for row, width in zip(self.rows, widths))
        self.axis = self.width // 2
        for row, width in zip(self.rows, widths):
            row.dx = self.axis - width // 2
            if row.spread and len(row.groups) > 1:
                push = (widest - width) // 2
                last = len(row.groups) - 1
                for index, (unit, trans, shape, number) in enumerate(row.placed):
                    shift = {0: -push, last: push}.get(number, 0)
                    if shift:
                        move = db.Trans(db.Vector(shift, 0))
                        row.placed[index] = (unit, move * trans, shape.moved(move), number)
            if self.symmetric:
                self._check_symmetry(row)

    @staticmethod
    def _overhang(row, width):
        """How far the thick-oxide marker of a transistor cell reaches past the row's diffusion, which the kit's
        generator draws up to 0.6 um wide for a short 5 V device."""
        reach = 0
        for _, _, shape, _ in row.placed:
            if not shape.thick.empty():
                reach = max(reach, -shape.thick.left, shape.thick.right - width)
        return reach

    def _place_row(self, row):
        """Place the row's units from x = 0; returns the row's width.

        Each unit is turned to share a drain or source with the last, else the right half of its group is mirrored.
        A unit right of the middle whose partner left of it is its mirror image, net for net, is turned the other way.
        Dummies share no diffusion with units, so that the drains at the ends of a matched row stay alike.
        """
        units = [(unit, number, index, len(group)) for number, group in enumerate(row.groups) for index, unit in enumerate(group)]
        thick = [not self.shapes[unit.cell].thick.empty() for unit, *_ in units]
        if any(thick) and not all(thick):
            raise PlacementError(f"row {row.name} mixes thin and thick-oxide devices")
        gap = THICK_DIFF_GAP if any(thick) else DIFF_GAP
        x, row.placed, mirrors, previous_well, last = 0, [], [], None, None
        for position, (unit, number, index, size) in enumerate(units):
            shape = self.shapes[unit.cell]
            well = not shape.well.empty()
            if index == 0:
                last = None
                if number > 0:
                    x += (WELL_GAP if well != previous_well else GROUP_GAP) - gap
            previous_well = well

            # Pick the turn
            partner = len(units) - 1 - position
            if partner < position and self._is_mirror(unit, units[partner][0]):
                choices = [not mirrors[partner]]
            else:
                choices = [index >= size / 2, index < size / 2]
            mirror, overlap = choices[0], None
            for choice in choices:
                turned = shape.moved(db.Trans(self._orientation(choice, row)))
                if last and unit.pins["S" if choice else "D"] == last[2] and last[1] == unit.dummy:
                    overlap = shareable(last[0], turned.moved(db.Trans(db.Vector(x - turned.diff.left, 0))))
                    if overlap is not None:
                        mirror = choice
                        break
            mirrors.append(mirror)
            turned = shape.moved(db.Trans(self._orientation(mirror, row)))
            if overlap is not None:
                x -= gap + overlap

            # Line up the drains and sources of the row
            anchor = turned.diff.bottom if row.gates == "up" else turned.diff.top
            trans = db.Trans(self._orientation(mirror, row), db.Vector(x - turned.diff.left, -anchor))
            row.placed.append((unit, trans, shape.moved(trans), number))
            last = (shape.moved(trans).moved(db.Trans(db.Vector(0, anchor))), unit.dummy, unit.pins["D" if mirror else "S"])
            x += turned.diff.width() + gap
        return x - gap

    def _check_symmetry(self, row):
        left = min(shape.diff.left for _, _, shape, _ in row.placed) + row.dx
        right = max(shape.diff.right for _, _, shape, _ in row.placed) + row.dx
        if left + right != 2 * self.axis:
            raise PlacementError(f"row {row.name} is not centred on the axis")
        for (_, _, shape, _), (_, _, other, _) in zip(row.placed, reversed(row.placed)):
            if shape.diff.left + other.diff.right != left + right - 2 * row.dx:
                raise PlacementError(f"the units of row {row.name} do not lie in mirror-image places")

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
        for row in self.rows:
            below, above = self.channels[row.below_channel], self.channels[row.above_channel]
            for unit, terminal, box in self._terminals(row):
                toward_below = (row.gates == "down") == (terminal == "G")
                channel, side = (below, "above") if toward_below else (above, "below")
                edge = box.bottom if toward_below else box.top
                net, x = unit.pins[terminal], box.center().x
                half = ""
                if net in self.pairs:
                    if x == self.axis:
                        raise PlacementError(f"a terminal of {net} lies on the axis, where its mirror partner {self.pairs[net]} would be")
                    half = "left" if x < self.axis else "right"
                channel.pins.append(Pin(net, x, edge, side, box.height(), row, half))
        for channel in self.channels:
            channel.keys = {channel.key(pin) for pin in channel.routed()}

    def _split_crossings(self):
        """Split the nets on both sides of a channel whose stubs would otherwise cross; their trunk joins the halves."""
        for channel in self.channels:
            if ordered(self._bundles(channel.keys), under_constraints(channel)) is None:
                sides = {}
                for pin in channel.routed():
                    sides.setdefault(pin.net, set()).add(pin.side)
                channel.split = {net for net, found in sides.items() if len(found) == 2}
                channel.keys = {channel.key(pin) for pin in channel.routed()}

    def _choose_twists(self):
        """Pick for each pair with terminals on both sides of the axis the channel where the two trade tracks.

        This is the lowest channel that holds both nets, away from the rails, with no terminal near the axis.
        """
        self.twists = []
        for net, partner in sorted(self.pairs.items()):
            halves = {pin.half for channel in self.channels for pin in channel.routed() if pin.net == net}
            if net > partner or len(halves) < 2:
                continue
            for index, channel in enumerate(self.channels):
                nets = {pin.net for pin in channel.routed()}
                near = any(abs(pin.x - self.axis) < TWIST + STUB + METAL_GAP for pin in channel.routed())
                if ({net, partner} <= nets and not near and not channel.twist and not self._beside_rail(index)
                        and not {net, partner} & channel.split):
                    channel.twist = (net, partner)
                    channel.keys |= {Key(name, half, "") for name in (net, partner) for half in ("left", "right")}
                    self.twists.append(index)
                    break
            else:
                raise PlacementError(f"no channel has room for {net} and {partner} to cross at the axis")

    # Trunks

    def _systems(self):
        """The places that each trunk joins, by (net, half): (channel index, key), or (the rail's place, None) for a rail
        half way between two channels."""
        systems = {}
        for index, channel in enumerate(self.channels):
            for key in channel.keys:
                systems.setdefault((key.net, key.half), []).append((index, key))
        for (net, _), places in systems.items():
            if net in self.rail_places:
                places.append((self.rail_places[net], None))
        return {system: sorted(places, key=lambda place: (place[0], place[1] or ())) for system, places in systems.items()
                if len(places) > 1}

    def _wanted(self, system):
        """The mean distance of the system's terminals from the axis."""
        xs = [abs(pin.x - self.axis) for channel in self.channels for pin in channel.routed() if (pin.net, pin.half) == system]
        return sum(xs) / len(xs) if xs else TWIST

    def _mean_x(self, system):
        xs = [pin.x for channel in self.channels for pin in channel.routed() if (pin.net, pin.half) == system]
        return sum(xs) / len(xs) if xs else self.axis

    def _place_trunks(self):
        """Place each trunk near the mean of its terminals, the mirror images together, the axis first to nets near it."""
        self.systems = self._systems()
        self.trunks = {}
        placed = []  # (x, lowest channel, highest channel)
        twisted = {net for index in self.twists for net in self.channels[index].twist}

        def free(x, net, low, high):
            if not MARGIN + TRUNK // 2 <= x <= self.width - MARGIN - TRUNK // 2:
                return False
            clearance = TWIST + TRUNK + METAL3_GAP if net in twisted else TWIST_CLEARANCE
            if any(low <= index <= high for index in self.twists) and abs(x - self.axis) < clearance:
                return False
            return all(abs(x - other) >= TRUNK_PITCH or high < other_low or other_high < low
                       for other, other_low, other_high in placed)

        for system in sorted(self.systems, key=lambda system: (self._wanted(system), system)):
            if system in self.trunks:
                continue
            net, half = system
            places = self.systems[system]
            low, high = places[0][0], places[-1][0]
            wanted = self._wanted(system)
            # Offer the axis first to a net whose terminals lie near it
            distances = sorted(range(0, self.width // 2, TRUNK_PITCH // 2), key=lambda distance: (abs(distance - wanted), distance))
            if not half and wanted < TRUNK_PITCH:
                distances.remove(0)
                distances.insert(0, 0)
            if not self.symmetric and not half:
                # Without a mirror, one trunk goes where it is free nearest its terminals
                mean = self._mean_x(system)
                spots = sorted(range(self.axis % (TRUNK_PITCH // 2), self.width, TRUNK_PITCH // 2), key=lambda x: (abs(x - mean), x))
                xs = next(([x] for x in spots if free(x, net, low, high)), None)
                if xs is None:
                    raise PlacementError(f"no room for a trunk of {net}")
                self.trunks[system] = xs
                placed += [(x, low, high) for x in xs]
                continue
            for distance in distances:
                if half:
                    if distance < TRUNK_PITCH // 2:
                        continue
                    x = self.axis - distance if half == "left" else self.axis + distance
                    xs = [x, self.mirror_x(x)]
                else:
                    xs = [self.axis] if distance == 0 else [self.axis - distance, self.axis + distance]
                if all(free(x, net, low, high) for x in xs):
                    break
            else:
                raise PlacementError(f"no room for a trunk of {net}")
            if half:
                self.trunks[system] = [xs[0]]
                self.trunks[(self.mirror_net(net), {"left": "right", "right": "left"}[half])] = [xs[1]]
            else:
                self.trunks[system] = xs
            placed += [(x, low, high) for x in xs]

    # Tracks

    def _extents(self, channel):
        """The second metal of each key: from its terminals and trunks, and on the axis's side from its twist."""
        extents = {}
        for key in channel.keys:
            xs = [pin.x for pin in channel.routed() if channel.key(pin) == key]
            xs += self.trunks.get((key.net, key.half), [])
            if not xs:
                raise PlacementError(f"{key.net} has a track with nothing on it")
            low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
            if key.net in channel.twist:
                if key.half == "left":
                    high = self.axis - TWIST + TRUNK // 2
                else:
                    low = self.axis + TWIST - TRUNK // 2
                if low >= high:
                    raise PlacementError(f"{key.net} has terminals too near the axis to cross over there")
            if not key.half and self.symmetric:
                low, high = min(low, self.mirror_x(high)), max(high, self.mirror_x(low))
            extents[key] = (low, high)
        return extents

    def _assign_tracks(self, channel):
        """Give each key of the channel a track, the lowest free one above those it must clear; a key and its mirror
        image share a track, and a twist's keys go first."""
        under = under_constraints(channel)
        groups = sorted(self._bundles(channel.keys),
                        key=lambda group: (group[0].net not in channel.twist, min(channel.extents[key][0] for key in group), group))
        order = ordered(groups, under)
        if order is None:
            raise PlacementError(f"stubs of {', '.join(sorted({key.net for key in channel.keys}))} would cross in a channel")
        used = []
        for group in order:
            self._check_group(channel, group, under)
            index = max((channel.tracks[other] + 1 for key in group for other in under[key]), default=0)
            while index < len(used) and any(clash(channel.extents[key], other) for key in group for other in used[index]):
                index += 1
            if index == len(used):
                used.append([])
            used[index] += [channel.extents[key] for key in group]
            for key in group:
                channel.tracks[key] = index
        channel.count = len(used)
        self._settle(channel, order)

    def _settle(self, channel, groups):
        """Move keys whose stubs all come from above up, and those whose stubs all come from below down, as far as
        the tracks are free, to keep stubs short and out of each other's way."""
        sides = {}
        for pin in channel.routed():
            sides.setdefault(channel.key(pin), set()).add(pin.side)
        for side, direction in (("above", -1), ("below", 1)):
            movable = [group for group in groups if all(sides.get(key) == {side} and key.net not in channel.twist for key in group)]
            for group in sorted(movable, key=lambda group: direction * channel.tracks[group[0]]):
                current = channel.tracks[group[0]]
                targets = range(channel.count - 1, current, -1) if side == "above" else range(0, current)
                for target in targets:
                    others = [channel.extents[key] for key, index in channel.tracks.items() if index == target and key not in group]
                    if not any(clash(channel.extents[key], other) for key in group for other in others):
                        for key in group:
                            channel.tracks[key] = target
                        break

    def _assign_rail_tracks(self, channel):
        """Give each key a track beside a rail, where the row's drains and sources face it.

        Track 0 runs over the row at INNER_TRACK from its edge, track 1 a pitch further in, and so on, as far as every
        terminal of the key still holds the via; negative tracks lie between the row and the rail. Keys that can go
        deepest are placed first, to leave the shallow tracks to short terminals.
        """
        reach = {}
        for pin in channel.routed():
            depth = (pin.length - INNER_TRACK - VIA1_REACH) // TRACK_PITCH
            reach[channel.key(pin)] = min(reach.get(channel.key(pin), depth), depth)
        used = {}
        groups = self._bundles(channel.keys)
        for group in sorted(groups, key=lambda group: (-min(reach[key] for key in group), min(channel.extents[key][0] for key in group), group)):
            self._check_group(channel, group)
            level = min(reach[key] for key in group)
            while any(clash(channel.extents[key], other) for key in group for other in used.get(level, [])):
                level -= 1
            used.setdefault(level, []).extend(channel.extents[key] for key in group)
            for key in group:
                channel.tracks[key] = level
        channel.count = max([0, *(-level for level in used)])

    def _check_group(self, channel, group, under=None):
        """A key and its mirror image share a track, so they must neither meet at the axis nor need to cross."""
        if len(group) < 2:
            return
        if clash(channel.extents[group[0]], channel.extents[group[1]]):
            raise PlacementError(f"the tracks of {group[0].net} and {group[1].net} meet at the axis")
        if under and (group[0] in under[group[1]] or group[1] in under[group[0]]):
            raise PlacementError(f"the stubs of {group[0].net} and {group[1].net} would cross at the axis")

    def _beside_rail(self, index):
        """Whether the channel lies between a rail and a row that turns its drains and sources to it."""
        channel = self.channels[index]
        if channel.rail_below and channel.row_above is not None:
            return channel.row_above.gates == "up"
        return bool(channel.rail_above) and channel.row_below is not None and channel.row_below.gates == "down"

    def _stack(self):
        """Set the heights of the rails and rows from the bottom up. Beside a rail the tracks start over the row's own
        terminals, which reach them by a via."""
        self.rail_ys = {}
        rail_top = 0
        for index, item in enumerate(self.items):
            below = self.items[index - 1] if index else None
            channel = self.channels[index - 1] if index else None

            # Set a rail, the first one with its tap's implant or well inside the cell
            if isinstance(item, Rail):
                if below is None:
                    y = self._rail_reach(item)
                else:
                    top = self._row_edges(below)[1] + below.dy
                    if self._beside_rail(index - 1):
                        channel.first, channel.step = top - INNER_TRACK, -TRACK_PITCH
                    else:
                        channel.first = top + EDGE_TO_TRACK
                    y = top + self._rail_gap(index - 1) + RAIL // 2
                self.rail_ys[item.net] = y
                rail_top = y + RAIL // 2
                continue

            # Stack a row over its rail or over the row below
            low = self._row_edges(item)[0]
            if isinstance(below, Rail):
                item.dy = rail_top + self._rail_gap(index - 1) - low
                if self._beside_rail(index - 1):
                    channel.first, channel.step = low + item.dy + INNER_TRACK, TRACK_PITCH
                else:
                    channel.first = rail_top + EDGE_TO_TRACK
            else:
                bottom = self._row_edges(below)[1] + below.dy
                channel.first = bottom + EDGE_TO_TRACK
                item.dy = bottom + channel_height(channel) - low
        last = self.items[-1]
        self.height = self.rail_ys[last.net] + self._rail_reach(last)

        # Move the pins with their rows
        for channel in self.channels:
            for pin in channel.pins:
                pin.edge += pin.row.dy

    @staticmethod
    def _tap_over(rail):
        """How far the implant or the well reaches past the rail's tap."""
        if rail.implant == "psdm":
            return IMPLANT_OVER_TAP
        return THICK_WELL_OVER_TAP if rail.thick else WELL_OVER_TAP

    def _rail_reach(self, rail):
        return max(RAIL, TAP + 2 * self._tap_over(rail)) // 2

    def _rail_gap(self, index):
        channel = self.channels[index]
        if self._beside_rail(index):
            return max(RAIL_GAP, EDGE_TO_TRACK - INNER_TRACK + channel.count * TRACK_PITCH)
        return channel_height(channel)

    def _row_edges(self, row):
        boxes = [box for _, _, box in self._terminals(row)]
        boxes += [shape.gate.moved(row.dx, 0) for _, _, shape, _ in row.placed]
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

        # Join the tip implants of neighbouring 5 V nfets, which would otherwise lie too close
        tips = [shape.tip for _, _, shape, _ in row.placed if not shape.tip.empty()]
        if tips:
            box = db.Box()
            for tip in tips:
                box += tip
            box = shift * box
            self.drawing.box("hvntm", box.left, box.bottom, box.right, box.top)

    def draw_wells(self):
        """Draw an nwell over each well tap and every run of p groups whose bodies it ties, and check the spacings."""
        wells = {}
        for index, rail in enumerate(self.items):
            if not isinstance(rail, Rail) or rail.implant != "nsdm":
                continue
            # Cover the tap, reaching further toward the rows
            y, over = self.rail_y(rail.net), self._tap_over(rail)
            below = 2 * over if index > 0 else over
            above = 2 * over if index < len(self.items) - 1 else over
            wells[rail.net] = db.Region(db.Box(0, y - TAP // 2 - below, self.width, y + TAP // 2 + above))

        # Extend each run of p groups to its tap, and to the cell's side at a row's end
        for row in self.rows:
            shift = db.Trans(db.Vector(row.dx, row.dy))
            boxes, bodies = {}, {}
            for unit, _, shape, number in row.placed:
                if not shape.well.empty():
                    boxes.setdefault(number, db.Box())
                    boxes[number] += shift * shape.well
                    bodies.setdefault(number, set()).add(unit.pins["B"])
            runs = []
            for number in range(len(row.groups)):
                if number in boxes and runs and runs[-1][-1] == number - 1 and bodies[number] == bodies[runs[-1][-1]]:
                    runs[-1].append(number)
                elif number in boxes:
                    runs.append([number])
            for run in runs:
                box = db.Box()
                for number in run:
                    box += boxes[number]
                body = bodies[run[0]]
                if len(body) != 1 or next(iter(body)) not in wells:
                    raise PlacementError(f"the p devices of row {row.name} need one well tap for their bodies {', '.join(sorted(body))}")
                net = next(iter(body))
                left = 0 if run[0] == 0 else box.left
                right = self.width if run[-1] == len(row.groups) - 1 else box.right
                tap = self.rail_y(net)
                if self.rail_places[net] > row.below_channel:
                    bottom, top = box.bottom, tap + TAP // 2 + self._tap_over(self._rail(net))
                else:
                    bottom, top = tap - TAP // 2 - self._tap_over(self._rail(net)), box.top
                wells[net].insert(db.Box(left, bottom, right, top))
        self.wells = {net: region.merged() for net, region in wells.items()}
        for region in self.wells.values():
            self.top.shapes(self.layout.layer(*LAYERS["nwell"])).insert(region)
        self._check_wells()

    def _check_wells(self):
        """Check the n diffusion against every well, and the wells against each other."""
        ndiff, thick_diff = db.Region(), db.Region()
        for row in self.rows:
            shift = db.Trans(db.Vector(row.dx, row.dy))
            for unit, _, shape, _ in row.placed:
                if shape.well.empty():
                    ndiff.insert(shift * shape.diff)
                if not shape.thick.empty():
                    thick_diff.insert(shift * shape.diff)
        everything = db.Region()
        for region in self.wells.values():
            everything += region
        if not ndiff.separation_check(everything, NDIFF_TO_WELL).is_empty() or not ndiff.and_(everything).is_empty():
            raise PlacementError("n diffusion lies within 0.34 um of an nwell; widen the gap between the rows")
        for net, region in self.wells.items():
            thick = self._rail(net).thick
            if not thick and not thick_diff.separation_check(region, THICK_DIFF_TO_THIN_WELL).is_empty():
                raise PlacementError(f"thick-oxide diffusion lies within 0.825 um of the {net} well")
            for other, other_region in self.wells.items():
                space = THICK_WELL_SPACE if thick or self._rail(other).thick else WELL_SPACE
                if other > net and not region.separation_check(other_region, space).is_empty():
                    raise PlacementError(f"the {net} and {other} wells lie closer than {space / 1000:g} um")

    def _rail(self, net):
        return next(rail for rail in self.rails if rail.net == net)

    def draw_thick_oxide(self):
        """Cover the 5 V rows and taps with one thick-oxide marker across the cell, so that its edges cross no device."""
        spans = []
        for index, item in enumerate(self.items):
            if isinstance(item, Rail) and item.thick:
                reach = TAP // 2 + THICK_OXIDE_OVER_TAP
                y = self.rail_y(item.net)
                spans.append((index, y - reach, y + reach))
            elif isinstance(item, Row):
                markers = [shape.thick for _, _, shape, _ in item.placed if not shape.thick.empty()]
                if markers:
                    spans.append((index, min(box.bottom for box in markers) + item.dy, max(box.top for box in markers) + item.dy))
        if not spans:
            return
        indexes = [index for index, _, _ in spans]
        if indexes != list(range(indexes[0], indexes[-1] + 1)):
            raise PlacementError("the thick-oxide rows and taps must lie next to each other")
        bottom = min(low for _, low, _ in spans)
        top = max(high for _, _, high in spans)
        if indexes[-1] == len(self.items) - 1:
            top = max(top, self.height)
        self.drawing.box("hvi", 0, bottom, self.width, top)

    def draw_taps(self):
        for rail in self.rails:
            self._tap(self.rail_y(rail.net), rail.implant, THICK_WELL_OVER_TAP if rail.thick else TAP_INSET)

    def _tap(self, y, implant, inset=TAP_INSET):
        # Draw the tap and its implant
        left, right = inset, self.width - inset
        self.drawing.box("tap", left, y - TAP // 2, right, y + TAP // 2)
        self.drawing.box(implant, left - IMPLANT_OVER_TAP, y - TAP // 2 - IMPLANT_OVER_TAP, right + IMPLANT_OVER_TAP, y + TAP // 2 + IMPLANT_OVER_TAP)

        # Contact it to the rail, keeping 0.12 um of tap beyond the end contacts
        count = (right - left - 2 * 120 - CONTACT) // CONTACT_PITCH + 1
        start = self.axis - (count - 1) * CONTACT_PITCH // 2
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
            for key in channel.keys_of(net):
                low, high = channel.extents[key]
                y = channel.track_y(key)
                self.drawing.box("met2", low, y - TRACK // 2, high, y + TRACK // 2)

    def draw_trunk(self, net):
        """Join the net's tracks and its rail in third metal, each side on its own for a paired net."""
        for system, places in self.systems.items():
            if system[0] != net:
                continue
            ys = [self._place_y(place) for place in places]
            for x in self.trunks[system]:
                self.drawing.box("met3", x - TRUNK // 2, min(ys) - TRUNK // 2, x + TRUNK // 2, max(ys) + TRUNK // 2)
                for (index, key), y in zip(places, ys):
                    if key is None:
                        self.drawing.centred("via1", x, y, VIA1, VIA1)
                    self.drawing.via2(x, y)

    def _place_y(self, place):
        index, key = place
        return self.channels[index].track_y(key) if key else self.rail_y(self.rail_at[index])

    def draw_twists(self):
        """Draw where each pair trades tracks: the net on the lower track at the left rises in third metal, the other
        falls in first metal under it."""
        for channel in self.channels:
            if not channel.twist:
                continue
            lower, upper = sorted(channel.twist, key=lambda net: channel.tracks[Key(net, "left", "")])
            low, high = channel.track_y(Key(lower, "left", "")), channel.track_y(Key(upper, "left", ""))
            left, right = self.axis - TWIST, self.axis + TWIST
            half = TRUNK // 2

            # Lift the lower net over the axis
            self.drawing.via2(left, low)
            self.drawing.box("met3", left - half, low - half, right + half, low + half)
            self.drawing.box("met3", right - half, low - half, right + half, high + half)
            self.drawing.via2(right, high)

            # Drop the upper net under it
            self.drawing.via1(left, high)
            self.drawing.box("met1", left - STUB // 2, low - VIA1_REACH, left + STUB // 2, high + VIA1_REACH)
            self.drawing.box("met1", left - STUB // 2, low - VIA1_REACH, right + STUB // 2, low + VIA1_REACH)
            self.drawing.via1(right, low)

    def _vias(self, xs, y):
        """Draw the vias of one track. Stubs closer than the first-metal spacing share a pad, and if too close for a
        via each they share one in their middle, which keeps a symmetric group of stubs symmetric."""
        clusters = []
        for x in xs:
            if clusters and x - clusters[-1][-1] < STUB + METAL_GAP:
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for cluster in clusters:
            if cluster[-1] > cluster[0]:
                self.drawing.box("met1", cluster[0] - STUB // 2, y - VIA1_REACH, cluster[-1] + STUB // 2, y + VIA1_REACH)
            if all(later - earlier >= VIA1 + 170 for earlier, later in zip(cluster, cluster[1:])):
                for x in cluster:
                    self.drawing.via1(x, y)
            else:
                self.drawing.via1(snap((cluster[0] + cluster[-1]) / 2), y)

    def label(self, net):
        """Put the net's text on its first track, or on its rail."""
        if net in self.rail_ys:
            self.drawing.label("met1", net, self.axis, self.rail_y(net))
            return
        for channel in self.channels:
            for key in channel.keys_of(net):
                low, high = channel.extents[key]
                self.drawing.label("met2", net, snap((low + high) / 2), channel.track_y(key))
                return
        raise PlacementError(f"the net {net} has no track to carry its label")
