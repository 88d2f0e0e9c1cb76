from dataclasses import dataclass
from itertools import product

from docladder.cells import gm_unit as model
from docladder.cells import sizes_file
from docladder.errors import DesignError, new_folder
from docladder.layout import magic
from docladder.layout.geometry import island_fingers

# lengths in nm on the 5 nm grid
STRIP = 290
VIA = 260
HALF = VIA // 2
OVERHANG = 50
PITCH = 600
ROW_PITCH = (600, 500)
ISLAND_GAP = 500
DEVICE_GAP = 700
COLUMN_GAP = 2700
CLEAR = 500
RING_CLEAR = 1100
RING_GAP = 2200
TAP = 290
RING_METAL = 320
CONTACT_INSET = 400
WELL_OVER_TAP = 400
TRACK_GAP = 200

# bottom row: poly gap of turned devices, joint between the pieces of a chain
TURNED_GAP = 600
LINK = 400

# vertical nets in the centre column
LINES = {"OUTN": -900, "SP": -300, "SN": 300, "OUTP": 900}

# lead capacitors, as the kit generator draws a cap_mim_m3_1 unit about its origin: metal3 spans
# the MIM and its bottom-plate contact column, and the MIM sits MIM_OFFSET from metal3's edge away
# from that column
MIM_EXTRA = 1860
MIM_OFFSET = 200
MIM_TOP_INSET = 195
# unrelated metal3 stays this far from a MIM (capm.11 asks 1.34 um), and the MIM this far below the strip
MIM_CLEAR = 1350
MIM_DROP = 600
TAILS = {"SP": "MTP", "SN": "MTN"}
PAD = {"metal1": 320, "metal2": 380, "metal3": 500, "metal4": 500}
VIA_BOX = {"mcon": 170, "via1": 260, "via2": 280, "via3": 320}

# gate contact bar above and below the diffusion, as drawn by the kit generator
BAR = {"nfet": (160, 390), "pfet": (205, 435)}
REACH = {"nfet": 440, "pfet": 500}


def snap(value_um, step=10):
    return int(round(value_um * 1000 / step)) * step


@dataclass
class Mos:
    instance: str
    kind: str
    finger: int
    length: int
    fingers: int
    drain: str
    gate: str
    source: str
    x: int = 0
    y: int = 0
    flip: bool = False

    @property
    def width(self):
        return self.fingers * self.length + (self.fingers + 1) * STRIP

    @property
    def right(self):
        return self.x + self.width

    @property
    def centre(self):
        return self.x + self.width // 2

    @property
    def reach(self):
        return self.finger // 2 + REACH[self.kind]

    def strip(self, index):
        return self.x + index * (self.length + STRIP) + STRIP // 2

    def strips(self, net):
        # a flipped device starts with its drain strip; an even finger count keeps sources at both ends
        nets = [self.source if index % 2 == 0 else self.drain for index in range(self.fingers + 1)]
        if self.flip:
            nets.reverse()
        return [self.strip(index) for index, name in enumerate(nets) if name == net]

    def nets(self):
        return [self.source, self.drain]

    def bar(self, side):
        low, high = BAR[self.kind]
        half = self.finger // 2
        if side > 0:
            return self.y + half + low, self.y + half + high
        return self.y - half - high, self.y - half - low

    def strap(self, side):
        y0, y1 = self.bar(side)
        return self.x + STRIP + 20, y0, self.right - STRIP - 20, y1


