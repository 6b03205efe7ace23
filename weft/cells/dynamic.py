"""The dynamic flop weft_dff_dyn: two clocked MCML stages whose state, while they hold,
sits on their output nodes.

Each stage (a slice) is an MCML gate whose tail is switched by the clock and whose loads
hang from VDD through PMOS switches. While a stage is transparent its tail conducts and its
switches are on, so it is a buffer with the latch's levels. While it holds, its tail switch
is off, so it draws no tail current, and its PMOS switches are off, so each output node,
with the resistor above it, keeps its voltage on its own capacitance.

An MCML clock cannot switch such a stage (design review D3), so the flop takes one
full-swing clock CK and a clock slice makes three phases from it with a chain of three
inverters: CKA = !CK (one stage), CKB = CK (two stages) and CKC = !CK (three stages). The
master is transparent while CK is low, its switches on CKB and its tail on CKC; the slave
while CK is high, its switches on CKA and its tail on CKB. So every stage cuts its loads one
inverter delay before it cuts its tail, while its tail still holds the low side down, and
turns its loads on one delay before its tail. A switch that turns off pushes charge into
the node above its resistor; an NMOS whose source and drain are both that node and whose
gate is the stage's tail phase, which falls as the switch's gate rises, takes most of it
back, so the held levels stay near the transparent ones.

The sizes come from schematic runs of the flop at 1 GHz at tt and ss (The dynamic flop
weft_dff_dyn).
"""

from weft.cells.buffer import SWING
from weft.cells.latch import CURRENT, SLICE_FEEDS, SLICE_PORTS, THROUGH_TRACKS, TAIL
from weft.circuit import SUPPLY_PINS, Cell, Device, Pin, Slice

MINIMUM_LENGTH = 0.13

CLOCK_SWITCH = (4.0, MINIMUM_LENGTH)
INPUT_PAIR = (6.0, MINIMUM_LENGTH)
# Each load switch has at most 200 ohm on at ss (WEFT architecture, section Cells), which
# an sg13_lv_pmos of L = 0.13 um reaches at about 16 um with its gate at 0 V
LOAD_SWITCH = (16.0, MINIMUM_LENGTH)
# the NMOS that takes back the charge a load switch pushes into the node above its load
COMPENSATION = (5.0, MINIMUM_LENGTH)

# an rppd that ends on a net other than VDD has an even number of segments
LOAD_SEGMENTS = 4

# NMOS and PMOS widths in um of each inverter of the clock chain: CKA drives the slave's
# load switches, CKB the master's load switches, the slave's tail switch and compensation
# and the last inverter, CKC the master's tail switch and compensation
CLOCK_CHAIN = (("a", "CK", "CKA", (8.0, 16.0)),
               ("b", "CKA", "CKB", (8.0, 16.0)),
               ("c", "CKB", "CKC", (2.0, 4.0)))

# Metal1 tracks of each band, low enough that the input pair and the compensation
# devices fit under the load switches
BAND_TRACKS = {"tail": 3, "switch": 7, "stack": 10, "cross": 7, "load": 9, "upper": 14}

# the clock slice's outputs: CKC and CKB as a pair on the right edge, where the master's
# CK and CK_N pins sit across the seam, and CKA on a feed at the master's through-track,
# which carries it over the master to the slave's CK_N pin
CLOCK_PORTS = {("CKC", "CKB"): ("right", SLICE_PORTS[("CK", "CK_N")][1])}
CLOCK_FEEDS = {"CKA": ("right", THROUGH_TRACKS[0])}

MASTER = {"D": "D", "D_N": "D_N", "CK": "CKC", "CK_N": "CKB", "Q": "M", "Q_N": "M_N"}
SLAVE = {"D": "M", "D_N": "M_N", "CK": "CKB", "CK_N": "CKA", "Q": "Q", "Q_N": "Q_N"}
CLOCK = {"CK": "CK", "CKA": "CKA", "CKB": "CKB", "CKC": "CKC"}


