"""Device footprints: the drawn shapes of one device, with their terminals, in local nm.

The footprints are an sg13_lv_nmos drawn with horizontal gates, one finger above the
other, an sg13_lv_pmos hanging from the VDD rail, a folded rppd of vertical segments, the
pin pair, the single pin and a slice's feed. A footprint's y positions are fixed by its band, so every terminal lands on a
Metal1 track, and the placement model only moves footprints along x and mirrors them.

Shapes are (layer, x1, y1, x2, y2, net) in integer nm. A net of None marks a shape that
carries no routed net (implants, markers, poly). A shape on RESERVED is Metal1 that a
footprint keeps for a via pad of its own net without drawing it: the placement keeps
other footprints' Metal1 and the router other nets' Metal1 at least M1.b from it.
"""

from dataclasses import dataclass, field

from weft import template
from weft.rules import default as default_rules

NM = 1000
# the layer of reserved, undrawn Metal1
RESERVED = "Metal1 reserved"


def nm(value):
    return int(round(value * NM))


def track(index):
    return nm(template.track_y(index))


@dataclass
class Footprint:
    name: str
    kind: str
    shapes: list = field(default_factory=list)
    mirrored: bool = False
    # (net, kind, box) of each terminal on Metal1, kind "strip", "head" or "gate"
    terminals: list = field(default_factory=list)

    def add(self, layer, x1, y1, x2, y2, net=None):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} shape")
        self.shapes.append((layer, x1, y1, x2, y2, net))

    def terminal(self, net, kind, x1, y1, x2, y2):
        self.add("Metal1", x1, y1, x2, y2, net)
        self.terminals.append((net, kind, (x1, y1, x2, y2)))

    def extent(self, layers=None):
        """Bounding box of the drawn shapes, or of the given layers' shapes."""
        boxes = [s[1:5] for s in self.shapes
                 if (s[0] != RESERVED if layers is None else s[0] in layers)]
        if not boxes:
            return None
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def layers(self):
        return sorted({s[0] for s in self.shapes})

    def layer_extent(self, layer):
        return self.extent((layer,))

    def placed(self, x, mirror):
        """Shapes and terminals moved to x, mirrored about the footprint's own x extent."""
        left, _, right, _ = self.extent()

        def move(x1, x2):
            if mirror:
                x1, x2 = left + right - x2, left + right - x1
            return x + x1 - left, x + x2 - left

        shapes = []
        for layer, x1, y1, x2, y2, net in self.shapes:
            a, b = move(x1, x2)
            shapes.append((layer, a, y1, b, y2, net))
        terminals = []
        for net, kind, (x1, y1, x2, y2) in self.terminals:
            a, b = move(x1, x2)
            terminals.append((net, kind, (a, y1, b, y2)))
        return shapes, terminals


def _band_cover(low, high, track_index):
    """Stretch a Metal1 span so that it covers the whole band of a track."""
    half = nm(template.M1_WIRE) // 2
    centre = track(track_index)
    return min(low, centre - half), max(high, centre + half)


