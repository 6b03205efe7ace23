"""The static master-slave flop weft_dff_ms, composed of two latch slices.

The master is transparent while CLK is low and the slave while CLK is high, so Q takes D
on the rising edge of CLK. Each latch is placed and routed once as a slice, the master
sits left of the slave, and the flop's own routing joins only the nets between them: the
master's Q pair to the slave's D pair across the seam, CLK from the master's feed to the
slave's CK pin, and CLK_N from the slave's CK_N pin back across the master on its
through-track to the master's CK.
"""

from weft.cells.latch import CURRENT, latch_slice
from weft.circuit import SUPPLY_PINS, Cell, Pin, Slice

MASTER = {"D": "D", "D_N": "D_N", "CK": "CLK_N", "CK_N": "CLK", "Q": "M", "Q_N": "M_N"}
SLAVE = {"D": "M", "D_N": "M_N", "CK": "CLK", "CK_N": "CLK_N", "Q": "Q", "Q_N": "Q_N"}


def dff_ms():
    unit = latch_slice()
    parts = [Slice("master", unit, MASTER), Slice("slave", unit, SLAVE)]
    pins = [
        Pin("D", "INPUT"),
        Pin("D_N", "INPUT"),
        Pin("CLK", "INPUT"),
        Pin("CLK_N", "INPUT"),
        Pin("Q", "OUTPUT"),
        Pin("Q_N", "OUTPUT"),
        *SUPPLY_PINS,
    ]
    return Cell(
        name="weft_dff_ms",
        pins=pins,
        devices=[device for part in parts for device in part.devices()],
        centred=False,
        net_pairs=[("D", "D_N"), ("CLK", "CLK_N"), ("Q", "Q_N")],
        flop={"clocked_on": "CLK", "next_state": "D"},
        function={"Q": "IQ", "Q_N": "IQN"},
        tail_current=2 * CURRENT,
        slices=parts,
    )


def cells():
    return [dff_ms()]