def stage_slice():
    """One clocked stage as a slice, with the static latch's port contract: D and D_N,
    CK (the tail phase) and CK_N (the load-switch phase) on the left edge, Q and Q_N on
    the right, CK_N carried to a feed on the right edge."""
    switch_width, switch_length = CLOCK_SWITCH
    input_width, input_length = INPUT_PAIR
    load_width, load_length = LOAD_SWITCH
    compensation_width, compensation_length = COMPENSATION
    tail_width, tail_length = TAIL
    pins = [
        Pin("D", "INPUT"),
        Pin("D_N", "INPUT"),
        Pin("CK", "INPUT", swing="cmos"),
        Pin("CK_N", "INPUT", swing="cmos"),
        Pin("Q", "OUTPUT"),
        Pin("Q_N", "OUTPUT"),
        *SUPPLY_PINS,
    ]
    # S is the tail's drain, SD the common source of the input pair, T and T_N the nodes
    # between each load switch and its load
    devices = [
        Device("tail", "nmos", {"d": "S", "g": "VBN", "s": "VSS", "b": "VSS"}, "tail",
               width=tail_width, length=tail_length),
        Device("clock", "nmos", {"d": "SD", "g": "CK", "s": "S", "b": "VSS"}, "switch",
               width=switch_width, length=switch_length),
        Device("in", "nmos", {"d": "Q_N", "g": "D", "s": "SD", "b": "VSS"}, "stack",
               width=input_width, length=input_length),
        Device("in_n", "nmos", {"d": "Q", "g": "D_N", "s": "SD", "b": "VSS"}, "stack",
               width=input_width, length=input_length),
        Device("cut_n", "pmos", {"d": "T_N", "g": "CK_N", "s": "VDD", "b": "VDD"}, "upper",
               width=load_width, length=load_length),
        Device("cut", "pmos", {"d": "T", "g": "CK_N", "s": "VDD", "b": "VDD"}, "upper",
               width=load_width, length=load_length),
        Device("comp_n", "nmos", {"d": "T_N", "g": "CK", "s": "T_N", "b": "VSS"}, "cross",
               width=compensation_width, length=compensation_length),
        Device("comp", "nmos", {"d": "T", "g": "CK", "s": "T", "b": "VSS"}, "cross",
               width=compensation_width, length=compensation_length),
        Device("load_n", "rppd", {"plus": "T_N", "minus": "Q_N"}, "load",
               width=0.5, segments=LOAD_SEGMENTS, resistance=SWING / CURRENT),
        Device("load", "rppd", {"plus": "T", "minus": "Q"}, "load",
               width=0.5, segments=LOAD_SEGMENTS, resistance=SWING / CURRENT),
    ]
    return Cell(
        name="weft_dff_dyn_stage",
        pins=pins,
        devices=devices,
        device_pairs=[("in", "in_n"), ("cut_n", "cut"), ("comp_n", "comp")],
        centred=False,
        net_pairs=[("D", "D_N"), ("CK", "CK_N"), ("Q", "Q_N")],
        tail_current=CURRENT,
        band_tracks=BAND_TRACKS,
        edge_ports=dict(SLICE_PORTS),
        through_tracks=THROUGH_TRACKS,
        edge_feeds=dict(SLICE_FEEDS),
        channels=True,
        free_orientation=True,
    )


def clock_devices():
    devices = []
    for name, source, target, (nmos_width, pmos_width) in CLOCK_CHAIN:
        devices += [
            Device(f"inv_{name}_n", "nmos", {"d": target, "g": source, "s": "VSS", "b": "VSS"},
                   "switch", width=nmos_width, length=MINIMUM_LENGTH),
            Device(f"inv_{name}_p", "pmos", {"d": target, "g": source, "s": "VDD", "b": "VDD"},
                   "upper", width=pmos_width, length=MINIMUM_LENGTH),
        ]
    return devices


def clock_slice():
    """The chain of three inverters that makes CKA, CKB and CKC from CK."""
    pins = [
        Pin("CK", "INPUT", swing="cmos"),
        Pin("CKC", "OUTPUT", swing="cmos"),
        Pin("CKB", "OUTPUT", swing="cmos"),
        *SUPPLY_PINS,
    ]
    return Cell(
        name="weft_dff_dyn_clock",
        pins=pins,
        devices=clock_devices(),
        centred=False,
        net_pairs=[("CKC", "CKB")],
        band_tracks=BAND_TRACKS,
        edge_ports=dict(CLOCK_PORTS),
        through_tracks=(),
        edge_feeds=dict(CLOCK_FEEDS),
        channels=True,
        free_orientation=True,
    )


def dff_dyn():
    stage = stage_slice()
    parts = [Slice("clock", clock_slice(), CLOCK), Slice("master", stage, MASTER),
             Slice("slave", stage, SLAVE)]
    pins = [
        Pin("D", "INPUT"),
        Pin("D_N", "INPUT"),
        Pin("CK", "INPUT", swing="cmos"),
        Pin("Q", "OUTPUT"),
        Pin("Q_N", "OUTPUT"),
        *SUPPLY_PINS,
    ]
    return Cell(
        name="weft_dff_dyn",
        pins=pins,
        devices=[device for part in parts for device in part.devices()],
        centred=False,
        net_pairs=[("D", "D_N"), ("Q", "Q_N")],
        flop={"clocked_on": "CK", "next_state": "D"},
        function={"Q": "IQ", "Q_N": "IQN"},
        # one stage conducts at a time
        tail_current=CURRENT,
        slices=parts,
    )


def cells():
    return [dff_dyn()]
