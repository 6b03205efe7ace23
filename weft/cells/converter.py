"""The level converters weft_m2c (MCML to CMOS) and weft_c2m (CMOS to MCML), both Y = A.

weft_m2c is an NMOS pair with a PMOS mirror load, which turns the MCML pair into one node
that swings nearly from rail to rail, and a CMOS inverter that restores full swing. The
mirror's diode is on the A_N side, so the inner node falls when A rises and Y follows A.
weft_c2m makes the complement of its CMOS input with an inverter and steers the tail of a
weft_buf_1 gate with the two, so its outputs have the buffer's levels.
"""

from weft.cells.buffer import DRIVES, SWING, TAIL_LENGTH, input_pair, loads
from weft.circuit import SUPPLY_PINS, Cell, Device, Pin

MINIMUM_LENGTH = 0.13

# The mirror's width sets the inner node at the crossing point (0.58 V at tt, 0.46 V at
# ss), which leaves the pair 0.22 V across it at ss. The upper band also holds inv_p,
# so a wider mirror widens the cell.
MIRROR_WIDTH = 3.0

# The trip point (0.65 V at tt) lies 70 mV above the inner node at the crossing point.
# The mirror turns off slowly, so the inner node falls later than it rises, and an
# inverter that trips right at the crossing level gave a duty cycle of 39% at 1 GHz. The
# PMOS is 3.4 times the NMOS for that trip point, and the pair is drawn four times the
# smallest one, so that Y keeps its duty cycle into 50 fF (its max_capacitance) and turns
# weft_dff_dyn's CK within the flop's slowest clock edge at ss (The level converters
# weft_m2c and weft_c2m, section MCML to CMOS). NMOS and PMOS widths in um
OUTPUT_INVERTER = (2.0, 6.8)

# NMOS and PMOS widths in um; trips at VDD / 2, the middle of a CMOS input
INPUT_INVERTER = (1.0, 1.5)


def inverter(input_net, output_net, widths):
    """The two devices of a CMOS inverter."""
    nmos_width, pmos_width = widths
    return [
        Device("inv_n", "nmos", {"d": output_net, "g": input_net, "s": "VSS", "b": "VSS"},
               "switch", width=nmos_width, length=MINIMUM_LENGTH),
        Device("inv_p", "pmos", {"d": output_net, "g": input_net, "s": "VDD", "b": "VDD"},
               "upper", width=pmos_width, length=MINIMUM_LENGTH),
    ]


def tail():
    current, _, tail_width = DRIVES[1]
    device = Device("tail", "nmos", {"d": "S", "g": "VBN", "s": "VSS", "b": "VSS"}, "tail",
                    width=tail_width, length=TAIL_LENGTH)
    return current, device


def mcml_to_cmos():
    current, tail_device = tail()
    pair_width = DRIVES[1][1]
    pins = [
        Pin("A", "INPUT"),
        Pin("A_N", "INPUT"),
        Pin("Y", "OUTPUT", swing="cmos"),
        *SUPPLY_PINS,
    ]
    devices = [
        tail_device,
        *input_pair("SINGLE", "MIR", pair_width),
        Device("mirror_out", "pmos", {"d": "SINGLE", "g": "MIR", "s": "VDD", "b": "VDD"},
               "upper", width=MIRROR_WIDTH, length=MINIMUM_LENGTH),
        Device("mirror", "pmos", {"d": "MIR", "g": "MIR", "s": "VDD", "b": "VDD"}, "upper",
               width=MIRROR_WIDTH, length=MINIMUM_LENGTH),
        *inverter("SINGLE", "Y", OUTPUT_INVERTER),
    ]
    return Cell(
        name="weft_m2c",
        pins=pins,
        devices=devices,
        device_pairs=[("in", "in_n"), ("mirror_out", "mirror")],
        net_pairs=[("A", "A_N")],
        function={"Y": "A"},
        tail_current=current,
        # the pin pair's bars hold the axis over the switch band, so the inverter, which
        # has no partner, is placed off it
        centred=False,
    )


def cmos_to_mcml():
    current, tail_device = tail()
    pair_width = DRIVES[1][1]
    pins = [
        Pin("A", "INPUT", swing="cmos"),
        Pin("Y", "OUTPUT"),
        Pin("Y_N", "OUTPUT"),
        *SUPPLY_PINS,
    ]
    devices = [
        tail_device,
        *input_pair("Y_N", "Y", pair_width),
        *loads(SWING / current),
        *inverter("A", "A_N", INPUT_INVERTER),
    ]
    return Cell(
        name="weft_c2m",
        pins=pins,
        devices=devices,
        device_pairs=[("in", "in_n"), ("load_n", "load")],
        net_pairs=[("Y", "Y_N")],
        function={"Y": "A", "Y_N": "!A"},
        tail_current=current,
        # the pin pair's bars hold the axis over the switch band, so the inverter, which
        # has no partner, is placed off it
        centred=False,
    )


def cells():
    return [mcml_to_cmos(), cmos_to_mcml()]
