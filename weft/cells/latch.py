"""The CML latch weft_latch_ms, transparent while CK is high.

The tail feeds a clock pair. While CK is high the clock device steers the tail current
through the input pair, whose outputs follow D. While CK is low it steers the current
through the cross-coupled pair, which holds the last value on the same outputs. The
clock pair sits in the switch band and the input and cross-coupled pairs side by side in
the stack band above it, so the latch has two switching levels under its loads.

The latch is also the slice that larger flops are composed of, so its pins sit on fixed
edge ports and it keeps Metal1 through-tracks free (SLICE_PORTS, THROUGH_TRACKS).
"""

from weft.cells.buffer import SWING
from weft.circuit import SUPPLY_PINS, Cell, Device, Pin

CURRENT = 100e-6

# width and length of each device of a pair, and of the tail, in um
CLOCK_PAIR = (4.0, 0.13)
INPUT_PAIR = (6.0, 0.13)
HOLD_PAIR = (6.0, 0.13)
# A longer tail keeps its current near the replica's at the low drain voltage that the
# stack leaves it, so the latch's swing stays near the buffers'
TAIL = (4.4, 0.5)

# The loads start two tracks higher than a buffer's, so each is folded into more and
# shorter segments to stay clear of the VDD rail
LOAD_SEGMENTS = 3

# Metal1 tracks of each band; the stack band lies between the switch band and the loads
BAND_TRACKS = {"tail": 3, "switch": 7, "stack": 11, "cross": 14, "load": 9}

# pin pair: (edge, lowest track of the true pin); the complement spans one track more at
# each end, and the pair sits on the two Metal2 tracks next to its edge
SLICE_PORTS = {("D", "D_N"): ("left", 13), ("CK", "CK_N"): ("left", 8),
               ("Q", "Q_N"): ("right", 10)}
# Metal1 tracks that no net of the slice may use, for the nets of a composed flop
THROUGH_TRACKS = (4,)
# In weft_dff_ms CK_N of the master is CLK, and it reaches the slave's CK pin on this feed
SLICE_FEEDS = {"CK_N": ("right", 6)}


def latch():
    clock_width, clock_length = CLOCK_PAIR
    input_width, input_length = INPUT_PAIR
    hold_width, hold_length = HOLD_PAIR
    tail_width, tail_length = TAIL
    load = SWING / CURRENT
    pins = [
        Pin("D", "INPUT"),
        Pin("D_N", "INPUT"),
        Pin("CK", "INPUT"),
        Pin("CK_N", "INPUT"),
        Pin("Q", "OUTPUT"),
        Pin("Q_N", "OUTPUT"),
        *SUPPLY_PINS,
    ]
    # S is the tail's drain, SD the common source of the input pair and SH that of the
    # cross-coupled pair
    devices = [
        Device("tail", "nmos", {"d": "S", "g": "VBN", "s": "VSS", "b": "VSS"}, "tail",
               width=tail_width, length=tail_length),
        Device("clock", "nmos", {"d": "SD", "g": "CK", "s": "S", "b": "VSS"}, "switch",
               width=clock_width, length=clock_length),
        Device("clock_n", "nmos", {"d": "SH", "g": "CK_N", "s": "S", "b": "VSS"}, "switch",
               width=clock_width, length=clock_length),
        Device("in", "nmos", {"d": "Q_N", "g": "D", "s": "SD", "b": "VSS"}, "stack",
               width=input_width, length=input_length),
        Device("in_n", "nmos", {"d": "Q", "g": "D_N", "s": "SD", "b": "VSS"}, "stack",
               width=input_width, length=input_length),
        Device("hold", "nmos", {"d": "Q_N", "g": "Q", "s": "SH", "b": "VSS"}, "cross",
               width=hold_width, length=hold_length),
        Device("hold_n", "nmos", {"d": "Q", "g": "Q_N", "s": "SH", "b": "VSS"}, "cross",
               width=hold_width, length=hold_length),
        Device("load_n", "rppd", {"plus": "VDD", "minus": "Q_N"}, "load",
               width=0.5, segments=LOAD_SEGMENTS, resistance=load),
        Device("load", "rppd", {"plus": "VDD", "minus": "Q"}, "load",
               width=0.5, segments=LOAD_SEGMENTS, resistance=load),
    ]
    return Cell(
        name="weft_latch_ms",
        pins=pins,
        devices=devices,
        device_pairs=[],
        centred=False,
        net_pairs=[("D", "D_N"), ("CK", "CK_N"), ("Q", "Q_N")],
        latch={"enable": "CK", "data": "D"},
        function={"Q": "IQ", "Q_N": "IQN"},
        tail_current=CURRENT,
        band_tracks=BAND_TRACKS,
        edge_ports=SLICE_PORTS,
        through_tracks=THROUGH_TRACKS,
        channels=True,
        free_orientation=True,
    )


def latch_slice():
    """The latch as the slice of weft_dff_ms: the library's latch with its CK_N carried to
    a feed on the right edge, where the slave's clock pins sit in the flop."""
    cell = latch()
    cell.name = "weft_latch_ms_slice"
    cell.edge_feeds = dict(SLICE_FEEDS)
    return cell


def cells():
    return [latch()]
