"""The WEFT cell template: site, row, rails, bias track, substrate strip and pin pairs.

Every cell, view and check reads its geometry from here. Lengths are in um and lie on the
kit's 5 nm grid. A cell is a whole number of 0.48 um sites wide and one 7.56 um row high,
with VSS along the bottom edge, VDD along the top edge and VBN on Metal1 track 2.
"""

from dataclasses import dataclass

SITE_NAME = "WeftSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 7.56
TRACK_PITCH = 0.42
TRACKS = 18
M2_PITCH = 0.48

RAIL_WIDTH = 0.60
VBN_TRACK = 2
VBN_WIDTH = 0.20

# ptap1 strip under the VSS rail, centred on the cell edge like the rail
TAP_ACTIV_HALF = 0.15
TAP_PSD_HALF = 0.30

# NWell is kept this far inside both side edges, in the cells that have a PMOS
NWELL_INSET = 0.62
PMOS_CELLS = ("weft_bias", "weft_m2c", "weft_c2m", "weft_dff_dyn")

# routing wires and vias on the track grid
M1_WIRE = 0.21
M2_WIRE = 0.21

SYMMETRY = "X"

POWER_PINS = ("VDD", "VSS")
BIAS_PIN = "VBN"


def track_y(track):
    """Centre line of Metal1 track k, from the cell's bottom edge."""
    return round(track * TRACK_PITCH, 6)


def m2_x(track):
    """Centre line of Metal2 track k, from the cell's left edge."""
    return round(track * M2_PITCH, 6)


def vbn_y():
    return track_y(VBN_TRACK)


def cell_width(sites):
    return round(sites * SITE_WIDTH, 6)


def sites_for(width):
    """Least number of sites that holds a width."""
    sites = int(width / SITE_WIDTH)
    while cell_width(sites) < width - 1e-9:
        sites += 1
    return max(sites, 1)


def rail_box(pin, width):
    """Rail rectangle (x1, y1, x2, y2), centred on its cell edge."""
    half = RAIL_WIDTH / 2
    if pin == "VSS":
        return (0.0, -half, width, half)
    if pin == "VDD":
        return (0.0, ROW_HEIGHT - half, width, ROW_HEIGHT + half)
    raise ValueError(f"{pin} is not a rail")


def vbn_box(width):
    y = vbn_y()
    return (0.0, y - VBN_WIDTH / 2, width, y + VBN_WIDTH / 2)


def free_tracks():
    """Metal1 tracks that signal wires may use.

    The rails are wider than a track, so tracks 1 and 17 lie too close to them, and
    track 2 is the bias line.
    """
    return list(range(VBN_TRACK + 1, TRACKS - 1))


@dataclass(frozen=True)
class PinPair:
    """A differential pin pair: the true pin on Metal2 track k, its complement on k + 1.

    Both are vertical Metal1 bars. The complement spans one Metal1 track more than the
    true pin at each end, so a copy of a wire moved one Metal2 pitch right and one track
    up lands on it in rows of either orientation.
    """

    true: str
    complement: str
    column: int
    low: int
    high: int

    def true_span(self):
        return (self.low, self.high)

    def complement_span(self):
        return (self.low - 1, self.high + 1)

    def boxes(self):
        half = M1_WIRE / 2
        out = {}
        for name, column, (low, high) in (
            (self.true, self.column, self.true_span()),
            (self.complement, self.column + 1, self.complement_span()),
        ):
            x = m2_x(column)
            out[name] = (x - half, track_y(low) - half, x + half, track_y(high) + half)
        return out


def pair_copy_lands(pair, track, flipped):
    """Whether a via on the true pin at a track, moved one pitch right and one track up,
    lands on the complement pin in a row of the given orientation."""
    low, high = pair.true_span()
    if not low <= track <= high:
        return False
    clow, chigh = pair.complement_span()
    if flipped:
        # in an FS row cell track t sits at row track TRACKS - t
        row_track = TRACKS - track
        target = row_track + 1
        return TRACKS - chigh <= target <= TRACKS - clow
    return clow <= track + 1 <= chigh
