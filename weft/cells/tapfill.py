"""The tap cell and the fill cells.

Every one carries the rails, the VBN track and the ptap1 strip, so a row stays continuous.
weft_tap adds an NMOS capacitor from VBN to VSS, which filters the bias line.
"""

from weft.circuit import SUPPLY_PINS, Cell, Device

FILL_SITES = (1, 2, 4)


def tap():
    return Cell(
        name="weft_tap",
        pins=list(SUPPLY_PINS),
        devices=[
            Device("cap", "nmos", {"d": "VSS", "g": "VBN", "s": "VSS", "b": "VSS"}, "tail",
                   width=0.65, length=1.0, fingers=2),
        ],
        lef_class="CORE WELLTAP",
    )


def fill(sites):
    return Cell(name=f"weft_fill_{sites}", pins=list(SUPPLY_PINS), lef_class="CORE SPACER",
                sites=sites)


def cells():
    return [tap(), *(fill(sites) for sites in FILL_SITES)]
