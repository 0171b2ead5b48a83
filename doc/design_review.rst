=============
Design review
=============

1. Findings
===========

The first-release plan was reviewed before design work began, and the
findings R1 to R7 are those of "Design review of the first-release plan".
The findings 8.1 and 8.2 come from a second review of the bdrv plan. The
table below gives, for every finding, the case that fails, its severity,
the fix now in the plan and the test or run that covers it. A part that
is not built yet is named as the one that will carry the check.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An rsil termination moves from 100 ohm at 27 C to 79 ohm at -40 C
       and 131 ohm at 125 C (tc1 3100 ppm/K), outside the 85 to 115 ohm
       window. The spread exceeds the window's ratio, so no geometry
       recovers it.
     - high
     - Both arms in rppd, sized for two slices at the kit's 1.2 mA/um,
       with the EXTBlock layer that Magic omits added by the generator.
     - Termination resistance row at tt -40, 27 and 125 C, ss and ff
       (bench term, not built yet).
   * - R2
     - A 40 um MP gives at most 0.60 V of swing into 100 ohm at tt and
       0.35 V at ss, against the 0.6 V row, and the 20 um cascoded
       pull-down is weaker still.
     - high
     - MP 100 um, MNC and MNS 60 um each, sized at ss 125 C, with the area
       limit raised to 6,000 um2.
     - Slice swing row at every corner, and for typeb at tt -40, 27 and
       125 C (tx benches, not built yet).
   * - R3
     - Terminated pads settle near 33 and 67 percent of IOVDD, so the 10
       and 90 percent slew points are never crossed and the Liberty tables
       and the arcs check cannot be filled.
     - medium
     - Liberty and the logic check use a capacitive load of 0.5 to 10 pF
       with no termination. The terminated swing is judged by the spec
       benches only.
     - signoff logic, liberty and arcs on every slice at tt, ss and ff
       (characteriser, not built yet).
   * - R4
     - CI ran bdrv.toml alone, so the bias cell, termination, row and
       abutment were never judged, and the shifted rail still joined both
       cascode gates, so its fault entry could not fail.
     - high
     - CI runs both configurations whole. The rail fault sits in
       bdrv_row.toml, shifts the rail by one full rail pitch and must fail
       lvs, and a second entry runs the rail check.
     - ``make test`` runs ``signoff run`` on bdrv.toml and bdrv_row.toml.
       Rail fault and rail check (row, not built yet).
   * - R5
     - The short-current case held a pad at the rail it was already driven
       to, so no current flowed beyond the load and the row passed any
       design.
     - high
     - Four cases, each a driven pad held at the opposite rail, at every
       corner, against the 40 mA row.
     - Slice short current row (short bench, not built yet).
   * - R6
     - The island contacts add about 0.6 ohm per island, so a healthy cell
       at S = 1.0 um sits 23 percent above the bare formula. All three
       sheet variants were compared with one typical extraction, and the
       1.0 um minimum rested on an on-resistance figure the kit does not
       give.
     - medium
     - The formula includes the island contact term, only the typical
       variant is compared with the extraction (within 15 percent), and
       the minimum is stated as a geometric floor with no ESD claim.
     - Ballast report tests of a case just past 15 percent, a missing
       variant and one worked calculation (ballast report, not built
       yet). The 1.0 um floor is enforced by the generator, with the
       tests/run cases refuse/s_under_min_plain,
       refuse/s_under_min_island and accept/s_at_min_island.
   * - R7
     - About 320 core-minutes of simulation were planned, which is 160
       minutes on 2 cores against the 60 minute limit.
     - medium
     - Under 100 core-minutes for all simulation, current measured on 8
       bits of 1010, datasheet temperatures only at tt for typeb, bias
       and termination, and the kit comparison at tt only.
     - CI time of every landing and the core-minute table of the README
       (not measured yet).
   * - 8.1
     - The termination arm is rated for two slices while a row may hold
       eight. Eight slices drive about 32 mA through arms drawn for about
       23 mA, which is 1.7 mA/um against the kit's rppd limit of
       1.2 mA/um.
     - high
     - Each arm is sized for the rail-to-rail bound of 3.6 V / 85 ohm =
       42 mA (35 um at 1.2 mA/um), and the pad straps for the same
       current.
     - Not built yet (termination cell), on the pending list.
   * - 8.2
     - Only typeb is abutted in sign-off, although all four styles are
       promised to be interchangeable in a row.
     - medium
     - A test row in bdrv_row.toml holding every ordered pair of styles,
       each style also beside itself, with bdrv_term at both ends, held to
       drc and lvs.
     - Not built yet (row), on the pending list.
