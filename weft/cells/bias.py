"""The replica bias weft_bias, which drives VBN for a whole block.

A quarter-scale replica of one weft_buf_1 gate (load, on-switch and tail) is held by an
NMOS pair with a PMOS mirror load, so that the replica's output sits at the tap of a
1 : 2 divider of VDD, VDD - VDD / 3. The tail current of every gate on VBN is then the
swing over the load resistance, whatever the corner. The pair's tail is a resistor, so
the amplifier has no state without current and needs no start-up circuit.

VBN is the loop's dominant pole. With little load on VBN, the poles at the replica's
output and at the mirror's gate lie near the loop's unity gain. A gate in series with a
resistor from VBN to VSS lowers the dominant pole, and the resistor's zero gives back phase
near the unity gain; the filter gate, straight on VBN, makes the loop gain fall again
beyond the zero, before those poles.
"""

from weft.cells.buffer import DRIVES, LOAD_SEGMENTS, PAIR_LENGTH, SWING, TAIL_LENGTH
from weft.circuit import Cell, Device, Pin

SCALE = 4
# The replica tail is 1.2 um wide, not a quarter of 4 um: at one VBN the 4 um device
# carried 20% more than four times a 1 um one in the kit's models (narrow-width effect).
# 1.2 um puts the buffers right at tt and leaves their swing 6% short at ss.
REPLICA_TAIL_WIDTH = 1.2
AMPLIFIER_WIDTH = 2.0
AMPLIFIER_LENGTH = 0.5
FILTER_WIDTH = 4.0
# the compensation: 5.3 kohm of rppd (four segments) in series with a 12 um by 0.5 um
# gate of two fingers, from VBN to VSS
ZERO_SEGMENTS = 4
COMPENSATION_WIDTH = 12.0


def bias():
    current, pair_width, _ = DRIVES[1]
    load = SWING / current
    unit = LOAD_SEGMENTS * SCALE
    replica_load = load * SCALE
    pins = [
        Pin("VDD", "INOUT", "POWER"),
        Pin("VSS", "INOUT", "GROUND"),
        Pin("VBN", "OUTPUT", "ANALOG"),
    ]

    def resistor(name, plus, minus, segments):
        return Device(name, "rppd", {"plus": plus, "minus": minus}, "load", width=0.5,
                      segments=segments, resistance=replica_load * segments / unit)

    devices = [
        # replica of one gate, a quarter of weft_buf_1
        resistor("replica", "VDD", "REP", unit),
        Device("replica_switch", "nmos", {"d": "REP", "g": "VDD", "s": "RS", "b": "VSS"},
               "switch", width=pair_width / SCALE, length=PAIR_LENGTH),
        Device("replica_tail", "nmos", {"d": "RS", "g": "VBN", "s": "VSS", "b": "VSS"},
               "tail", width=REPLICA_TAIL_WIDTH, length=TAIL_LENGTH),
        # VDD - VDD / 3 from a divider of equal segments
        resistor("upper", "VDD", "REF", unit),
        resistor("lower", "REF", "VSS", 2 * unit),
        # amplifier: VBN rises while the replica sits above the reference
        Device("sense", "nmos", {"d": "MIR", "g": "REP", "s": "AS", "b": "VSS"}, "tail",
               width=AMPLIFIER_WIDTH, length=AMPLIFIER_LENGTH),
        Device("reference", "nmos", {"d": "VBN", "g": "REF", "s": "AS", "b": "VSS"}, "tail",
               width=AMPLIFIER_WIDTH, length=AMPLIFIER_LENGTH),
        Device("mirror", "pmos", {"d": "MIR", "g": "MIR", "s": "VDD", "b": "VDD"}, "upper",
               width=AMPLIFIER_WIDTH, length=AMPLIFIER_LENGTH),
        Device("mirror_out", "pmos", {"d": "VBN", "g": "MIR", "s": "VDD", "b": "VDD"}, "upper",
               width=AMPLIFIER_WIDTH, length=AMPLIFIER_LENGTH),
        resistor("pair_tail", "AS", "VSS", unit),
        # VBN's own capacitance, and the compensation from VBN to VSS: the gate's channel
        # reaches VSS through the zero resistor
        Device("filter", "nmos", {"d": "VSS", "g": "VBN", "s": "VSS", "b": "VSS"}, "tail",
               width=FILTER_WIDTH, length=AMPLIFIER_LENGTH, fingers=2),
        resistor("zero", "COMP", "VSS", ZERO_SEGMENTS),
        Device("compensation", "nmos", {"d": "COMP", "g": "VBN", "s": "COMP", "b": "VSS"},
               "tail", width=COMPENSATION_WIDTH, length=AMPLIFIER_LENGTH, fingers=2),
    ]
    return Cell(
        name="weft_bias",
        pins=pins,
        devices=devices,
        device_pairs=[("sense", "reference"), ("mirror", "mirror_out")],
        centred=False,
    )


def cells():
    return [bias()]
