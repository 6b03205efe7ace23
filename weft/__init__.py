"""WEFT: MOS current-mode logic cells for IHP SG13G2."""

KIT = "ihp-sg13g2"
