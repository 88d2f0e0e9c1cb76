from dataclasses import dataclass
from pathlib import Path

from docladder.errors import DesignError, new_folder
from docladder.layout import magic
from docladder.layout.geometry import island_fingers
from docladder.render import GM_UNIT_DEVICES, read_sizes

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
DEGEN_GAP = 1500
ROW_GAP = 700
CLEAR = 500
RING_CLEAR = 1100
RING_GAP = 2200
TAP = 290
RING_METAL = 320
CONTACT_INSET = 400
WELL_OVER_TAP = 400

# vertical nets in the centre column
LINES = {"OUTN": -900, "SP": -300, "SN": 300, "OUTP": 900}

KINDS = {"input": "nfet", "degen": "nfet", "tail": "nfet", "source": "pfet", "cascode": "pfet"}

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
        nets = [self.source if index % 2 == 0 else self.drain for index in range(self.fingers + 1)]
        return [self.strip(index) for index, name in enumerate(nets) if name == net]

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
class Segment:
    net: str
    points: list

    @property
    def span(self):
        return min(self.points) - HALF - OVERHANG, max(self.points) + HALF + OVERHANG


def device(name, size, drain, gate, source, fingers=None):
    fingers = fingers or size.nf
    finger = snap(size.w / size.nf)
    length = snap(size.l)
    return Mos(name, size.kind, finger, length, fingers, drain, gate, source)


