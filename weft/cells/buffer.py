"""The MCML buffer, Y = A, in drives of 100 uA and 200 uA.

Two rppd loads hang from VDD, the input pair steers the tail current to one of them, and
the tail's gate is VBN. The device gated by A drains into Y_N, so Y is high when A is.
"""

from weft.circuit import SUPPLY_PINS, Cell, Device, Pin

SWING = 0.40

# drive: (tail current, width of each pair device, tail width), in A and um. The 200 uA
# tail is two of the 100 uA one side by side, since one 8 um device carried 13% more
# than two 4 um ones at the same VBN in the kit's models.
DRIVES = {1: (100e-6, 2.0, 4.0), 2: (200e-6, 4.0, 4.0)}

PAIR_LENGTH = 0.13
TAIL_LENGTH = 0.37
LOAD_SEGMENTS = 3


def input_pair(drain, drain_n, width):
    """The pair on the tail's drain S, A on the left half and A_N on the right."""
    return [
        Device("in", "nmos", {"d": drain, "g": "A", "s": "S", "b": "VSS"}, "switch",
               width=width, length=PAIR_LENGTH),
        Device("in_n", "nmos", {"d": drain_n, "g": "A_N", "s": "S", "b": "VSS"}, "switch",
               width=width, length=PAIR_LENGTH),
    ]


def loads(resistance):
    """The rppd loads of Y_N and Y from VDD."""
    return [
        Device("load_n", "rppd", {"plus": "VDD", "minus": "Y_N"}, "load",
               width=0.5, segments=LOAD_SEGMENTS, resistance=resistance),
        Device("load", "rppd", {"plus": "VDD", "minus": "Y"}, "load",
               width=0.5, segments=LOAD_SEGMENTS, resistance=resistance),
    ]


def buffer(drive):
    current, pair_width, tail_width = DRIVES[drive]
    load = SWING / current
    tails = round(current / DRIVES[1][0])
    pins = [
        Pin("A", "INPUT"),
        Pin("A_N", "INPUT"),
        Pin("Y", "OUTPUT"),
        Pin("Y_N", "OUTPUT"),
        *SUPPLY_PINS,
    ]
    tail_names = ["tail"] if tails == 1 else [f"tail_{index + 1}" for index in range(tails)]
    devices = [
        *(Device(name, "nmos", {"d": "S", "g": "VBN", "s": "VSS", "b": "VSS"}, "tail",
                 width=tail_width, length=TAIL_LENGTH) for name in tail_names),
        *input_pair("Y_N", "Y", pair_width),
        *loads(load),
    ]
    return Cell(
        name=f"weft_buf_{drive}",
        pins=pins,
        devices=devices,
        device_pairs=[("in", "in_n"), ("load_n", "load"),
                      *zip(tail_names[0::2], tail_names[1::2])],
        net_pairs=[("A", "A_N"), ("Y", "Y_N")],
        function={"Y": "A", "Y_N": "!A"},
        tail_current=current,
    )


def cells():
    return [buffer(drive) for drive in DRIVES]
