# ======================================================================
# missing_netlist.sed    Kit netlist taken from a folder that is absent
# ======================================================================

s#^\(\.include .*\)/sg13g2_io/spice/#\1/sg13g2_io_absent/spice/#
