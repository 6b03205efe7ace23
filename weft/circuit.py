"""Devices, nets and pairs of a cell, as the layout generator and the views read them.

A cell description names its devices with their kit device, terminals and sizes, the band
each device sits in, the mirror-symmetric device pairs and the differential net pairs. It
knows nothing of layout; the schematic in cells/CELL.cdl is written apart from it.
"""

from dataclasses import dataclass, field

BANDS = ("tail", "switch", "stack", "cross", "load", "upper")

TERMINALS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "rppd": ("plus", "minus"),
}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nets: dict
    band: str
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    segments: int = 1
    resistance: float = 0.0

    def __post_init__(self):
        if self.kind not in TERMINALS:
            raise ValueError(f"device {self.name}: unknown kind {self.kind}")
        if set(self.nets) != set(TERMINALS[self.kind]):
            raise ValueError(f"device {self.name}: terminals {sorted(self.nets)} "
                             f"are not {sorted(TERMINALS[self.kind])}")
        if self.band not in BANDS:
            raise ValueError(f"device {self.name}: unknown band {self.band}")


@dataclass(frozen=True)
class Slice:
    """One slice of a composed cell: a cell description placed and routed on its own,
    and the composed cell's net on each of its nets. Nets it does not name are the slice's
    own and take its role as a prefix."""
    role: str
    cell: object
    nets: dict

    def net(self, name):
        if name is None or name in SUPPLY_NAMES:
            return name
        return self.nets.get(name, f"{self.role}_{name}")

    def devices(self):
        """The slice's devices as the composed cell holds them, each named after its role
        and on the composed cell's nets."""
        return [Device(f"{self.role}_{device.name}", device.kind,
                       {terminal: self.net(net) for terminal, net in device.nets.items()},
                       device.band, device.width, device.length, device.fingers,
                       device.segments, device.resistance)
                for device in self.cell.devices]


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"
    # "mcml" swings VDD / 3 below VDD; "cmos" swings from rail to rail
    swing: str = "mcml"

    def __post_init__(self):
        if self.swing not in ("mcml", "cmos"):
            raise ValueError(f"pin {self.name}: unknown swing {self.swing}")


@dataclass
class Cell:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    device_pairs: list = field(default_factory=list)
    net_pairs: list = field(default_factory=list)
    lef_class: str = "CORE"
    function: dict = field(default_factory=dict)
    sites: int = 0
    tail_current: float = 0.0
    # devices with no partner sit on the axis; a cell with no differential pins sets
    # this false and places them anywhere
    centred: bool = True
    # a sequential cell's Liberty latch group, {"enable": pin, "data": pin}
    latch: dict = field(default_factory=dict)
    # Metal1 track of each band's first contact row, where it differs from the default
    band_tracks: dict = field(default_factory=dict)
    # {(true, complement): (edge, lowest track of the true pin)} for pin pairs on fixed
    # edge ports; other pin pairs share the column on the cell's axis
    edge_ports: dict = field(default_factory=dict)
    # Metal1 tracks that the cell's own routing leaves free from edge to edge
    through_tracks: tuple = ()
    # the slices of a composed cell, left to right
    slices: list = field(default_factory=list)
    # a flip-flop's Liberty ff group, {"clocked_on": pin, "next_state": pin}
    flop: dict = field(default_factory=dict)
    # {net: (edge, track)} of a Metal1 stub that carries a net to a side edge, where the
    # cell that a slice is composed into picks it up, or {net: [(edge, track), ...]} for a
    # net with a stub at each of several places
    edge_feeds: dict = field(default_factory=dict)
    # Metal1 of two footprints is kept a routing channel apart, one wire and its spacing
    # on both sides, so that a wire can run down between any two devices
    channels: bool = False
    # a device with no partner may be placed mirrored, to turn its gate pad to either side
    free_orientation: bool = False
    # {first device of a pair: "left" or "right"}, the side of the axis it takes; as the
    # first device is drawn as it is and its partner mirrored, "left" turns their gate pads
    # towards each other and "right" away from each other
    pair_sides: dict = field(default_factory=dict)
    # {edge: um} next to a side edge that no device takes, so that the wires of the edge
    # ports there can leave them
    port_clearance: dict = field(default_factory=dict)

    @property
    def ports(self):
        return [pin.name for pin in self.pins]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")

    def feeds(self):
        """(net, edge, track) of every feed."""
        found = []
        for net, places in self.edge_feeds.items():
            for edge, track in (places if isinstance(places, list) else [places]):
                found.append((net, edge, track))
        return found

    def nets(self):
        names = []
        for device in self.devices:
            for net in device.nets.values():
                if net not in names:
                    names.append(net)
        return names

    def signal_pins(self):
        return [pin for pin in self.pins if pin.use == "SIGNAL"]


SUPPLY_PINS = [
    Pin("VDD", "INOUT", "POWER"),
    Pin("VSS", "INOUT", "GROUND"),
    Pin("VBN", "INPUT", "ANALOG"),
]
SUPPLY_NAMES = {pin.name for pin in SUPPLY_PINS}
