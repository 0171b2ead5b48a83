=============
Design review
=============

1. Findings
===========

The findings R1 to R7 are those of "Design review of the first-release
plan", written before design work began.
The findings 8.1 and 8.2 come from a second review of the bdrv plan. The
findings B1 to B8 were found while the cells were built, B9 by a
bench of a row on one termination, and B10 by a latch-up check of every
part of each diffusion. The
findings C2 and C4 are those of "Review of the current rating and the
generator range". The findings G1 to G5 are the failure classes that
random parameter sets accepted by the generator showed in drc and lvs.
C1, C3, C5 and D1 to D3 come from the same review and its addendum on
supply and pad pins for use in a routed block. E1 to E5 come from the
review of the drive rows and the routed block, F1 and F2 from an
independent bench of the first build, and C6 from a probe of the current
check. The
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
       (bench term on the extracted bdrv_term).
   * - R2
     - A 40 um MP gives at most 0.60 V of swing into 100 ohm at tt and
       0.35 V at ss, against the 0.6 V row, and the 20 um cascoded
       pull-down is weaker still.
     - high
     - MP 100 um, MNC and MNS 60 um each, sized at ss 125 C, with the area
       limit raised to 6,000 um2.
     - Rows swing_STYLE of all four styles at tt, ss and ff on the
       extracted netlists (benches tx_plain, tx_island, tx_typea,
       tx_typeb): 0.702 to 0.707 V at ss, and swing_temps_typeb 0.914 V at
       tt, 125 C, in the CI run of 2026-12-20 at commit 45e1f82.
   * - R3
     - Terminated pads settle near 33 and 67 percent of IOVDD, so the 10
       and 90 percent slew points are never crossed and the Liberty tables
       and the arcs check cannot be filled.
     - medium
     - Liberty and the logic check use a capacitive load of 0.5 to 10 pF
       with no termination. The terminated swing is judged by the spec
       benches only.
     - signoff logic, liberty and arcs of bdrv.toml on every slice at tt,
       ss and ff, on the Liberty that char/characterise.tcl writes: in the
       CI run of 2026-12-20 at commit b847483 liberty 100 of 100, arcs
       168 of 168 and logic 50 of 51 items (the one open item is the bias
       bench's ripple, B8). The characteriser's own cases are the
       tests/run group char.
   * - R4
     - CI ran bdrv.toml alone, so the bias cell, termination, row and
       abutment were never judged, and the shifted rail still joined both
       cascode gates, so its fault entry could not fail.
     - high
     - CI runs both configurations whole. The rail fault sits in
       bdrv_row.toml, shifts the rail by one full rail pitch and must fail
       lvs, and a second entry runs the rail check.
     - ``make test`` runs ``signoff run`` on bdrv.toml, bdrv_row.toml and
       bdrv_range.toml. The planted fault rail_pitch (the slice's rail one
       pitch of 1.21 um off) fails lvs of bdrv_row, and rail_pitch_check
       fails the rail check, in the faults check of bdrv_row.toml. The rail
       check's own tests are the tests/run group rail.
   * - R5
     - The short-current case held a pad at the rail it was already driven
       to, so no current flowed beyond the load and the row passed any
       design.
     - high
     - Four cases, each a driven pad held at the opposite rail, at every
       corner, against the 40 mA row.
     - Rows short_STYLE and short_temps_typeb (short_ma of the tx
       benches, the largest of the four held-pad operating points): 9.35
       to 26.4 mA against 40 mA in the CI run of 2026-12-20 at commit
       b847483. The tests/run group bench holds unequal currents in both
       orders, a stuck slice and swapped pads.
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
     - ``make ballast-report`` in ``make test`` on the ballasted slices
       and range variants, written to doc/ballast.rst; the default slices
       agree at +7.2 percent in both halves (B5, B6). tests/run group
       ballast: a hand calculation (report_hand), cases just past and just
       inside 15 percent, worst devices in both orders, a technology file
       with a variant or value missing, a missing or garbled network, an
       unreadable GDS. The 1.0 um floor is held
       by the generator (refuse/s_under_min_island) and by the ballast
       check with the planted fault ballast_gap.
   * - R7
     - About 320 core-minutes of simulation were planned, which is 160
       minutes on 2 cores against the 60 minute limit.
     - medium
     - Under 100 core-minutes for all simulation, current measured on 8
       bits of 1010, datasheet temperatures only at tt for typeb, bias
       and termination, and the kit comparison at tt only.
     - CI time of every landing and the core-minute table of the README:
       26.5 core-minutes for a whole CI run at commit 45e1f82, after the tx
       benches' step was bounded at 50 ps (45.5 core-minutes before), and
       75.2 core-minutes at commit b847483 with the characteriser, the
       models checks, the rate bursts and the kit comparison.
   * - 8.1
     - The termination arm is rated for two slices while a row may hold
       eight. Eight slices drive about 32 mA through arms drawn for about
       23 mA, which is 1.7 mA/um against the kit's rppd limit of
       1.2 mA/um.
     - high
     - Each arm is sized for the rail-to-rail bound of 3.6 V / 85 ohm =
       42.35 mA: 49 um wide, 1.16 mA/um at the bound.
     - The current check of bdrv_term at 42.35 mA in ``make current``
       (see C3), and the termination rows term_r and term_bw.
   * - 8.2
     - Only typeb is abutted in sign-off, although all four styles are
       promised to be interchangeable in a row.
     - medium
     - A test row in bdrv_row.toml holding every ordered pair of styles,
       each style also beside itself, with bdrv_term at both ends, held to
       drc and lvs.
     - The test row bdrv_row_pairs (bdrv_term, bdrv_bias, 17 slices in
       which every ordered pair of styles abuts once, bdrv_term), held to
       drc, lvs, pex and lef in bdrv_row.toml, and read by the rail check.
   * - B1
     - The tx benches took the magnitude of each polarity, so a slice
       stuck at one level, or with PADP and PADN swapped, read a full
       swing and passed the 0.6 V row.
     - high
     - Each polarity keeps its sign, so swing_v = min(swing_high,
       -swing_low) reads negative for a stuck or swapped slice.
     - tests/run group bench: unequal polarities in both orders, stuck,
       swapped, a missing port and a missing cell, on both benches.
   * - B2
     - The generator drew broken layouts for fingers under 4 um (the
       4 um pre-driver fingers share the output rows) and over 16 um
       (finger ends more than 20 um from their tie row, LU.a).
     - medium
     - WF outside 4 um to 16 um is refused with a message.
     - tests/run cases refuse/wf_under_drawn, refuse/wf_over_drawn,
       accept/wf_at_drawn_min and accept/wf_at_drawn_max.
   * - B3
     - After extraction the delay grew from 1.11 ns to 1.70 ns at tt and
       from 1.97 ns to 3.48 ns at ss (a probe deck run by signoff sim on
       the plain slice, 2026-12-19, not committed), against 1.2 ns and
       2.5 ns. The latch's rising output, pulled up by a 0.45 um PMOS,
       drives the long metal4 runs to the pre-driver, and the first
       pre-driver stage of the MP chain pulls up through 0.5 um.
     - high
     - Each latch output drives a small buffer in the band, the buffers
       drive the metal4 runs, and the latch and pre-driver were resized.
       The extracted delay is now 0.86 ns at tt and 1.42 ns at ss.
     - Rows delay_plain, delay_tt_plain, delay_island and delay_tt_island
       (tx benches) at tt, ss and ff, and the tests/run group bench for
       the delay measurement.
   * - B4
     - The DC current density of the output path was not checked. The
       static output current, up to 16.5 mA per half at ff, flowed
       through the 2 um Metal2 IOVSS spine and the 3 um Metal3 switch
       source strap (4 mA and 6 mA at 2 mA/um) and the 0.2 um Metal2
       device columns (0.4 mA).
     - high
     - The output path is redrawn for the 18 mA rating. MNS and MNC
       share one diffusion per finger, so MID carries no metal current.
       Every output column is widened (Metal1 0.6 um, Metal2 0.62 um)
       and tapped by strap bands across the fingers with two Via2 cuts
       across the column. One net of each device takes a Metal4 plate,
       the other Metal4 islands up to Metal5. The pad leaves the output
       row on a TopMetal1 trunk, IOVSS on the inner IOVSS strap and
       IOVDD on the edge strap.
     - The current check (checks/current.py) on bdrv_slice_plain and
       bdrv_slice_island at 18 mA in ``make test``, and its tests in the
       tests/run group current.
   * - C1
     - Full-width Metal5 and Metal3 straps under 3 um TopMetal1 row
       straps carried part of the 42.35 mA row current by their sheet
       resistance, over their own limits.
     - high
     - The TopMetal1 row straps (PADP, PADN, IOVDD, IOVSS) are 3 um and
       their lower straps stop 0.3 um short of the cell edges. Inside a
       cell a pad strap's Metal5 joins TopMetal1 in one place only (MP's
       plates, or a 2 um spot), because Metal5 joined at two places apart
       shares the row current (first found by the check at 1.21 and 1.32,
       and on the row's own Metal5 pin drawn over the whole row).
     - ``make current``: checks/current.py --through PADP,PADN,IOVDD,IOVSS
       at 42.35 mA on bdrv_row (highest ratio 0.941, on TopMetal1), and the
       tests/run group current (through_shares, through_metal2_inside,
       through_metal2_past and the cases that must stop it).
   * - C2
     - The generator accepted WF 16 um with the default finger counts, a
       slice of about 20.7 mA at ff, -40 C into 100 ohm against the 18 mA
       rating.
     - high
     - The drive of one slice is capped at the default's W/L (167 for MP,
       100 for MNC and MNS) and floored at 20 and 12. More drive is built
       by tiling slices.
     - Row range_current in signoff/bdrv_range.toml at tt, ss and ff
       (15.5 mA at ff for bdrv_range_cap_island, signoff run of
       2026-12-20). Unit cases mp_over_cap, mn_over_cap, mp_under_floor
       and mn_under_floor with their twins just inside, and the tests/run
       cases refuse/mp_over_cap, refuse/mn_over_cap,
       refuse/mp_under_floor, refuse/mn_under_floor, accept/mp_at_cap,
       accept/mn_at_cap, accept/mp_at_floor and accept/mn_at_floor.
   * - C3
     - The termination head's single row of rppd contacts carries 24 mA
       at 0.3 mA per cut, under the row's 42.35 mA.
     - medium
     - Each arm rated for 42.35 mA: body 49 um wide, 144 contacts per
       head in the generator's single row of cuts, and centre tap stripes
       over the whole head with 116 Via2 cuts per head.
     - ``make current``: checks/current.py --path PADP:PADN at 42.35 mA on
       bdrv_term (highest ratio 0.980, the head contacts), and the tests/run
       group current (path_shares, path_rppd_inside, path_rppd_past and
       the cases that must stop it).
   * - C4
     - Nothing bounded WP, WN, L or S from above, so WP 1000 um was
       accepted, and the smallest finger width gave about 23 mV of swing.
     - medium
     - The generator accepts WF 4 to 16 um, L 0.45 to 1.0 um, S 1.0 to
       3.0 um, at least 2 fingers per device and W/L between the floor and
       the cap, and refuses everything else naming the parameter.
     - Refusal cases just past each bound and acceptance cases just
       inside (tests/run groups unit, refuse and accept). The 13 range
       variants of cells/range_variants.txt pass drc, lvs, pex and lef,
       and range_swing is 0.165 V at tt against 0.05 V (signoff run of
       2026-12-20).
   * - C5
     - The PADP Metal5 strap covered the IOVSS Metal3 strap, so no via
       stack could reach a TopMetal1 IOVSS strap, and three 3 um
       TopMetal1 straps did not fit the 5.4 um edge band.
     - low
     - The edge band holds the pad strap (Metal5 under TopMetal1) and
       the IOVDD strap (Metal3 under TopMetal1) at the outer edge, and
       the IOVSS strap (Metal3 under TopMetal1) lies at the inner edge of
       each half beside the level-up band. No strap of another net lies
       between a TopMetal1 strap and its lower strap.
     - signoff drc and lvs of both slices and of the 13 range variants.
       The rail check of equal heights waits for bdrv_row (issue of the
       bias cell, termination and row).
   * - D1
     - Horizontal TopMetal1 straps are met by a block's vertical
       TopMetal1 grid only by chance, and the platform's grid has no
       IOVDD or IOVSS.
     - high
     - Every supply strap is TopMetal1, at least 1.9 um (VDD, VSS) or
       3 um (IOVDD, IOVSS), at the offsets of the README's pin table, for
       a block's TopMetal2 straps laid along them.
     - The later routed block, whose LVS fails when a supply pin has no
       via. Not built yet.
   * - D2
     - With the pad pins on TopMetal1 alone the global router stops, and
       a router wire at TopMetal1 minimum width carries 24.6 mA against
       42.35 mA.
     - high
     - The pad pins keep their Metal5 shapes beside the TopMetal1 strap,
       and the block draws each pad connection at least 2.83 um wide.
     - The later routed block. Not built yet.
   * - D3
     - OpenROAD joins a net by abutment only with at most two instance
       pins, so VBIAS of loose slices beside a bias cell overflows the
       router.
     - medium
     - A block places one drive row with VBIAS inside it and no VBIAS
       pin.
     - The drive rows bdrv_tx_STYLE_xN (``make row``), whose lvs joins
       VBIAS inside; the later routed block, not built yet.
   * - G1
     - An MP or MNC whose span was too short for a 1.5 um drop on the
       2.5 um drop grid got no drop, so its drain never reached the pad
       (lvs: PADP lacks an sg13_hv_pmos terminal).
     - high
     - First fixed by a drop at the free grid position nearest a short
       span. The redraw for the DC rating (B4) replaced the drops: every
       pad band of MP and of the output row carries at least one metal4
       island up to metal5, whatever the span.
     - lvs of bdrv_range_wide_island, bdrv_range_wide_plain,
       bdrv_range_cap_plain and bdrv_range_offgrid_plain.
   * - G2
     - With many more NMOS fingers than MP fingers the right-aligned
       switch MNS ran into the pre-driver NMOS row, because the pitch
       covered only the cascode and PMOS rows.
     - high
     - First fixed by a pitch that covered the switch row. Since the
       redraw (B4) MNS shares the output row with MNC, each MNS finger
       stacked on its MNC finger, so no switch row remains and the pitch
       covers the output row.
     - drc and lvs of bdrv_range_lean_island (6 NMOS against 2 MP
       fingers) and bdrv_range_fine_plain (25 NMOS fingers).
   * - G3
     - On a narrow pitch the level-up band reached the right IOVDD spine,
       shorting the buffered latch outputs to IOVDD, and could reach
       beyond the tile edge.
     - high
     - The pitch covers the band's IOVDD well plus clearance, computed
       from the same placement that draws the band.
     - lvs of bdrv_range_cap_plain, bdrv_range_offgrid_plain,
       bdrv_range_wide_island and bdrv_range_wide_plain, which sit at the
       band's pitch of 28.80 um.
   * - G4
     - The kit's MOS generators draw L off the 10 nm grid rounded up, so
       island fingers placed at the parameter's pitch put the shared
       source column 0.105 um from the gate (Cnt.f, 0.11 um).
     - medium
     - The generator places every device at the drawn length, and the
       variant schematic carries the drawn length.
     - drc of bdrv_range_offgrid_island and bdrv_range_offgrid_plain.
   * - G5
     - The styles typea and typeb were accepted and silently drawn as
       island.
     - medium
     - They were refused with a message until the generator drew them,
       and are now drawn as architecture section 4 gives them.
     - Unit cases typea_ballasted, typeb_ballasted, odd_wn_typea and
       odd_wn_typeb, tests/run cases accept/style_typea,
       accept/style_typeb, refuse/wn_odd_typea and
       refuse/s_over_max_typeb, and the range variants
       bdrv_range_offgrid_typea and bdrv_range_long_typeb.
   * - B5
     - In typea and typeb the ballast report read 2.569 ohm between the
       MNC drains and the islands against 2.150 ohm from the formula (+19.5
       percent), and 3.061 ohm (+42.4 percent) in the PADP half of typeb,
       while the island slice agreed at -4.2 percent.
     - medium
     - The cause was the report, not the layout. It joined to the port every
       inner node that the reduced netlist kept and that the port reached
       without passing a drain, and those nodes differ between styles and
       halves. The report now measures between the joined MNC drains and
       the joined island straps in the unreduced resistor network of
       signoff's RC extraction, with every other node open. The default
       island, typea and typeb slices read 2.304 ohm in both halves (+7.2
       percent). A second method, ngspice DC on the reduced netlist with the
       transistors removed, gave the drains-to-pad figure of typeb
       (3.061 ohm) within 0.05 percent of the report's.
     - ``make ballast-report`` in ``make test``, and the tests/run group
       ballast: report_slice_island (a hand calculation against the real
       extraction), report_halves_differ, the range ends
       report_range_long_narrow and report_range_short_wide, a missing and
       a garbled network.
   * - B6
     - Run on the extractions of the island range variants, the report lay
       21 to 182 percent above the formula for most of them.
     - low
     - Same cause as B5. ``make ballast-report`` now covers the ten
       ballasted range variants, and all but three agree within 15 percent.
       bdrv_range_tall_island reads +15.0 percent, because extresist merges
       each island's Via1 column and Metal1 strap with its contacts.
       bdrv_range_cap_island and bdrv_range_fine_island have no island-strap
       figure, because extresist leaves no node over their end islands.
       These stand in signoff/pending (unmet:ballast_agreement).
     - ``make ballast-report`` on the range variants in ``make test``, and
       the case report_no_strap.
   * - B7
     - ``make test`` copied the built LEF and Liberty into lef/ and lib/
       before ``signoff run``, so the rebuilt check compared each
       committed view with itself.
     - medium
     - ``make views`` and ``make characterise`` build into build/ only,
       ``make test`` and the fault builds use them, and only ``make``
       (lef and lib) copies the views into the repository.
     - rebuilt of bdrv.toml (LEF and Liberty) and of bdrv_row.toml
       (bdrv_row_pairs LEF) in every CI run.
   * - B8
     - VBIAS moved 146 mV peak to peak at tt, 27 C with 8 typeb slices
       switching 1010 at 400 Mb/s (96 mV at ss, 196 mV at ff), against
       50 mV. The cascode gates couple charge into VBIAS at each edge of D,
       and an ideal 10 pF on the bias cell still gave 92 mV.
     - high
     - Every half carries its own VBIAS decoupling to IOVSS, thick-oxide
       MOS capacitors of 400 um2 of gate (about 3.5 pF per slice), under the
       inner IOVSS strap and beside the pre-driver NMOS. The slice grew to
       5,400 um2 against the 6,000 um2 row.
     - Rows bias_ripple and bias_ripple_temps (bias bench on the extracted
       bdrv_bias with 8 extracted typeb slices), which also stands in for
       the bias cell's logic, and the area row area_typeb.
   * - B9
     - A row of 8 typeb slices on one termination moved VBIAS 62.7 mV
       at tt and 76.9 mV at ff.
     - high
     - Level-up buffers with weak PMOS, so both halves switch together.
     - Rows bias_ripple, bias_ripple_temps; case bias_term/bias_row_load.
   * - B10
     - The far end of the PADP half's VBIAS decoupling row lay more than
       20 um from every substrate tie (LU.b) wherever the output row was
       short: up to 26.47 um in bdrv_range_wide_plain, in six range
       variants, and 20.53 um in bdrv_slice_plain and the rows that hold
       it. The kit's main deck, which judges whole diffusion polygons,
       passed them all.
     - high
     - The substrate tie row under the output row runs over the whole
       width of the decoupling row.
     - ``make latchup`` on every cell, row and range variant in ``make
       test``, the tests/run group latchup, and the fault tie_row of
       bdrv.toml.
   * - C6
     - A 0.74 um Metal2 column necked to 0.52 um over 0.2 um of length
       passed the current check at 0.933, while a hand calculation gives
       about 1.07. The piece was cut into sub-faces across the flow, and
       each 0.26 um sub-face was allowed the fixed small-width current of
       0.6 mA.
     - medium
     - The fixed small-width current applies only where the whole piece is
       at or under the bound width across the flow. The neck now reads
       1.077.
     - tests/run group current: metal2_neck_past, metal2_neck_inside and
       metal2_neck_long.
   * - E1
     - The drive rows were CLASS BLOCK in one part of the plan and PAD
       AREAIO in another, and at CLASS BLOCK a trial block failed
       parasitics and port buffers on every pad port.
     - high
     - The drive rows and bdrv_term are LEF class PAD AREAIO everywhere;
       the slices, bdrv_bias and bdrv_row_pairs stay BLOCK.
     - lef and rebuilt of bdrv.toml and bdrv_row.toml on every CI run (the
       LEF written by Magic with the class of gen/output.tcl). The block's
       parasitics, electrical and macros checks when it is built.
   * - E2
     - A block lays a TopMetal2 strap exactly over every TopMetal1 strap,
       and TopMetal2 needs 2.0 um of width and of space (a TopVia2 needs
       1.9 um of both metals). The VDD and VSS straps were 1.9 um wide and
       1.75 um from the IOVSS straps, and the pad straps 1.7 um from the
       IOVDD straps.
     - medium
     - Every TopMetal1 strap of a slice, bdrv_bias and bdrv_term is at least
       2.0 um wide and at least 2.0 um from the next. The offsets are in
       the README and the datasheet.
     - The rail check (checks/rail.py) on every cell and row in
       ``make rail``, with the cases strap_narrow, strap_close_below,
       strap_close_above, strap_overlap, strap_partial and strap_exact.
       The routed block's DRC and LVS when it is built.
   * - E3
     - The budget counted on moving the tx benches to the KLU solver.
     - medium
     - KLU was measured on the tx bench and not taken. Over the first 5 ns
       of tx_typeb at tt it took 14,659 timepoints and 768 s, against 120
       timepoints and 1.2 s with the default solver, after a singular
       matrix at the noise node of a thick-oxide MOS capacitor of the bias
       cell and dynamic gmin stepping. The kit bench and the DC benches of
       the rows run on KLU. With the drive rows the whole CI run measured
       114.0 core-minutes at commit d48a2b8, so bdrv_tx_typeb_x1 lost its
       Liberty and the x2 row is characterised on two input slews.
     - The README budget table, with the run that measured each stage, the
       whole CI run pinned to 2 cores at commit 8b315a1, and the CI time of
       every landing.
   * - E4
     - The rail check expected a VBIAS pin on every cell, and the rows have
       none.
     - low
     - The check holds the VBIAS pin on the slices, bdrv_bias and
       bdrv_term, and heights, widths and straps on the rows, whose VBIAS
       continuity is their lvs.
     - ``make rail`` on every cell and row, and the tests/run group rail
       (row_drive_built, row_drive_height and the row cases).
   * - E5
     - The block sends 500 Mb/s on every lane, while the rate rows held
       only 400 Mb/s at ss.
     - low
     - Rows rate_block_typeb and rate_block_typeb_x2 hold the slice with
       its bias cell and the x2 row to 500 Mb/s at every corner.
     - The spec check of bdrv.toml (tx_typeb and tx_typeb_x2 benches).
   * - F1
     - An independent bench found the PADP half of the typeb slice stronger
       in both directions (107 ohm up and 79 ohm down, against 121 and
       85 ohm), so the output common-mode level stepped by 105 mV between
       the two states at tt.
     - high
     - The halves are drawn as mirror images. The difference came from the
       extraction's single port node, which lay on the PADP half's IOVDD
       and IOVSS straps and left the PADN half to reach it through the
       spines. IOVDD and IOVSS now have their last port label on the spines
       at the axis, so both halves see the same path, and the step fell to
       about 1 mV.
     - Rows vos_step_STYLE and vod_step_STYLE at tt, ss and ff, and
       vos_step_temps_typeb and vod_step_temps_typeb (tx benches), and the
       tests/run group bench (unequal values in both orders, stuck and
       swapped slices, a hand calculation from four pad voltages, cases
       just inside and just past 50 mV).
   * - F2
     - With IOVDD ramped in 1 us, VDD at 0 V and D low, the extracted typeb
       slice settled in the D-high state (PADP 2.09 V, PADN 0.97 V) at tt,
       and with both pads at IOVDD at ff, so slices of a row could drive
       against each other.
     - high
     - A VDD-present stage (XLV_N and XLV_P gated by VDD, XLH_N on LS)
       holds the latch in the D-low state while VDD is off, and draws at
       most about 2.8 uA from IOVDD with VDD up.
     - Rows vddoff_STYLE at tt, ss and ff (vddoff_v of the tx benches), and
       the tests/run cases vddoff_high and vddoff_below of every style.
