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

The switch sizes come from schematic runs, and the clock chain and the compensation from
runs of the extracted flop at 1 GHz at tt and ss (The dynamic flop weft_dff_dyn).
"""

from weft.cells.buffer import SWING
from weft.cells.latch import CURRENT, TAIL
from weft.circuit import SUPPLY_PINS, Cell, Device, Pin, Slice

MINIMUM_LENGTH = 0.13

CLOCK_SWITCH = (4.0, MINIMUM_LENGTH)
INPUT_PAIR = (6.0, MINIMUM_LENGTH)
# Each load switch has at most 200 ohm on at ss (WEFT architecture, section Cells), which
# an sg13_lv_pmos of L = 0.13 um reaches at about 16 um with its gate at 0 V
LOAD_SWITCH = (16.0, MINIMUM_LENGTH)
# the NMOS that takes back the charge a load switch pushes into the node above its load
COMPENSATION = (4.0, MINIMUM_LENGTH)

# The clock edges kick VBN through the wires beside its track and the tails' own overlap.
# In runs of the extracted flop with one weft_bias the kicks reached 0.49 to 0.59 V around
# 0.54 V, and the slave's tail fell to 78 uA, so the clock slice holds a gate on VBN in its
# free tail band
FILTER = (24.0, 1.0)

# an rppd that ends on a net other than VDD has an even number of segments
LOAD_SEGMENTS = 4

# NMOS and PMOS widths in um of each inverter of the clock chain: CKA drives the slave's
# load switches, CKB the master's load switches, the slave's tail switch and compensation
# and the last inverter, CKC the master's tail switch and compensation. The second and
# third pull down weakly on purpose: as a stage closes, their falling edge is the time for
# which its tail goes on pulling its low side down after its loads are cut, which makes up
# for the charge that the node above the load, with its junctions, brings to the low side
# as the two settle. The second sets the slave's held levels and the third the master's.
# The second pulls up strongly, so that the slave's tail turns on soon after its loads as
# it opens, while the low side still lies near its level.
#
# In runs of the extracted flop at 1 GHz, a second inverter of 3 by 6 um left Q_N's held
# swing at 84.2% of VDD/3 at tt, under the row. 2 by 4 um brought it into the row, but at ss
# the opening slave's swing then fell to 23% of VDD/3 while its loads were on and its tail
# not yet, and came back to 84.5% only 0.5 ns after the edge; 2 by 8 um keeps the held
# swing and leaves 39% and 88.5%. A third inverter of 0.5 by 1 um lifted the transparent
# swing at ss a little, but the hold search at ss with a clock edge of 1.5 ns then found no
# limit: in the trial looked at, the master's outputs ended 50 mV apart, both near the low
# level (The dynamic flop weft_dff_dyn).
CLOCK_CHAIN = (("a", "CK", "CKA", (8.0, 16.0)),
               ("b", "CKA", "CKB", (2.0, 8.0)),
               ("c", "CKB", "CKC", (1.0, 2.0)))

# Metal1 tracks of each band; the compensation devices sit level with the tail switch,
# under the load switches
BAND_TRACKS = {"tail": 3, "switch": 7, "stack": 11, "cross": 7, "load": 9, "upper": 14}

# The stages and the clock slice meet on Metal1 feeds at fixed tracks rather than on pin
# pairs, since a true pin on a left edge can only be left round its complement's bar, and
# a stage has three nets to bring in there. Only the flop's own pins are pin pairs: D and
# D_N on the master's left edge and Q and Q_N on the slave's right edge. Every feed meets
# its partner across the seam on the same track. CKA crosses the master on its
# through-track, and CKB leaves the master on a feed of its CK_N for the slave's CK.
CK_TRACK = 8
CK_N_TRACK = 6
SLAVE_CK_N_TRACK = 4
THROUGH = (SLAVE_CK_N_TRACK,)
Q_TRACKS = (10, 12)
D_PORT = 13
Q_PORT = 10
# room kept free of devices beside the master's D pin pair, for its wires to leave it
PORT_CLEARANCE = 2.5

# VBN strap sites of the flop in the block, as site offsets from its left edge, one tap
# pitch (120 sites) apart: the flop is wider than the room between two tap columns, so the
# block's VBN straps land on its own VBN track there (flow/wide_cells.tcl). Each lies in a
# stage, whose Metal2 seldom crosses the VBN track; weft.checks.strap_sites holds the built
# GDS clear around them.
STRAP_SITES = (100, 220)

MASTER = {"D": "D", "D_N": "D_N", "CK": "CKC", "CK_N": "CKB", "Q": "M", "Q_N": "M_N"}
SLAVE = {"D": "M", "D_N": "M_N", "CK": "CKB", "CK_N": "CKA", "Q": "Q", "Q_N": "Q_N"}
CLOCK = {"CK": "CK", "CKA": "CKA", "CKB": "CKB", "CKC": "CKC"}


def stage_devices():
    switch_width, switch_length = CLOCK_SWITCH
    input_width, input_length = INPUT_PAIR
    load_width, load_length = LOAD_SWITCH
    compensation_width, compensation_length = COMPENSATION
    tail_width, tail_length = TAIL
    # S is the tail's drain, SD the common source of the input pair, T and T_N the nodes
    # between each load switch and its load
    return [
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


def stage_slice(role):
    """One clocked stage as the master's or the slave's slice. CK is the tail phase and CK_N
    the load-switch phase."""
    if role == "master":
        pins = [Pin("D", "INPUT"), Pin("D_N", "INPUT")]
        pair = ("D", "D_N")
        port = ("left", D_PORT)
        feeds = {"CK": ("left", CK_TRACK), "CK_N": [("left", CK_N_TRACK), ("right", CK_TRACK)],
                 "Q": ("right", Q_TRACKS[0]), "Q_N": ("right", Q_TRACKS[1])}
        through = THROUGH
        clearance = {"left": PORT_CLEARANCE}
    else:
        pins = [Pin("Q", "OUTPUT"), Pin("Q_N", "OUTPUT")]
        pair = ("Q", "Q_N")
        port = ("right", Q_PORT)
        feeds = {"D": ("left", Q_TRACKS[0]), "D_N": ("left", Q_TRACKS[1]),
                 "CK": ("left", CK_TRACK), "CK_N": ("left", SLAVE_CK_N_TRACK)}
        through = ()
        clearance = {}
    return Cell(
        name=f"weft_dff_dyn_{role}",
        pins=[*pins, *SUPPLY_PINS],
        devices=stage_devices(),
        device_pairs=[("in_n", "in"), ("cut_n", "cut"), ("comp_n", "comp"),
                      ("load_n", "load")],
        # the load switches' and the compensation devices' gate pads face each other on
        # the axis, the input pair's face the edges, and the Q_N side is on the left
        pair_sides={"in_n": "right", "cut_n": "left", "comp_n": "left", "load_n": "left"},
        centred=False,
        net_pairs=[pair],
        tail_current=CURRENT,
        band_tracks=BAND_TRACKS,
        edge_ports={pair: port},
        through_tracks=through,
        edge_feeds=feeds,
        port_clearance=clearance,
        channels=True,
        free_orientation=True,
    )


def clock_devices():
    devices = [Device("filter", "nmos", {"d": "VSS", "g": "VBN", "s": "VSS", "b": "VSS"}, "tail",
                      width=FILTER[0], length=FILTER[1])]
    for name, source, target, (nmos_width, pmos_width) in CLOCK_CHAIN:
        devices += [
            Device(f"inv_{name}_n", "nmos", {"d": target, "g": source, "s": "VSS", "b": "VSS"},
                   "switch", width=nmos_width, length=MINIMUM_LENGTH),
            Device(f"inv_{name}_p", "pmos", {"d": target, "g": source, "s": "VDD", "b": "VDD"},
                   "upper", width=pmos_width, length=MINIMUM_LENGTH),
        ]
    return devices


def clock_slice():
    """The chain of three inverters that makes CKA, CKB and CKC from CK, each on a feed at
    its right edge."""
    return Cell(
        name="weft_dff_dyn_clock",
        pins=[Pin("CK", "INPUT", swing="cmos"), *SUPPLY_PINS],
        devices=clock_devices(),
        centred=False,
        band_tracks=BAND_TRACKS,
        edge_feeds={"CKC": ("right", CK_TRACK), "CKB": ("right", CK_N_TRACK),
                    "CKA": ("right", SLAVE_CK_N_TRACK)},
        channels=True,
        free_orientation=True,
    )


def dff_dyn():
    parts = [Slice("clock", clock_slice(), CLOCK),
             Slice("master", stage_slice("master"), MASTER),
             Slice("slave", stage_slice("slave"), SLAVE)]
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
