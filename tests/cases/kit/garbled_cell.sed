# ======================================================================
# garbled_cell.sed       Kit cell name that the kit does not hold
# ======================================================================

s/^\(XKIT[PN] .*\) sg13g2_IOPadOut\([0-9]*\)mA$/\1 sg13g2_IOPadOut\2mB/