@dataclass
class Turned:
    """A single-finger nfet turned by 90 degrees: its strips lie above and below the channel, its gate contacts
    at the sides."""
    instance: str
    finger: int
    length: int
    top: str
    bottom: str
    gate: str
    side: int
    x: int = 0
    y: int = 0
    kind = "nfet"

    @property
    def half(self):
        return self.finger // 2 + REACH[self.kind]

    @property
    def reach(self):
        return self.length // 2 + STRIP // 2 + LINK

    def net(self, end):
        return self.top if end > 0 else self.bottom

    def strip_y(self, end):
        return self.y + end * (self.length // 2 + STRIP // 2)

    def bar(self):
        """x span of the gate contact that is carried down to the gate channel."""
        low, high = BAR[self.kind]
        half = self.finger // 2
        if self.side > 0:
            return self.x + half + low, self.x + half + high
        return self.x - half - high, self.x - half - low

    @property
    def bar_centre(self):
        return sum(self.bar()) // 2

    @property
    def dummy(self):
        return self.gate == "VSS"


@dataclass
class Segment:
    net: str
    points: list

    @property
    def span(self):
        return min(self.points) - HALF - OVERHANG, max(self.points) + HALF + OVERHANG


def pack(segments):
    """Share a track between segments whose spans do not overlap."""
    slots = []
    for segment in sorted(segments, key=lambda s: (s.span[0], s.net)):
        start, end = segment.span
        for slot in slots:
            if all(start > other.span[1] + TRACK_GAP or end < other.span[0] - TRACK_GAP for other in slot):
                slot.append(segment)
                break
        else:
            slots.append([segment])
    return slots


def chains(rows):
    """Pieces of each schematic device in chain order, by the device's name."""
    found = {}
    for row in rows:
        name = row.name[:-1] if row.device.pieces > 1 else row.name
        found.setdefault(name, []).append(row)
    return found


def upright(piece, name=None, fingers=None, flip=False):
    size = piece.device
    return Mos(name or piece.name, size.kind, snap(size.w / size.nf), snap(size.piece_l), fingers or size.nf,
               piece.drain, piece.gate, piece.source, flip=flip)


def free_ends(columns, links):
    """(column, end) of every strip that is not joined to the next piece of its chain."""
    joined = {(id(column), end) for left, right, end in links for column in (left, right)}
    return [(column, end) for column in columns for end in (1, -1) if (id(column), end) not in joined]


def turned_chain(pieces, x, step, reverse=False):
    """Turned pieces of one chain side by side, from x in steps of step, its drain end first unless reversed.

    Consecutive pieces share their inner net at alternate ends, so each inner net is joined across one gap. Each
    piece carries its gate down on the side where that gap holds no joint at the bottom.
    """
    nets = [pieces[0].drain] + [piece.source for piece in pieces]
    if reverse:
        pieces, nets = pieces[::-1], nets[::-1]
    direction = 1 if step > 0 else -1
    columns = []
    for index, piece in enumerate(pieces):
        size = piece.device
        ends = (nets[index], nets[index + 1])
        top, bottom = ends if index % 2 == 0 else ends[::-1]
        side = -direction if index % 2 == 0 else direction
        columns.append(Turned(piece.name, snap(size.w), snap(size.piece_l), top, bottom, piece.gate, side,
                              x + index * step))
    links = [(columns[index], columns[index + 1], -1 if index % 2 == 0 else 1) for index in range(len(pieces) - 1)]
    return columns, links


def degen_slots(segments):
    """Degeneration unit halves from left to right, as (half, unit) with half "P" (SP to DM) or "N" (DM to SN).

    Every mirror pair about the centre belongs to one segment, so each segment is centred on the row. A segment
    places its units as pairs of P halves and pairs of N halves; the odd unit of a segment is split into a P
    and an N half of one mirror pair next to the centre, on the sides that bring the P and N centroids closest.
    """
    units = {key: [] for key in model.SEGMENTS}
    gate_of = {gate: key for key, gate in model.SEGMENTS.items()}
    for unit, gate in enumerate(model.unit_gates(segments)):
        units[gate_of[gate]].append(unit)

    odd, even = [], {}
    for key, numbers in units.items():
        if len(numbers) % 2:
            odd.append(numbers[0])
            numbers = numbers[1:]
        even[key] = []
        for first, second in zip(numbers[::2], numbers[1::2]):
            even[key] += [(("P", first), ("P", second)), (("N", first), ("N", second))]

    # sides of the split units: P on the left (-1) or the right (+1), the first best sum wins
    sides = min(product((-1, 1), repeat=len(odd)),
                key=lambda signs: abs(sum(sign * (index + 0.5) for index, sign in enumerate(signs))))
    pairs = [(("P", unit), ("N", unit)) if sign < 0 else (("N", unit), ("P", unit)) for unit, sign in zip(odd, sides)]
    while any(even.values()):
        for key in model.SEGMENTS:
            if even[key]:
                pairs.append(even[key].pop(0))

    count = len(pairs)
    slots = [None] * (2 * count)
    for index, (left, right) in enumerate(pairs):
        slots[count - 1 - index] = left
        slots[count + index] = right
    return slots


def place_row(devices, gap, left_end=None, right_start=None):
    """Place devices left to right, either ending at left_end or starting at right_start."""
    if left_end is not None:
        x = left_end
        for mos in reversed(devices):
            mos.x = x - mos.width
            x = mos.x - gap
    else:
        x = right_start
        for mos in devices:
            mos.x = x
            x = mos.right + gap


class GmUnit:
    def __init__(self, sizes):
        self.sizes = sizes
        self.rows = model.instances(sizes)
        self.chains = chains(self.rows)
        self.canvas = magic.Canvas("gm_unit")
        for group in ("input", "source", "cascode"):
            if sizes.devices[group].pieces > 1:
                raise DesignError(f"device {group}: the gm_unit layout draws no chain of it; "
                                  f"l = {sizes.devices[group].l:g} um is longer than one device")
        for group in ("degen", "tail"):
            if sizes.devices[group].nf != 1:
                raise DesignError(f"device {group}: the bottom row of gm_unit turns single-finger devices, "
                                  f"not nf = {sizes.devices[group].nf}")

    # primitives

    def via(self, x, y):
        self.canvas.rect("metal1", x - HALF, y - HALF - 30, x + HALF, y + HALF + 30)
        self.canvas.rect("via1", x - HALF, y - HALF, x + HALF, y + HALF)

    def track(self, x0, x1, y):
        self.canvas.rect("metal2", x0, y - HALF, x1, y + HALF)

    def line(self, x, y_from, y_to):
        low, high = min(y_from, y_to), max(y_from, y_to)
        self.canvas.rect("metal1", x - HALF, low - HALF - OVERHANG, x + HALF, high + HALF + OVERHANG)

    def stub(self, x, strap, y):
        """Join a gate strap to a channel track; the stub stops at the strap's edge next to the device."""
        _, y0, _, y1 = strap
        if y < y0:
            self.canvas.rect("metal1", x - HALF, y - HALF - OVERHANG, x + HALF, y1)
        else:
            self.canvas.rect("metal1", x - HALF, y0, x + HALF, y + HALF + OVERHANG)
        self.via(x, y)

    def ring(self, x0, y0, x1, y1, tap, contact):
        half = TAP // 2
        for bar in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
            bx0, by0, bx1, by1 = bar
            self.canvas.rect(tap, bx0 - half, by0 - half, bx1 + half, by1 + half)
            self.canvas.rect("locali", bx0 - 85, by0 - 85, bx1 + 85, by1 + 85)
            self.canvas.rect("metal1", bx0 - RING_METAL // 2, by0 - RING_METAL // 2,
                             bx1 + RING_METAL // 2, by1 + RING_METAL // 2)
        for bx0, by0, bx1, by1 in ((x0 + CONTACT_INSET, y0, x1 - CONTACT_INSET, y0),
                                   (x0 + CONTACT_INSET, y1, x1 - CONTACT_INSET, y1),
                                   (x0, y0 + CONTACT_INSET, x0, y1 - CONTACT_INSET),
                                   (x1, y0 + CONTACT_INSET, x1, y1 - CONTACT_INSET)):
            self.canvas.rect(contact, bx0 - 85, by0 - 85, bx1 + 85, by1 + 85)
            self.canvas.rect("mcon", bx0 - 85, by0 - 85, bx1 + 85, by1 + 85)

    def tap_bar(self, x0, x1, y, tap, contact):
        """A tap across a ring, without metal1, so that the strips' stubs can cross it."""
        self.canvas.rect(tap, x0, y - TAP // 2, x1, y + TAP // 2)
        self.canvas.rect("locali", x0, y - 85, x1, y + 85)
        self.canvas.rect(contact, x0 + CONTACT_INSET, y - 85, x1 - CONTACT_INSET, y + 85)

    # rows

    def draw_devices(self, row):
        for mos in row:
            self.canvas.device(mos.instance, mos.kind, mos.finger, mos.length, mos.fingers, mos.centre, mos.y)

    def draw_turned(self, columns):
        for column in columns:
            self.canvas.device(column.instance, column.kind, column.finger, column.length, 1, column.x, column.y,
                               turned=True)

    def row_tracks(self, row, segments, where):
        """Pack the row's horizontal segments into m2 tracks over the diffusion, one via a strip."""
        slots = pack(segments)
        finger = min(mos.finger for mos in row)
        for pitch in ROW_PITCH:
            if (len(slots) - 1) * pitch + VIA + 60 <= finger:
                break
        else:
            raise DesignError(f"{where}: a finger width of {finger / 1000:g} um leaves no room "
                              f"for {len(slots)} metal2 tracks over the diffusion")
        y_centre = row[0].y
        heights = {}
        for index, slot in enumerate(slots):
            y = y_centre + (2 * index - len(slots) + 1) * pitch // 2
            for segment in slot:
                self.track(*segment.span, y)
                for x in segment.points:
                    self.via(x, y)
                heights.setdefault(segment.net, []).append(y)
        return heights

    def channel(self, base, nets):
        return {net: base + HALF + index * PITCH for index, net in enumerate(nets)}

    def channel_height(self, count):
        return (count - 1) * PITCH + VIA

    # bottom row: degeneration units and tail chains, turned

    def bottom_row(self):
        """Columns of the bottom row placed in x, with their joints, the strips that go to a channel track and
        the segments of the channels above (1) and below (-1) the row."""
        sizes = self.sizes
        degen = sizes.devices["degen"]
        tail = sizes.devices["tail"]

        # degeneration halves between two dummies; N halves are drawn from SN, so SP and SN leave upwards
        step = snap(degen.w) + 2 * REACH["nfet"] + TURNED_GAP
        slots = degen_slots(sizes.segments)
        count = len(slots) * degen.pieces + 2
        first = -(count - 1) * step // 2
        columns, links = [], []
        dummy = dict(finger=snap(degen.w), length=snap(degen.piece_l), top="VSS", bottom="VSS", gate="VSS", side=-1)
        dummies = [Turned("DUMMY_DL", x=first, **dummy), Turned("DUMMY_DR", x=first + (count - 1) * step, **dummy)]
        for index, (half, unit) in enumerate(slots):
            placed, joints = turned_chain(self.chains[f"MD{half}{unit}"], first + (1 + index * degen.pieces) * step,
                                          step, reverse=half == "N")
            columns += placed
            links += joints
        row_half = dummies[1].x + dummies[1].half

        # tail chains outside, their first piece facing the degeneration
        tail_step = snap(tail.w) + 2 * REACH["nfet"] + TURNED_GAP
        tail_x = row_half + CLEAR + snap(tail.w) // 2 + REACH["nfet"]
        for name, direction in (("MTP", -1), ("MTN", 1)):
            placed, joints = turned_chain(self.chains[name], direction * tail_x, direction * tail_step)
            columns += placed
            links += joints

        # strips to channel tracks; the tails' VSS ends go to the ring
        stubs = [(column, end) for column, end in free_ends(columns, links) if column.net(end) != "VSS"]
        points = {1: {}, -1: {}}
        for column, end in stubs:
            points[end].setdefault(column.net(end), []).append(column.x)
        for net in ("SP", "SN"):
            points[1].setdefault(net, []).append(LINES[net])
        segments = {end: [Segment(net, xs) for net, xs in sorted(nets.items())] for end, nets in points.items()}
        return {"columns": columns + dummies, "links": links, "stubs": stubs, "segments": segments}

    def draw_bottom_row(self, row, tracks, gates, ring_x):
        canvas = self.canvas
        self.draw_turned(row["columns"])

        for left, right, end in row["links"]:
            y = left.strip_y(end)
            canvas.rect("metal1", left.x, y, right.x, y + end * LINK)

        for column in row["columns"]:
            x0, x1 = column.bar()
            if column.dummy:
                # both strips join the gate contact, which runs down to the p+ ring
                for end in (1, -1):
                    canvas.rect("metal1", x0, column.y + end * (column.length // 2 - 300),
                                column.x, column.y + end * (column.length // 2 + STRIP - 30))
                canvas.rect("metal1", x0, 0, x1, column.y)
                continue
            y_gate = gates[column.gate]
            canvas.rect("metal1", x0, y_gate, x1, column.y)
            self.via(column.bar_centre, y_gate)
            for end in (1, -1):
                if column.net(end) == "VSS":
                    y = column.strip_y(end)
                    canvas.rect("metal1", ring_x if column.x > 0 else -ring_x, y, column.x, y + end * LINK)

        for column, end in row["stubs"]:
            y_track = tracks[(column.net(end), end)]
            canvas.rect("metal1", column.x - HALF, column.strip_y(end), column.x + HALF, y_track)
            self.via(column.x, y_track)

    # lead capacitors over the tail chains

    def lead_places(self, columns):
        """Each lead capacitor over its tail chain: the stack to its top plate sits on the drain strip of the
        chain's first piece, near the outer end, and the generated cell's origin lies beyond it."""
        side_nm = snap(self.sizes.lead_um)
        half = (side_nm + MIM_EXTRA) // 2
        by_name = {column.instance: column for column in columns}
        places = []
        for (instance, net), direction in zip(model.LEADS, (-1, 1)):
            first = by_name[self.chains[TAILS[net]][0].name]
            stack = first.x + direction * max(0, first.finger // 2 - 1000)
            origin = stack + direction * (PAD["metal3"] // 2 + MIM_CLEAR + half - MIM_OFFSET)
            places.append({"instance": instance, "direction": direction, "first": first, "stack": stack,
                           "origin": origin, "half": half, "side": side_nm})
        return places

    def stack(self, x, y, top):
        """Pads and vias from metal1 up to the given metal, all centred on one point."""
        order = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4")
        for layer in order[:order.index(top) + 1]:
            size = PAD.get(layer) or VIA_BOX[layer]
            self.canvas.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def draw_leads(self, places, y_tap, floor):
        canvas = self.canvas
        for place in places:
            direction, first, half, side_nm = place["direction"], place["first"], place["half"], place["side"]
            origin, stack = place["origin"], place["stack"]
            y_strip = first.strip_y(1)
            y_centre = y_strip - MIM_DROP - side_nm // 2
            fits = y_strip - MIM_DROP - 2 * MIM_OFFSET - floor
            if side_nm > fits:
                raise DesignError(f"lead: a MIM of {side_nm / 1000:g} um reaches below the p+ ring under the tail "
                                  f"chains; at most {fits // 10 / 100:g} um fits")
            canvas.capacitor(place["instance"], side_nm, origin, y_centre, mirrored=direction < 0)

            # top plate: metal4 from the stack on the first piece's drain strip
            mim_near = origin - direction * (half - MIM_OFFSET)
            self.stack(stack, y_strip, "metal4")
            wide = PAD["metal4"] // 2
            canvas.rect("metal4", stack - wide, y_centre - wide, stack + wide, y_strip + wide)
            canvas.rect("metal4", stack - direction * wide, y_centre - wide,
                        mim_near + direction * (MIM_TOP_INSET + 2 * wide), y_centre + wide)

            # bottom plate: metal3 up to a stack on the tap bar, which a contact ties to metal1
            contact = VIA_BOX["mcon"] // 2
            canvas.rect("mcon", origin - contact, y_tap - contact, origin + contact, y_tap + contact)
            self.stack(origin, y_tap, "metal3")
            plate_top = y_centre + side_nm // 2 + MIM_OFFSET
            canvas.rect("metal3", origin - PAD["metal3"] // 2, plate_top - PAD["metal3"], origin + PAD["metal3"] // 2,
                        y_tap + PAD["metal3"] // 2)

    # floorplan

    def build(self):
        sizes = self.sizes
        canvas = self.canvas
        input_size = sizes.devices["input"]
        per_island = island_fingers("input", input_size.nf)
        units = input_size.nf // per_island

        # input quad: two rows, each the other's mirror in A and B
        pattern = ["A" if index % 4 in (0, 3) else "B" for index in range(units)]
        rows = []
        swapped = ["B" if letter == "A" else "A" for letter in pattern]
        for row_index, sequence in enumerate((pattern, swapped)):
            row = []
            counts = {"A": 0, "B": 0}
            for letter in sequence:
                piece = self.chains["MIP" if letter == "A" else "MIN"][0]
                row.append(upright(piece, f"{piece.name}_{row_index}{counts[letter]}", per_island))
                counts[letter] += 1
            rows.append(row)
        upper, lower = rows
        for row in rows:
            left = row[:(len(row) + 1) // 2]
            right = row[(len(row) + 1) // 2:]
            place_row(left, ISLAND_GAP, left_end=-COLUMN_GAP // 2)
            place_row(right, ISLAND_GAP, right_start=COLUMN_GAP // 2)
            if row[0].strap(1)[2] - row[0].strap(1)[0] < 800 + VIA:
                raise DesignError("input pair: a gate of l < 1.1 um leaves no room for two gate stubs")
        dummies = {}
        for row_index, row in enumerate(rows):
            piece = self.chains["MIP"][0]
            left = upright(piece, f"DUMMY_{row_index}L", 1)
            right = upright(piece, f"DUMMY_{row_index}R", 1)
            for dummy in (left, right):
                dummy.drain = dummy.gate = dummy.source = "VSS"
            left.x = row[0].x - ISLAND_GAP - left.width
            right.x = max(row[-1].right + ISLAND_GAP, COLUMN_GAP // 2)
            dummies[row_index] = (left, right)

        # bottom row
        bottom_row = self.bottom_row()
        bottom = bottom_row["columns"]

        # pmos row: sources outside, cascodes next to the centre column, the right half mirrored
        left_side = [upright(piece) for name in ("MPP", "MCP") for piece in reversed(self.chains[name])]
        right_side = [upright(piece, flip=True) for name in ("MCN", "MPN") for piece in self.chains[name]]
        top = left_side + right_side
        place_row(left_side, DEVICE_GAP, left_end=-COLUMN_GAP // 2)
        place_row(right_side, DEVICE_GAP, right_start=COLUMN_GAP // 2)

        input_rows = [lower + list(dummies[1]), upper + list(dummies[0])]
        leads = self.lead_places(bottom)
        nmos_half = max([max(-mos.x, mos.right) for row in input_rows for mos in row]
                        + [abs(column.x) + column.half for column in bottom]
                        + [abs(place["origin"]) + place["half"] for place in leads])
        pmos_half = max(max(-mos.x, mos.right) for mos in top)
        p_ring_x = nmos_half + RING_CLEAR + TAP // 2
        n_ring_x = pmos_half + RING_CLEAR + TAP // 2

        # channels of the bottom row
        gate_nets = ["VBN", *dict.fromkeys(model.unit_gates(sizes.segments))]
        top_slots = pack(bottom_row["segments"][1])
        bottom_slots = pack(bottom_row["segments"][-1])

        # vertical stack from the bottom of the p+ ring
        p_ring_bottom = 0
        y = p_ring_bottom + RING_METAL // 2 + CLEAR
        gate_channel = self.channel(y, gate_nets)
        y += self.channel_height(len(gate_nets)) + CLEAR
        tracks, spans = {}, {}
        if bottom_slots:
            for index, slot in enumerate(reversed(bottom_slots)):
                for segment in slot:
                    tracks[(segment.net, -1)] = y + HALF + index * PITCH
                    spans[(segment.net, -1)] = segment.span
            y += self.channel_height(len(bottom_slots)) + CLEAR
        row_reach = max(column.reach for column in bottom)
        y_bottom = y + row_reach
        for column in bottom:
            column.y = y_bottom
        # a turned device is too long for the ring alone to keep its diffusion within 15 um of a p+ tap (LU.2),
        # so a tap bar crosses the ring above the row
        y_tap = y_bottom + row_reach + CLEAR + TAP // 2
        y = y_tap + TAP // 2 + CLEAR
        for index, slot in enumerate(top_slots):
            for segment in slot:
                tracks[(segment.net, 1)] = y + HALF + index * PITCH
                spans[(segment.net, 1)] = segment.span
        y += self.channel_height(len(top_slots)) + CLEAR
        y_lower = y + lower[0].reach
        for mos in input_rows[0]:
            mos.y = y_lower
        middle_channel = self.channel(y_lower + lower[0].reach + CLEAR, ["INP", "INN"])
        y = y_lower + lower[0].reach + CLEAR + self.channel_height(2) + CLEAR
        y_upper = y + upper[0].reach
        for mos in input_rows[1]:
            mos.y = y_upper
        y_turn = y_upper + upper[0].reach + CLEAR + HALF
        p_ring_top = y_turn + HALF + OVERHANG + 300 + RING_METAL // 2
        n_ring_bottom = p_ring_top + RING_GAP
        y_top = n_ring_bottom + RING_METAL // 2 + RING_CLEAR + max(mos.reach for mos in top)
        for mos in top:
            mos.y = y_top
        top_channel = self.channel(y_top + max(mos.reach for mos in top) + CLEAR, ["VCP", "CMFB"])
        n_ring_top = y_top + max(mos.reach for mos in top) + CLEAR + self.channel_height(2) + CLEAR \
            + RING_METAL // 2

        for row in input_rows + [top]:
            self.draw_devices(row)

        # rings and well
        self.ring(-p_ring_x, p_ring_bottom, p_ring_x, p_ring_top, "mvpsd", "mvpsc")
        self.ring(-n_ring_x, n_ring_bottom, n_ring_x, n_ring_top, "mvnsd", "mvnsc")
        self.tap_bar(-p_ring_x, p_ring_x, y_tap, "mvpsd", "mvpsc")
        well = TAP // 2 + WELL_OVER_TAP
        canvas.rect("nwell", -n_ring_x - well, n_ring_bottom - well, n_ring_x + well, n_ring_top + well)

        # bottom row: strips to the channels above and below it, gates to the gate channel
        heights = {}
        for key, y_track in tracks.items():
            self.track(*spans[key], y_track)
        self.draw_bottom_row(bottom_row, tracks, gate_channel, p_ring_x)
        for net in ("SP", "SN"):
            self.via(LINES[net], tracks[(net, 1)])
            heights[net] = [tracks[(net, 1)]]
        self.draw_leads(leads, y_tap, p_ring_bottom + RING_METAL // 2)

        # diffusion wiring of the input rows
        for row in (lower, upper):
            segments = []
            for net in ("SP", "SN", "OUTN", "OUTP"):
                points = [x for mos in row for x in mos.strips(net)] + [LINES[net]]
                segments.append(Segment(net, points))
            for net, ys in self.row_tracks(row, segments, "input pair").items():
                heights.setdefault(net, []).extend(ys)

        # diffusion wiring of the pmos row
        segments = []
        for side, ring_x in ((left_side, -n_ring_x), (right_side, n_ring_x)):
            for net in dict.fromkeys(net for mos in side for net in mos.nets()):
                points = [x for mos in side for x in mos.strips(net)]
                if net == "VDD":
                    points.append(ring_x)
                elif net in LINES:
                    points.append(LINES[net])
                segments.append(Segment(net, points))
        pmos_heights = self.row_tracks(top, segments, "pmos")

        # centre column: m1 through the nmos rows, m2 across the rings
        for net in ("SP", "SN"):
            x = LINES[net]
            self.line(x, min(heights[net]), max(heights[net]))
        for net in ("OUTN", "OUTP"):
            x = LINES[net]
            self.line(x, min(heights[net]), y_turn)
            self.via(x, y_turn)
            y_end = pmos_heights[net][0]
            canvas.rect("metal2", x - HALF, y_turn - HALF - OVERHANG, x + HALF, y_end + HALF)

        # gates of the input pair: straps between fingers, stubs to the middle channel
        for row, side, offset in ((lower, 1, 400), (upper, -1, -400)):
            for mos in row:
                strap = mos.strap(side)
                canvas.rect("metal1", *strap)
                self.stub(mos.centre + offset, strap, middle_channel[mos.gate])

        # gates of the pmos devices
        for mos in top:
            strap = mos.strap(1)
            canvas.rect("metal1", *strap)
            self.stub(mos.centre, strap, top_channel[mos.gate])

        # gate tracks reach both sides of the cell
        for channel, ring_x in ((gate_channel, p_ring_x), (middle_channel, p_ring_x), (top_channel, n_ring_x)):
            for net, y in channel.items():
                self.track(-ring_x - TAP // 2, ring_x + TAP // 2, y)

        # input dummies: drain, source and gate joined over the top bar and tied to the ring
        for left, right in dummies.values():
            for dummy, ring_x, outer in ((left, -p_ring_x, left.strip(0)), (right, p_ring_x, right.strip(1))):
                _, high = BAR[dummy.kind]
                top_y = dummy.y + dummy.finger // 2
                canvas.rect("metal1", dummy.strip(0) - 115, top_y - 400, dummy.strip(1) + 115, top_y + high)
                canvas.rect("metal1", ring_x, dummy.y - 150, outer, dummy.y + 150)

        # ports, numbered in the schematic's order
        left_p, left_n = -p_ring_x, -n_ring_x
        y_gap = (p_ring_top + n_ring_bottom) // 2
        places = {
            "INP": ("metal2", left_p, middle_channel["INP"]),
            "INN": ("metal2", -left_p, middle_channel["INN"]),
            "OUTP": ("metal2", LINES["OUTP"], y_gap),
            "OUTN": ("metal2", LINES["OUTN"], y_gap),
            "VBN": ("metal2", -left_p, gate_channel["VBN"]),
            "VCP": ("metal2", left_n, top_channel["VCP"]),
            "CMFB": ("metal2", -left_n, top_channel["CMFB"]),
            "VDD": ("metal1", left_n, (n_ring_bottom + n_ring_top) // 2),
            "VSS": ("metal1", left_p, (p_ring_bottom + p_ring_top) // 2),
        }
        for gate in gate_nets[1:]:
            places[gate] = ("metal2", left_p, gate_channel[gate])
        for port in model.PORTS:
            canvas.label(port, *places[port])

        x0, y0, _, _ = canvas.bounds()
        canvas.shift(-x0, -y0)
        return canvas


def build(sizes_file=sizes_file("gm_unit"), out_dir="build/gm_unit"):
    sizes = model.read_sizes(sizes_file)
    canvas = GmUnit(sizes).build()
    out = new_folder(out_dir, "layout")
    magic.check()
    out.mkdir(parents=True, exist_ok=True)
    # a stale gm_unit.mag would be loaded instead of a new cell
    for stale in [out / "gm_unit.mag", out / "gm_unit.gds", *out.glob("sky130_fd_pr__?fet_g5v0d10v5_*.mag"),
                  *out.glob("sky130_fd_pr__cap_mim_m3_1_*.mag")]:
        stale.unlink(missing_ok=True)
    script = out / "gm_unit.tcl"
    script.write_text(canvas.tcl("gm_unit"))
    magic.run(script, out)
    gds = out / "gm_unit.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise DesignError(f"magic wrote no {gds}")
    x0, y0, x1, y1 = canvas.bounds()
    return {"mag": out / "gm_unit.mag", "gds": gds, "width_um": (x1 - x0) / 1000, "height_um": (y1 - y0) / 1000}