def schematic_device(name, sizes, unit=None, fingers=None):
    """A device, or one unit of it, with the nets and size that the netlist gives it."""
    _, drain, gate, source, _, group = next(entry for entry in GM_UNIT_DEVICES if entry[0] == name)
    return device(name if unit is None else f"{name}_{unit}", sizes[group], drain, gate, source, fingers)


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
        self.canvas = magic.Canvas("gm_unit")
        for group, kind in KINDS.items():
            if sizes[group].kind != kind:
                raise DesignError(f"device {group}: the gm_unit layout draws it as an {kind}, "
                                  f"not a {sizes[group].kind}")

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

    # rows

    def draw_devices(self, row):
        for mos in row:
            self.canvas.device(mos.instance, mos.kind, mos.finger, mos.length, mos.fingers, mos.centre, mos.y)

    def row_tracks(self, row, segments, where):
        """Pack the row's horizontal segments into m2 tracks over the diffusion, one via a strip."""
        slots = []
        for segment in sorted(segments, key=lambda s: s.span[0]):
            start, end = segment.span
            for slot in slots:
                if all(start > other.span[1] + 200 or end < other.span[0] - 200 for other in slot):
                    slot.append(segment)
                    break
            else:
                slots.append([segment])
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

    # floorplan

    def build(self):
        sizes = self.sizes
        canvas = self.canvas
        input_size = sizes["input"]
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
                name = "MIP" if letter == "A" else "MIN"
                mos = schematic_device(name, sizes, f"{row_index}{counts[letter]}", per_island)
                counts[letter] += 1
                row.append(mos)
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
            left = device(f"DUMMY_{row_index}L", input_size, "VSS", "VSS", "VSS", 1)
            right = device(f"DUMMY_{row_index}R", input_size, "VSS", "VSS", "VSS", 1)
            left.x = row[0].x - ISLAND_GAP - left.width
            right.x = max(row[-1].right + ISLAND_GAP, COLUMN_GAP // 2)
            dummies[row_index] = (left, right)

        # tail and degeneration row
        bottom = [schematic_device(name, sizes) for name in ("MTP", "MDP", "MDN", "MTN")]
        tail, degen = [bottom[0], bottom[3]], [bottom[1], bottom[2]]
        place_row(bottom[:2], DEVICE_GAP, left_end=-DEGEN_GAP // 2)
        place_row(bottom[2:], DEVICE_GAP, right_start=DEGEN_GAP // 2)

        # pmos row
        top = [schematic_device(name, sizes) for name in ("MPP", "MCP", "MCN", "MPN")]
        source, cascode = [top[0], top[3]], [top[1], top[2]]
        place_row(top[:2], DEVICE_GAP, left_end=-COLUMN_GAP // 2)
        place_row(top[2:], DEVICE_GAP, right_start=COLUMN_GAP // 2)

        nmos_rows = [bottom, lower + list(dummies[1]), upper + list(dummies[0])]
        nmos_half = max(max(-mos.x, mos.right) for row in nmos_rows for mos in row)
        pmos_half = max(max(-mos.x, mos.right) for mos in top)
        p_ring_x = nmos_half + RING_CLEAR + TAP // 2
        n_ring_x = pmos_half + RING_CLEAR + TAP // 2

        # vertical stack from the bottom of the p+ ring
        y = 0
        p_ring_bottom = y
        bottom_channel = self.channel(p_ring_bottom + RING_METAL // 2 + CLEAR, ["VBN", "VTUNE"])
        y = p_ring_bottom + RING_METAL // 2 + CLEAR + self.channel_height(2) + CLEAR
        y_bottom = y + max(mos.reach for mos in bottom)
        for mos in bottom:
            mos.y = y_bottom
        y = y_bottom + max(mos.reach for mos in bottom) + ROW_GAP
        y_lower = y + lower[0].reach
        for mos in nmos_rows[1]:
            mos.y = y_lower
        middle_channel = self.channel(y_lower + lower[0].reach + CLEAR, ["INP", "INN"])
        y = y_lower + lower[0].reach + CLEAR + self.channel_height(2) + CLEAR
        y_upper = y + upper[0].reach
        for mos in nmos_rows[2]:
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

        for row in nmos_rows + [top]:
            self.draw_devices(row)

        # rings and well
        self.ring(-p_ring_x, p_ring_bottom, p_ring_x, p_ring_top, "mvpsd", "mvpsc")
        self.ring(-n_ring_x, n_ring_bottom, n_ring_x, n_ring_top, "mvnsd", "mvnsc")
        well = TAP // 2 + WELL_OVER_TAP
        canvas.rect("nwell", -n_ring_x - well, n_ring_bottom - well, n_ring_x + well, n_ring_top + well)

        # diffusion wiring of the input rows
        heights = {}
        for row in (lower, upper):
            segments = []
            for net in ("SP", "SN", "OUTN", "OUTP"):
                points = [x for mos in row for x in mos.strips(net)] + [LINES[net]]
                segments.append(Segment(net, points))
            for net, ys in self.row_tracks(row, segments, "input pair").items():
                heights.setdefault(net, []).extend(ys)

        # diffusion wiring of the tail and degeneration row
        segments = [
            Segment("SP", tail[0].strips("SP") + degen[0].strips("SP") + [LINES["SP"]]),
            Segment("SN", degen[1].strips("SN") + tail[1].strips("SN") + [LINES["SN"]]),
            Segment("DM", degen[0].strips("DM") + degen[1].strips("DM")),
            Segment("VSS", tail[0].strips("VSS") + [-p_ring_x]),
            Segment("VSS", tail[1].strips("VSS") + [p_ring_x]),
        ]
        for net, ys in self.row_tracks(bottom, segments, "tail and degeneration").items():
            heights.setdefault(net, []).extend(ys)

        # diffusion wiring of the pmos row
        segments = [
            Segment("XP", source[0].strips("XP") + cascode[0].strips("XP")),
            Segment("XN", cascode[1].strips("XN") + source[1].strips("XN")),
            Segment("OUTN", cascode[0].strips("OUTN") + [LINES["OUTN"]]),
            Segment("OUTP", cascode[1].strips("OUTP") + [LINES["OUTP"]]),
            Segment("VDD", source[0].strips("VDD") + [-n_ring_x]),
            Segment("VDD", source[1].strips("VDD") + [n_ring_x]),
        ]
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

        # gates of the tail, degeneration and pmos devices
        for row, side, channel in ((bottom, -1, bottom_channel), (top, 1, top_channel)):
            for mos in row:
                strap = mos.strap(side)
                canvas.rect("metal1", *strap)
                self.stub(mos.centre, strap, channel[mos.gate])

        # gate tracks reach both sides of the cell
        for channel, ring_x in ((bottom_channel, p_ring_x), (middle_channel, p_ring_x), (top_channel, n_ring_x)):
            for net, y in channel.items():
                self.track(-ring_x - TAP // 2, ring_x + TAP // 2, y)

        # dummies: drain, source and gate joined over the top bar and tied to the ring
        for left, right in dummies.values():
            for dummy, ring_x, outer in ((left, -p_ring_x, left.strip(0)), (right, p_ring_x, right.strip(1))):
                _, high = BAR[dummy.kind]
                top_y = dummy.y + dummy.finger // 2
                canvas.rect("metal1", dummy.strip(0) - 115, top_y - 400, dummy.strip(1) + 115, top_y + high)
                canvas.rect("metal1", ring_x, dummy.y - 150, outer, dummy.y + 150)

        # ports
        left_p, left_n = -p_ring_x, -n_ring_x
        y_gap = (p_ring_top + n_ring_bottom) // 2
        canvas.label("INP", "metal2", left_p, middle_channel["INP"])
        canvas.label("INN", "metal2", -left_p, middle_channel["INN"])
        canvas.label("OUTP", "metal2", LINES["OUTP"], y_gap)
        canvas.label("OUTN", "metal2", LINES["OUTN"], y_gap)
        canvas.label("VTUNE", "metal2", left_p, bottom_channel["VTUNE"])
        canvas.label("VBN", "metal2", -left_p, bottom_channel["VBN"])
        canvas.label("VCP", "metal2", left_n, top_channel["VCP"])
        canvas.label("CMFB", "metal2", -left_n, top_channel["CMFB"])
        canvas.label("VDD", "metal1", left_n, (n_ring_bottom + n_ring_top) // 2)
        canvas.label("VSS", "metal1", left_p, (p_ring_bottom + p_ring_top) // 2)

        x0, y0, _, _ = canvas.bounds()
        canvas.shift(-x0, -y0)
        return canvas


def build(sizes_file="design/lpf5_8k/gm_unit_adopted.toml", out_dir="build/gm_unit"):
    sizes = read_sizes(sizes_file)[0]
    canvas = GmUnit(sizes).build()
    out = new_folder(out_dir, "layout")
    magic.check()
    out.mkdir(parents=True, exist_ok=True)
    # a stale gm_unit.mag would be loaded instead of a new cell
    for stale in [out / "gm_unit.mag", out / "gm_unit.gds", *out.glob("sky130_fd_pr__?fet_g5v0d10v5_*.mag")]:
        stale.unlink(missing_ok=True)
    script = out / "gm_unit.tcl"
    script.write_text(canvas.tcl("gm_unit"))
    magic.run(script, out)
    gds = out / "gm_unit.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise DesignError(f"magic wrote no {gds}")
    x0, y0, x1, y1 = canvas.bounds()
    return {"mag": out / "gm_unit.mag", "gds": gds, "width_um": (x1 - x0) / 1000, "height_um": (y1 - y0) / 1000}
