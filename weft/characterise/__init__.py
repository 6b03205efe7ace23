"""Liberty of the WEFT cells, simulated in ngspice on the netlists that `signoff extract` writes.

Every deck includes the extracted cell, the kit's models of one corner and the project's bias
cell weft_bias on VBN, fed from a supply of its own so that the supply current we read is the
cell's alone. The runs go two at a time, one folder each under build/characterise/CORNER, and
their measures fill tables of six input transitions by five loads that are written out as
build/lib/weft_CORNER.lib. The setup and hold of a latch or flop come from bisections that run
after the other runs, since they push out delays of its own tables.
"""
