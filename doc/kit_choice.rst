.. Included by gen/datasheet.py in section 2.5 of the datasheet.

The kit cell is the one of sg13g2_IOPadOut4mA, 16mA and 30mA whose settled
swing into the standard load is closest to that of one slice, 1.097 V for
bdrv_slice_typeb at tt, 27 C in the CI run at commit 45e1f82. The three pairs
were measured with benches/kit_tx.sp at tt, 27 C, VDD 1.2 V and IOVDD 3.3 V,
by ``ngspice -b kit_tx.sp`` (ngspice 45) in a run folder holding the header
that signoff writes for that corner, with the cell name replaced for 4mA and
30mA. The 16mA figures were repeated by ``signoff sim`` with the kit_tx bench
and agree in every printed digit. These runs had ideal 50 ohm arms in place of
bdrv_term, which the bench has placed since. bdrv_term measures 100.3 ohm at
tt, so the choice stands.

The figures of the three pairs are listed below.

===================  ===========  ========  ==========  =========  ========
Cell                 swing_v (V)  delay_ns  current_ma  rate_mbps  short_ma
===================  ===========  ========  ==========  =========  ========
sg13g2_IOPadOut4mA   0.347        0.774     3.49        1200       3.98
sg13g2_IOPadOut16mA  1.204        1.016     11.99       800        15.93
sg13g2_IOPadOut30mA  1.827        1.278     18.57       700        29.87
===================  ===========  ========  ==========  =========  ========

sg13g2_IOPadOut16mA is chosen, because its swing is 0.107 V above the
slice's, against 0.750 V below for 4mA and 0.730 V above for 30mA. The transit
time of the kit's darea and dperim diode models is set to 0 in this bench,
because every transient of these cells stalls on it. The short currents are
operating points and do not depend on it.