def contact_row(rules, x1, x2, y_centre):
    """Contacts along a row from x1 to x2, centred; returns their boxes."""
    size = nm(rules["Cnt.a"])
    space = nm(rules["Cnt.b"])
    count = max(1, (x2 - x1 + space) // (size + space))
    used = count * size + (count - 1) * space
    start = x1 + ((x2 - x1 - used) // 2 // 5) * 5
    boxes = []
    for index in range(count):
        left = start + index * (size + space)
        boxes.append((left, y_centre - size // 2, left + size, y_centre + size // 2))
    return boxes


def nmos(device, source_track, gate_at, rules=None):
    """An sg13_lv_nmos with horizontal gates, one finger above the other.

    The source contact row of the first finger is centred on source_track, and rows of
    source and drain alternate upwards, one gate length and two contact spacings apart.
    gate_at is "legs" (poly legs at both ends, which join every finger and run down to a
    contact under the VBN track) or "end" (one finger, with a poly pad beyond the right
    end of the channel and its contact on the drain's track).
    """
    return _mos(device, source_track, gate_at, rules or default_rules(), ("s", "d"), 1)


def pmos(device, drain_track, rules=None):
    """An sg13_lv_pmos of one finger whose source hangs from the VDD rail.

    The drain row sits on drain_track and the source row above it. A bar joins the source
    to the rail over an ntap1 square left of the channel, which ties the NWell. The gate
    pad lies beyond the right end of the channel, its contact on the drain's track. The
    NWell covers the device and the tie, and keeps half of NW.b from the top edge.
    """
    rules = rules or default_rules()
    if device.nets["s"] != "VDD" or device.nets["b"] != "VDD":
        raise ValueError(f"{device.name}: a PMOS footprint needs its source and bulk on VDD")
    footprint = _mos(device, drain_track, "end", rules, ("d", "s"), 0)
    footprint.kind = "pmos"
    width = nm(device.width)
    _, active_bottom, _, active_top = footprint.layer_extent("Activ")
    contact = nm(rules["Cnt.a"])
    active_enclosure = nm(rules["Cnt.c"])
    gate_enclosure = nm(rules["pSD.i"])
    implant = max(nm(rules["pSD.c"]), gate_enclosure)
    m1_endcap = nm(rules["M1.c1"])

    # pSD over the P+ diffusion and the gate, 0.30 um past the channel's ends
    footprint.add("pSD", -gate_enclosure, active_bottom - implant, width + gate_enclosure,
                  active_top + implant)

    # ntap1 square on the source row, a pSD.d1 step outside the pSD
    source = [t for t in footprint.terminals if t[0] == "VDD"][0]
    source_low, source_high = source[2][1], source[2][3]
    pitch = contact + 2 * nm(rules["Cnt.f"]) + nm(device.length)
    source_y = track(drain_track) + pitch
    tie = contact + 2 * active_enclosure
    while tie * tie < nm(rules["Act.d"]) * NM:
        tie += 5
    tie_right = -gate_enclosure - nm(rules["pSD.d1"])
    tie_right = -((-tie_right + 4) // 5 * 5)
    tie_left = tie_right - tie
    footprint.add("Activ", tie_left, source_y - tie // 2, tie_right, source_y + tie // 2)
    centre = (tie_left + tie_right) // 2
    footprint.add("Cont", centre - contact // 2, source_y - contact // 2,
                  centre + contact // 2, source_y + contact // 2)

    # the source strip reaches over the tie and up to the rail
    pad = contact // 2 + m1_endcap
    half = nm(template.M1_WIRE) // 2
    rail = nm(template.ROW_HEIGHT - template.RAIL_WIDTH / 2)
    footprint.add("Metal1", centre - pad, source_low, source[2][0], source_high, "VDD")
    footprint.add("Metal1", centre - pad, source_low, centre + pad, rail + half, "VDD")

    # The well stops half of NW.b short of the top edge. A well drawn up to the edge would
    # meet the well of a cell in the flipped row above at any x offset, and the two leave
    # notches and slivers where they overlap in part.
    well_enclosure = nm(rules["NW.c"])
    tie_enclosure = nm(rules["NW.e"])
    well_left = min(-well_enclosure, tie_left - tie_enclosure)
    well_top = max(active_top + well_enclosure, source_y + tie // 2 + tie_enclosure)
    if well_top > nm(template.ROW_HEIGHT) - (nm(rules["NW.b"]) + 1) // 2:
        raise ValueError(f"{device.name}: its NWell comes within half of NW.b of the top edge")
    footprint.add("NWell", well_left, active_bottom - well_enclosure, width + well_enclosure,
                  well_top)
    return footprint


def _mos(device, first_track, gate_at, rules, order, gate_row):
    """The rows, gates and gate access shared by both transistor footprints; order names
    the terminal of the even and the odd contact rows, bottom first."""
    footprint = Footprint(device.name, "nmos")
    width = nm(device.width)
    length = nm(device.length)
    contact = nm(rules["Cnt.a"])
    active_enclosure = nm(rules["Cnt.c"])
    contact_to_gate = nm(rules["Cnt.f"])
    endcap = nm(rules["Gat.c"])
    poly_enclosure = nm(rules["Cnt.d"])
    m1_endcap = nm(rules["M1.c1"])
    m1_space = nm(rules["M1.b"])
    contact_to_active = nm(rules["Cnt.e"])
    if device.fingers < 1:
        raise ValueError(f"{device.name}: an NMOS needs at least one finger")
    if gate_at == "end" and device.fingers != 1:
        raise ValueError(f"{device.name}: a gate pad at the end serves one finger only")

    pitch = contact + 2 * contact_to_gate + length
    first_y = track(first_track)
    row_y = [first_y + index * pitch for index in range(device.fingers + 1)]
    active_bottom = row_y[0] - contact // 2 - active_enclosure
    active_top = row_y[-1] + contact // 2 + active_enclosure
    footprint.add("Activ", 0, active_bottom, width, active_top)
    gates = []
    for index in range(device.fingers):
        bottom = row_y[index] + contact // 2 + contact_to_gate
        footprint.add("GatPoly", -endcap, bottom, width + endcap, bottom + length)
        gates.append((bottom, bottom + length))
    gate_top = gates[-1][1]

    # source and drain rows, each stretched over its nearest track
    nets = device.nets
    strips = []
    for index, y_centre in enumerate(row_y):
        net = nets[order[index % 2]]
        cuts = contact_row(rules, active_enclosure, width - active_enclosure, y_centre)
        for box in cuts:
            footprint.add("Cont", *box)
        low, high = y_centre - contact // 2, y_centre + contact // 2
        low, high = _band_cover(low, high, round(y_centre / track(1)))
        if strips and low - strips[-1] < m1_space:
            raise ValueError(f"{device.name}: finger rows come within M1.b of each other")
        strips.append(high)
        footprint.terminal(net, "strip", cuts[0][0] - m1_endcap, low,
                           cuts[-1][2] + m1_endcap, high)

    pad = contact + 2 * poly_enclosure
    gate = nets["g"]
    pad_row_y = row_y[gate_row]
    if gate_at == "legs":
        vbn = nm(template.vbn_y())
        for side in (-1, 1):
            if side < 0:
                x2 = -endcap
                x1 = x2 - pad
            else:
                x1 = width + endcap
                x2 = x1 + pad
            footprint.add("GatPoly", x1, vbn - pad // 2, x2, gate_top)
            centre = (x1 + x2) // 2
            footprint.add("Cont", centre - contact // 2, vbn - contact // 2,
                          centre + contact // 2, vbn + contact // 2)
        if active_bottom - (vbn + contact // 2) < contact_to_active:
            raise ValueError(f"{device.name}: channel too close to the VBN contacts")
    elif gate_at == "end":
        # pad beyond the channel end, its contact on a contact row's track so that the
        # gate terminal clears that row's strip by M1.b
        gate_bottom, gate_top = gates[0]
        drain_m1_right = width - active_enclosure + m1_endcap
        gate_track = round(pad_row_y / track(1))
        gate_y = track(gate_track)
        x1 = max(width + contact_to_active - poly_enclosure,
                 drain_m1_right + m1_space + m1_endcap - poly_enclosure)
        x1 = (x1 + 4) // 5 * 5
        x2 = x1 + pad
        footprint.add("GatPoly", width, gate_bottom, x1, gate_top)
        footprint.add("GatPoly", x1, min(gate_bottom, gate_y - pad // 2), x2,
                      max(gate_top, gate_y + pad // 2))
        centre = (x1 + x2) // 2
        footprint.add("Cont", centre - contact // 2, gate_y - contact // 2,
                      centre + contact // 2, gate_y + contact // 2)
        low, high = _band_cover(gate_y - contact // 2, gate_y + contact // 2, gate_track)
        footprint.terminal(gate, "gate", centre - contact // 2 - m1_endcap, low,
                           centre + contact // 2 + m1_endcap, high)
    else:
        raise ValueError(f"{device.name}: unknown gate access {gate_at}")
    return footprint


def rppd_segment_length(device, rules=None):
    """Body length of each segment, from the head and sheet resistance of the kit."""
    sheet = 260.0
    head = 35.0 / device.width
    heads = 2 * device.segments * head
    total = (device.resistance - heads) * device.width / sheet
    if total <= 0:
        raise ValueError(f"{device.name}: {device.resistance} ohm is below the heads alone")
    return total / device.segments


def rppd(device, bottom_track, rules=None):
    """A folded rppd of vertical segments joined by Metal1 jumpers.

    With an odd number of segments, segment 0 starts at the top head (the plus terminal,
    joined to the VDD rail) and the last segment ends at a bottom head centred on
    bottom_track (the minus terminal). With an even number both terminals are bottom
    heads, plus at the left and minus at the right, and either may be any net.
    """
    rules = rules or default_rules()
    hanging = device.segments % 2 == 1
    if hanging and device.nets["plus"] != "VDD":
        raise ValueError(f"{device.name}: an odd rppd hangs from VDD; give it an even "
                         f"number of segments to end on another net")
    footprint = Footprint(device.name, "rppd")
    width = nm(device.width)
    if width < nm(rules["Rppd.a"]):
        raise ValueError(f"{device.name}: rppd narrower than Rppd.a")
    body = nm(rppd_segment_length(device, rules))
    body = (body + 2) // 5 * 5
    if body < nm(rules["Rppd.e"]):
        raise ValueError(f"{device.name}: rppd segment shorter than Rppd.e")
    contact = nm(rules["Cnt.a"])
    salblock_to_contact = nm(rules["Rppd.c"])
    poly_enclosure = nm(rules["Cnt.d"])
    poly_space = nm(rules["Gat.b"])
    implant = max(nm(rules["Rppd.b"]), nm(rules["pSD.n"]))
    extblock = nm(rules["Rppd.d"])
    salblock_over = nm(rules["Sal.c"])
    m1_endcap = nm(rules["M1.c1"])

    bottom_y = track(bottom_track)
    salblock_bottom = bottom_y + contact // 2 + salblock_to_contact
    salblock_top = salblock_bottom + body
    top_y = salblock_top + salblock_to_contact + contact // 2
    poly_bottom = bottom_y - contact // 2 - poly_enclosure
    poly_top = top_y + contact // 2 + poly_enclosure
    pitch = width + poly_space

    heads = []
    for index in range(device.segments):
        x1 = index * pitch
        footprint.add("GatPoly", x1, poly_bottom, x1 + width, poly_top)
        centre = x1 + width // 2
        for y in (bottom_y, top_y):
            footprint.add("Cont", centre - contact // 2, y - contact // 2,
                          centre + contact // 2, y + contact // 2)
        # marker over each body alone, since Magic reads PolyRes as resistor poly
        footprint.add("PolyRes", x1, salblock_bottom, x1 + width, salblock_top)
        heads.append(centre)

    right = (device.segments - 1) * pitch + width
    footprint.add("SalBlock", -salblock_over, salblock_bottom, right + salblock_over, salblock_top)
    footprint.add("pSD", -implant, poly_bottom - implant, right + implant, poly_top + implant)
    footprint.add("EXTBlock", -extblock, poly_bottom - extblock, right + extblock, poly_top + extblock)

    # heads and jumpers; the top jumpers and the plus head share the top row
    half = nm(template.M1_WIRE) // 2
    pad = contact // 2 + m1_endcap
    plus, minus = device.nets["plus"], device.nets["minus"]
    top_low, top_high = top_y - half, top_y + half
    bottom_low, bottom_high = _band_cover(bottom_y - half, bottom_y + half, bottom_track)

    rail = nm(template.ROW_HEIGHT - template.RAIL_WIDTH / 2)
    if device.segments > 1 and top_high + nm(rules["M1.e"]) > rail:
        raise ValueError(f"{device.name}: the top jumper comes within M1.e of the VDD rail")
    if hanging:
        footprint.add("Metal1", heads[0] - pad, top_low, heads[0] + pad, rail + half, plus)
    else:
        footprint.terminal(plus, "head", heads[0] - pad, bottom_low, heads[0] + pad, bottom_high)
    for index in range(device.segments - 1):
        inner = f"{device.name}.{index + 1}"
        at_bottom = (index % 2 == 0) == hanging
        y_low, y_high = (bottom_low, bottom_high) if at_bottom else (top_low, top_high)
        footprint.add("Metal1", heads[index] - pad, y_low, heads[index + 1] + pad, y_high, inner)
    footprint.terminal(minus, "head", heads[-1] - pad, bottom_low, heads[-1] + pad, bottom_high)
    return footprint


def single_pin(name, low, high):
    """The Metal1 bar of a pin with no complement, on the Metal2 track at x = 0."""
    footprint = Footprint(f"pin {name}", "pins")
    half = nm(template.M1_WIRE) // 2
    footprint.terminal(name, "pin", -half, track(low) - half, half, track(high) + half)
    return footprint


def feed(name, track_index, length):
    """A Metal1 stub of one net on a track, from x = 0 to the given length, that a slice
    leaves at its side edge for the cell it is composed into."""
    footprint = Footprint(f"feed {name}", "feed")
    half = nm(template.M1_WIRE) // 2
    footprint.terminal(name, "feed", 0, track(track_index) - half, length, track(track_index) + half)
    return footprint


def pin_pair(pair, rules=None):
    """The two Metal1 bars of a differential pin pair, with column 0 at x = 0.

    A block router reaches a true pin in pair mode only where its copy lands on the
    complement, one track above the true pin's end in a row of one orientation and one
    below in the other, so the complement's end tracks must take a via. There every Via1
    pad of Metal1 reaches past the bar, across its sides or beyond its end, so the
    footprint reserves the wide pad of Via1_XX on each end track: V1.a plus V1.c1 at each
    side across the bar, one wire wide along it, like the router's own pads. The router
    may keep the tall pad clear instead (route.reserved_pads).
    """
    rules = rules or default_rules()
    footprint = Footprint(f"pins {pair.true}", "pins")
    half = nm(template.M1_WIRE) // 2
    pitch = nm(template.M2_PITCH)
    for net, column, (low, high) in (
        (pair.true, 0, pair.true_span()),
        (pair.complement, 1, pair.complement_span()),
    ):
        x = column * pitch
        footprint.terminal(net, "pin", x - half, track(low) - half, x + half, track(high) + half)
    endcap = nm(rules["V1.a"]) // 2 + nm(rules["V1.c1"])
    x = pitch
    for end in pair.complement_span():
        y = track(end)
        footprint.add(RESERVED, x - endcap, y - half, x + endcap, y + half, pair.complement)
    return footprint
