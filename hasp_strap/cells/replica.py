"""hs_replica: the bitcell with QB tied to VDD, so that RBL reads a 0 when RWL rises."""

from hasp_strap.cells import bitcell

# Stop the word line short of both cell edges by more than half of M3.b, because each replica
# row is wired by the level above, to the replica word line or to VSS, and must not join the
# word line of the cell beside it
WORD_LINE_INSET = 0.25


def draw(layout, name="hs_replica"):
    g = bitcell.geometry()
    cell, paint = bitcell.start(layout, name, g)
    bitcell.word_line(paint, g, layout, cell, dummy=False, inset=WORD_LINE_INSET)
    bitcell.tie_qb_high(paint, g)
    bitcell.pins(layout, cell, g, names=("RBL", "RBLB", "RWL"), word_x=WORD_LINE_INSET + 0.1)
    return cell, g
