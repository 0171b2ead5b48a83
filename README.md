# bdrv

## 1. Design

bdrv is a differential output driver slice for IHP SG13G2. Each slice holds two cascoded push-pull halves on the 3.3 V thick-oxide devices, driving PADP and PADN from one core-level input D through its own level-up stage. The layout comes from a Magic 8.3 Tcl generator that places the kit's sg13_hv_nmos and sg13_hv_pmos device generators and draws the ballast, drain islands, straps, rails and pins around them. The generator draws the four finger styles (plain, island, typea and typeb) of the ballasting study "New Ballasting Layout Schemes to Improve ESD Robustness of I/O". Slices, the bias cell and the termination share one height and one set of rail tracks, so they abut into a row.

## 2. Cells

The library holds the cells below.

| Cell              | Function                                                       | Status        |
|-------------------|----------------------------------------------------------------|---------------|
| bdrv_slice_plain  | slice, drains contacted and strapped to the pad                | in the build  |
| bdrv_slice_island | slice, NMOS drain reaches the pad through a ballast and island | in the build  |
| bdrv_slice_typea  | slice, PMOS drain also passes the NMOS ballast                 | in the build  |
| bdrv_slice_typeb  | slice, as typea with a P+ island diode in the PMOS well        | in the build  |
| bdrv_bias         | VBIAS rail supply, filtered from IOVDD                         | in the build  |
| bdrv_term         | 100 ohm differential termination with centre tap CT            | in the build  |
| bdrv_row_pairs    | test row in which every ordered pair of styles abuts once      | in the build  |
| bdrv_tx_typeb_x1  | drive row: bdrv_bias and one typeb slice, about 100 ohm per pad | committed, no Liberty |
| bdrv_tx_typeb_x2  | drive row: bdrv_bias and two typeb slices, about 50 ohm per pad, the default drive | committed |
| bdrv_tx_plain_x1, bdrv_tx_island_x1, bdrv_tx_typea_x1 | drive rows of one slice of the other styles | in the build, no Liberty |

Every committed cell has a LEF abstract in lef/. The slices, bdrv_bias and bdrv_row_pairs are LEF class BLOCK, and the drive rows and bdrv_term are class PAD AREAIO, because a block places them as area I/O cells whose pad and centre-tap nets end at pad pins. The four slices and bdrv_tx_typeb_x2 have Liberty at tt, ss and ff in lib/ and a Verilog model in cells/, both written by the characteriser (section 7.2); the row is marked dont_use, so that synthesis never maps logic onto it. bdrv_tx_typeb_x1 has its LEF and schematic but no Liberty yet, to keep CI within its budget (section 8); it is signed off for drc, lvs, pex and lef in signoff/bdrv_row.toml beside the x1 rows of the other styles. doc/datasheet.rst is the datasheet.

## 3. Slice layout

Every slice is 39.84 um wide (83 tracks of the 0.48 um Metal2 grid) and 133.94 um tall (5,336 um2), whatever its style: the pitch is set by the ballasted output row, so the four styles of the same sizes are interchangeable in a row. The PADP half lies above the VBIAS axis and the PADN half is its mirror image below. From the axis outwards each half holds the IOVSS strap over the VBIAS decoupling row, the output row, the pre-driver NMOS beside a second decoupling device, a 3 um wiring gap, MP beside the pre-driver PMOS in one IOVDD well with its tie row, a diode row, the pad strap and the IOVDD strap at the outer edge. The level-up stage, the two buffers after its latch and the VDD-present stage fill the band around the axis.

In the output row each finger of the switch MNS and its finger of the cascode MNC share one diffusion (S, MNS gate, MID, MNC gate, drain), so the MID current never leaves the silicon; the MID columns are joined only by a thin band for LVS. MNS gates are contacted at the top end of the row and MNC gates (VBIAS) at the bottom end. The styles differ as below.

| Style  | MNC drain                                                                 | MP drain                                                         |
|--------|---------------------------------------------------------------------------|------------------------------------------------------------------|
| plain  | contacted columns, strapped to the pad                                    | strapped to the pad                                              |
| island | drain diffusion, ballast, island between a finger pair; the island to the pad | strapped to the pad                                          |
| typea  | as island                                                                 | strapped to the MNC drain diffusions, so its current passes the ballast |
| typeb  | as island                                                                 | as typea, and a P+ island (dpantenna, 8 um by 0.78 um) in MP's well strapped to the pad |

The ballast is unsalicided N+ Activ (hvndiffres under SalBlock, 1.75 um by default). In typea and typeb the MNC drain diffusions have strap bands of their own, lifted to a Metal5 plate that carries MP's drain current down from MP. Where the output row has only two NMOS fingers, its pad islands are fewer so that no Metal5 neck is left narrower than 0.6 um, and the Metal5 drain trunk widens over MP's plate where the row lies mostly beside MP.

Every horizontal strap runs the full width, so slices placed side by side share their rails. The pins, from the LEF of every style, are listed below (y in um from the bottom edge).

| Pin   | Layer     | Shape                                            | Direction |
|-------|-----------|--------------------------------------------------|-----------|
| D     | Metal2    | x 0.6 to 1.6, y 0 to 0.6                         | input     |
| VBIAS | Metal4    | full width, y 66.47 to 67.47                     | input     |
| PADP  | TopMetal1 | full width, y 124.94 to 127.94                   | output    |
| PADP  | Metal5    | x 0.3 to 39.54, y 124.14 to 127.44               | output    |
| PADN  | TopMetal1 | full width, y 6.00 to 9.00                       | output    |
| PADN  | Metal5    | x 0.3 to 39.54, y 6.50 to 9.80                   | output    |
| IOVDD | TopMetal1 | full width, y 0 to 4.0 and 129.94 to 133.94      | power     |
| IOVDD | Metal3    | x 37.54 to 39.54, y 57.77 to 73.31 (right spine) | power     |
| IOVSS | TopMetal1 | full width, y 45.92 to 48.92 and 85.02 to 88.02  | ground    |
| IOVSS | Metal3    | x 0.3 to 2.3, y 59.68 to 76.17 (left spine)      | ground    |
| VDD   | TopMetal1 | full width, y 74.12 to 76.12                     | power     |
| VDD   | Metal2    | full width, y 75.02 to 75.82                     | power     |
| VSS   | TopMetal1 | full width, y 57.82 to 59.82                     | ground    |
| VSS   | Metal2    | full width, y 58.12 to 58.92                     | ground    |

The IOVSS straps lie at the inner edge of each half, beside the band, where the output row returns its current; the pad and IOVDD straps lie at the outer edge. All substrate ties are IOVSS. VSS is only the source of the thin-oxide input inverter, whose body is IOVSS, because two grounds that both tap the substrate would be shorted by the extraction.

A block reaches every TopMetal1 strap with a TopMetal2 strap of the same net laid exactly over it, at the offsets below, joined by rows of TopVia2, and draws each pad connection as a TopMetal1 or TopMetal2 wire at least 2.83 um wide. TopMetal2 needs 2.0 um of width and of space, and a TopVia2 (0.9 um with 0.5 um of enclosure) needs 1.9 um of both metals, so every strap is at least 2.0 um wide and at least 2.0 um from the next. The slices, bdrv_bias and bdrv_term share these offsets (bdrv_term's pad metal reaches 3 um further towards the axis under its LEF pins), and the rail check holds every cell and row to the two rules from its LEF.

| Net   | TopMetal1 and TopMetal2 strap, y (um) | Width (um) | Space to the next strap (um) |
|-------|---------------------------------------|------------|------------------------------|
| IOVDD | 0.00 to 4.00                          | 4.00       | 2.00                         |
| PADN  | 6.00 to 9.00                          | 3.00       | 36.92                        |
| IOVSS | 45.92 to 48.92                        | 3.00       | 8.90                         |
| VSS   | 57.82 to 59.82                        | 2.00       | 14.30                        |
| VDD   | 74.12 to 76.12                        | 2.00       | 8.90                         |
| IOVSS | 85.02 to 88.02                        | 3.00       | 36.92                        |
| PADP  | 124.94 to 127.94                      | 3.00       | 2.00                         |
| IOVDD | 129.94 to 133.94                      | 4.00       |                              |

IOVDD and IOVSS also have a small Metal3 pin on their spines where these cross the axis. It lies under the obstructions and is not meant to be reached by a router. signoff's RC extraction gives every net one port node, at the last port label made, and with that node on one half's outer strap the other half reached it through the whole spine (8.6 ohm more pull-up and 6.6 ohm more pull-down resistance in the first typeb build), so the output common-mode level stepped by 105 mV between the two states. From the axis both halves see the same path, and the common-mode step of the extracted slices falls to about 1 mV. In a block each half is fed at its own strap, which the bench's single port cannot show, so the benches read both halves slightly weaker than a block sees them.

### 3.1 VBIAS decoupling and edge balance

Every half decouples VBIAS to IOVSS with thick-oxide MOS capacitors (sg13_hv_nmos, gate on VBIAS, source, drain and bulk on IOVSS): a row of 7 fingers of 10 um by 4.74 um under the inner IOVSS strap, whose Metal3 widens over the row and joins the band's IOVSS spine, and 3 fingers of 5.64 um by 4.05 um beside the pre-driver NMOS. That is 400 um2 of gate per half, about 3.5 pF per slice at 3.3 V, so a row of 8 slices and its bdrv_bias hold about 34 pF. The kit's thick-oxide NMOS model has a gate resistance in every device instance, so the capacitance is split into many fingers. The capacitor sizes follow the pitch, and the schematic of a range variant carries the sizes drawn for it.

At every edge of D the cascode gates take charge from VBIAS through their overlap and channel capacitance, and give it back as their drains and sources settle. The two halves switch in opposite directions, so their charge cancels only while the pull-down of one half starts with the pull-up of the other. Where one half leads, the pads' common mode dips at the edge, and in a row on one termination, whose 8 slices drive the pads together, VBIAS dips with it. The level-up latch pulls its falling node down through its wide NMOS and its rising node up through a weak PMOS, so the buffer that follows the falling node would switch first, and that half always pulls down. The two buffers after the latch therefore have weak PMOS (XLB_P_P 1.75 um and XLB_N_P 1.3 um against NMOS of 2.15 um and 3 um): a buffer output rises late, after the fast falling node, and falls early, on the slow rising one, so both halves switch together. The ripple of section 7.3 is the residue of that balance and of the decoupling.

### 3.2 Core supply off

While VDD is off the thin-oxide input inverter is dead and both pull-downs of the level-up latch are off, so a latch would settle wherever its leakage takes it, and two slices of a row that settle apart drive their pads against each other. A VDD-present stage holds the latch in the D-low state until VDD is up. XLV_N (1 um by 0.45 um, gate on VDD) pulls the node VDDOFF low against XLV_P (0.3 um by 7.5 um from IOVDD, also gated by VDD), and XLH_N (1 um by 0.45 um, gate on VDDOFF) pulls LS low while VDD is off. With VDD up the stage draws at most about 2.8 uA from IOVDD (sf, -40 C, VDD 1.08 V and IOVDD 3.6 V, on the schematic), and it added 0.01 to 0.03 ns to the extracted delay. The stage sits at the right end of the band and does not change the band's height. It sets the pitch of the narrowest range variants (38.88 um in place of 28.80 um), because XLV_P's long gate lies beside the buffers.

### 3.3 DC current rating

A terminated driver carries DC current for as long as D is static. Every conductor of a slice's output path is sized for 18 mA from IOVDD through MP to its pad and from the other pad through MNC and MNS to IOVSS, within the limits of the SG13G2 Process Specification, section 2.15 (11 years at 105 C). The output columns are widened as far as the wide-line spaces allow (Metal1 1.0 um and Metal2 1.04 um in the output row at the default length) and tapped by strap bands across the fingers, each column by two or three Via2 cuts across. One net of each device takes a Metal4 plate over it, the other Metal4 islands up to Metal5 and TopMetal1. The pad leaves the output row on a TopMetal1 trunk.

The straps along a row (PADP, PADN, IOVDD and IOVSS) are 3 um of TopMetal1, and their lower straps stop 0.3 um short of the cell edges, so TopMetal1 alone carries the row current between cells. Slices in a row drive one termination in parallel, so the row current is at most 3.6 V / 85 ohm = 42.35 mA for any number of slices.

The rating holds only when every slice of a row is driven with the same data. A row whose slices are driven with different data (segments or pre-emphasis) carries contention current between slices on the pad straps and is outside this rating.

The project's current check, checks/current.py, reads the built GDS, finds the output fingers, solves a resistive mesh of the output path with the sheet and cut resistances of the kit's Magic extraction technology file, and compares every conductor and cut array with those limits at the rated 18 mA, both states of D and both ends of the row. With `--path PADP:PADN` it drives the row bound of 42.35 mA through the termination's arms (the rppd body held to 1.2 mA/um, SG13G2 Process Specification, section 2.8), and with `--through` along the row straps of bdrv_row_pairs and of the committed drive rows. `make current` runs it on the four slices, bdrv_term, bdrv_row_pairs, bdrv_tx_typeb_x1 and bdrv_tx_typeb_x2, and `make test` includes it. A pad strap's Metal5 joins its TopMetal1 in one place only in every cell, because Metal5 joined at two places apart would share the row current over its own limit. In the CI run of 2026-12-24 at commit c0dfe89 the highest ratio is 0.892 in the plain and island slices, on the IOVDD Metal3 strap at the outer edge, 0.931 in typea and typeb, on a pad band of the output row, 0.980 in bdrv_term, on the 144 contacts of a head, and 0.941 along bdrv_row_pairs and the drive rows, on the 3 um TopMetal1 pad straps.

### 3.4 Ballast

The ballast of every ballasted slice and every ballasted range variant is recomputed from its built GDS by `checks/ballast.py report` (section 5.3.2 of the ballasting study, with the island contacts added) and set beside the resistance that signoff's RC extraction gives between the joined MNC drains and the joined island straps of each half, read from the unreduced resistor network that `signoff extract` leaves in its folder. `make ballast-report` writes the table, each half on its own row, to doc/ballast.rst. The resistance from the drains to the pad port is printed beside it and not judged, because it also holds the islands' via stacks and the trunk to the TopMetal1 pad strap, which the formula leaves out.

Magic keeps every contact cut of an island column as a contact of its own, so the column extracts as R_cont / n_cuts, as the formula has it, but extresist merges the island's Via1 column and Metal1 strap into the same resistor. The default island, typea and typeb slices read 2.304 ohm against 2.150 ohm from the formula (+7.2 percent) in both halves. Of the range variants, bdrv_range_tall_island (W_finger 16 um, S 1.0 um) reads +15.0 percent, just outside 15 percent, and bdrv_range_cap_island and bdrv_range_fine_island have no island-strap figure, because extresist leaves no node over the first and last island of each device. These three stand in signoff/pending with their cause. The earlier report joined every inner node that the reduced netlist kept to the port, and those nodes differ between styles and halves, which gave the old -4.2, +19.5 and +42.4 percent.

`checks/ballast.py check` holds every island to its full contact column and every ballast to the 1.0 um minimum and to its neighbours (`make ballast-check`). Both run in `make test`.

### 3.5 Bias cell, termination and row

The bias cell and the termination are drawn on the tracks of the default slice, taken from the slice that the generator draws first in the same run, so every strap of section 3 runs through them on the same rows and they abut at either end of a row. Their pad, supply and VBIAS straps carry their pins as in a slice; bdrv_term adds CT on Metal5 at the bottom edge.

| Cell      | Size (um)        | Contents                                                                                         |
|-----------|------------------|--------------------------------------------------------------------------------------------------|
| bdrv_bias | 39.84 by 133.94  | rppd of 0.5 um by 30 um from IOVDD to VBIAS; thick-oxide MOS capacitors of 336 um by 4 um from VBIAS to IOVSS (about 6 pF) |
| bdrv_term | 54.24 by 133.94  | two rppd arms of 49 um by 8.57 um (about 47 ohm each, 99 ohm with the wiring), PADP to CT and CT to PADN; 144 contacts on every head |
| bdrv_tx_typeb_x1 | 79.68 by 133.94 | bdrv_bias and one bdrv_slice_typeb abutted and flattened; VBIAS inside, with no pin |
| bdrv_tx_typeb_x2 | 119.52 by 133.94 | bdrv_bias and two bdrv_slice_typeb; one D pin for both slices; VBIAS inside, with no pin |
| bdrv_row_pairs | 825.60 by 133.94 | bdrv_term, bdrv_bias, 17 slices in which every ordered pair of styles abuts once, and bdrv_term, abutted and flattened; one D pin for all slices; CT_LEFT and CT_RIGHT; VBIAS inside, with no pin |

Each termination arm is 49 um wide, so it carries the row bound of 42.35 mA within the kit's 1.2 mA/um for rppd (SG13G2 Process Specification, section 2.8) and holds at least 142 contacts at 0.3 mA per cut in the single row of cuts that the kit's rppd generator draws. Magic writes no EXTBlock for rppd, so the build adds it to the GDS (gen/extblock.py) as the resistor's poly grown by 0.18 um. The centre tap between the arms runs on Metal3 and Metal5 stripes across the middle of the cell, under the TopMetal1 straps.

The rail check (checks/rail.py, `make rail`) reads the built LEF of every cell: the VBIAS pin on the centre track over the full width, every TopMetal1 pin a strap of the full width, at least 2.0 um wide and at least 2.0 um from the next strap, every cell of the same height, the slices on one pitch, and every row of the same height and as wide as its cells. bdrv_row_pairs is held to drc, lvs, pex and lef in signoff/bdrv_row.toml, so every style abuts every other style and itself on both sides.

### 3.6 Latch-up

Every part of N+ Activ outside NWell must lie within 20 um of a substrate tie (LU.b), and every part of P+ Activ in NWell within 20 um of an NWell tie (LU.a). The substrate tie row between the VBIAS decoupling row and the output row runs over the whole width of the decoupling row, so the decoupling row is tied along its outer edge whatever the length of the output row.

signoff's drc check runs the kit's two DRC decks. The maximal deck judges LU.a on every part of the P+ Activ, but the main deck judges LU.b by whole diffusion polygons: a diffusion that touches the ties grown by 20 um anywhere passes, however far its other end lies. The latch-up check, checks/latchup.py, therefore judges LU.b on every part. It reads the built GDS, derives N+ Activ outside NWell and the substrate ties as the main deck does, grows the ties by a regular polygon of 256 points inscribed in a circle of 20 um, so that no part past 20 um is passed, and reports every part left over and each cell's worst distance, rounded up to 0.01 um. `make latchup` runs it on every cell, row and range variant, and `make test` includes it. In the CI run of 2026-12-24 at commit c0dfe89 the worst distance was 11.43 um in every slice and range variant and 12.67 um in bdrv_bias and the rows.

## 4. Use

The library is built with its default parameters by

    make

which writes the GDS, .mag and LEF of every cell under build/, characterises the slices, and copies the LEF to lef/, the Liberty to lib/ and the Verilog models to cells/. The tests run with

    make test

which builds the views and the Liberty under build/ only (`make views` and `make characterise`), so that signoff's rebuilt check compares the committed LEF and Liberty with a fresh build. It then builds the range variants (section 5), runs the project's own tests (tests/run), the current check of section 3.3, the ballast check and report of section 3.4 and the latch-up check of section 3.6, and then `signoff run` whole on signoff/bdrv.toml, signoff/bdrv_row.toml and signoff/bdrv_range.toml.

The datasheet and its pictures are written from the sign-off run that `make test` leaves in build/signoff/bdrv by

    make datasheet

A configuration is signed off only when the last line printed by `signoff run` is `SIGNOFF PASS`. Every figure, cell, row or fault that is not met yet is listed in signoff/pending, which CI prints.

tests/run prints one line per case (`PASS name` or `FAIL name: reason`) and a closing count. A case named in tests/known_misses, with its reason on the same line, is printed as `MISS` and counted neither way.

A drive row is built by

    make row STYLE=typeb N=2

which writes build/gds, build/mag, build/lef and build/spice of bdrv_tx_typeb_x2: bdrv_bias and N slices of STYLE at the library sizes, abutted and flattened, with one D pin strapped to every slice and VBIAS inside with no pin. N runs from 1 to 8, because the bias ripple row is specified with 8 slices on one bias cell, and STYLE is one of the four styles; anything else is refused with a message naming the parameter, and nothing is written. Its schematic, written by gen/row_schematic.tcl, holds the row and every subcircuit it uses in one file, so that a block reads it from any folder. A row keeps IOVDD and IOVSS port nodes on its first slice's spines at the axis, as a slice does (section 3).

One slice variant is built by

    make slice STYLE=island WP=100 WN=60 WF=10 L=0.6 S=1.75 NAME=bdrv_slice_island BUILD=build

which writes build/gds, build/mag, build/lef and build/spice. The schematic in build/spice is the committed netlist of the style with the output device sizes and the cell name filled in, never taken from the layout. NAME defaults to bdrv_slice_STYLE. The parameters are given in um and must lie on the 0.005 um grid. A set outside the range below is refused with a message naming the parameter, and nothing is written.

| Parameter | Meaning                           | Default | Range                                                   |
|-----------|-----------------------------------|---------|---------------------------------------------------------|
| STYLE     | finger style                      | plain   | plain, island, typea or typeb                           |
| WP        | total width of MP                 | 100     | whole multiple of WF, at least 2 fingers, WP/L 20 to 167 |
| WN        | total width of MNC and of MNS     | 60      | whole multiple of WF, at least 2 fingers, even when ballasted, WN/L 12 to 100 |
| WF        | finger width of all three devices | 10      | 4 to 16                                                 |
| L         | gate length of all three devices  | 0.6     | 0.45 to 1.0                                             |
| S         | ballast length                    | 1.75    | 1.0 to 3.0, for every style                             |

The pre-driver fingers (up to 4 um) share the rows of the output fingers, which sets the smallest WF, and a finger longer than 16 um would end more than 20 um from its tie row (LU.a, LU.b). The drive cap is the default's W/L, so that one slice stays within its DC current rating, and more drive is built by tiling slices. The kit's MOS generators draw the gate on the 10 nm grid, so an L off that grid is drawn rounded up (0.605 um as 0.61 um), and the schematic carries the drawn length. The tile pitch follows the sizes: it covers the widest of the output row (at the ballasted width for every style), the PMOS row and the level-up band, so slices of equal sizes share a pitch whatever their style.

## 5. Range variants

The generator must give a clean slice for every parameter set that it accepts. A fixed list of 15 range variants in cells/range_variants.txt, each at a bound of the range above, is built by

    make range

and signed off whole in signoff/bdrv_range.toml (drc, lvs, pex, lef and two rows). The two newest, bdrv_range_pair_typea and bdrv_range_pair_typeb, hold typea and typeb at two NMOS fingers, where the pad islands of the narrow output row and the drain trunk to MP once failed drc and lvs. The DC bench benches/range.sp reads every variant at D low and D high into the standard load, with VBIAS held at IOVDD. It prints the least differential swing of all variants, both polarities keeping their sign (row range_swing, at least 0.05 V at tt), and the largest static IOVDD current (row range_current, at most 18 mA at every corner). The CI run of 2026-12-24 at commit c0dfe89 (verdict SIGNOFF PASS, from build/signoff/bdrv_range/spec/values.csv) gave the figures below, on the RC-extracted netlists.

| Row           | tt       | ss      | ff       | Limit           | Variant                |
|---------------|----------|---------|----------|-----------------|------------------------|
| range_swing   | 0.167 V  |         |          | at least 0.05 V | bdrv_range_floor_plain |
| range_current | 11.45 mA | 7.20 mA | 16.09 mA | at most 18 mA   | bdrv_range_fine_plain  |

The current check judges the library cells at the rated 18 mA. Run on the weaker range variants at that current, it fails bdrv_range_wide_island, bdrv_range_floor_island, bdrv_range_long_typeb and the two pair variants, whose output paths are narrower but whose measured currents are far lower (2.1 mA for bdrv_range_pair_typeb at tt); the check does not yet judge a variant at its own current, so the range variants are held to range_current only.

## 6. Tools

The build and tests need:

- Magic 8.3
- ngspice
- tclsh 8.6, for the characteriser
- KLayout
- netgen
- the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk)
- scipy 1.17.1 in the EDA Python that holds the klayout module (`$PYTHON_EXE`), which .ci/run installs with pip
- `signoff`, the sign-off command of the machine

## 7. Figures

### 7.1 Slices

The tx benches drive the slice with VBIAS from bdrv_bias and into the standard load, bdrv_term with its centre tap on 10 pF and 2 pF on each pad. They print the settled differential swing (the smaller polarity), the delay (D at half VDD to the zero crossing of PADP - PADN, the larger edge), the average IOVDD current over 8 bits of 1010 at 100 Mb/s, the highest rate of the list 400, 500, 600, 700, 800, 1000, 1200 and 1500 Mb/s whose 8-bit 1010 burst reaches 80 percent of the settled swing, the short-circuit current (the largest of four operating points, each holding a driven pad at the opposite rail), the steps of the output common-mode level and of the swing magnitude between the two settled states, and PADP - PADN settled 10 us after IOVDD rises in 1 us with VDD and D at 0 V. The figures below come from the CI run of 2026-12-24 at commit c0dfe89 on 8 cores (`signoff run signoff/bdrv.toml`, verdict SIGNOFF PASS), on the RC-extracted netlists, read from build/signoff/bdrv/spec/values.csv.

| Corner           | Style  | Swing   | Delay    | Current  | Rate      | Short    | CM step  | Swing step | VDD off  |
|------------------|--------|---------|----------|----------|-----------|----------|----------|------------|----------|
| tt, 27 C, 3.3 V  | plain  | 1.132 V | 0.894 ns | 11.24 mA | 1500 Mb/s | 16.54 mA | 0.070 mV | 0.021 mV   | -1.132 V |
| tt, 27 C, 3.3 V  | island | 1.127 V | 0.900 ns | 11.20 mA | 1500 Mb/s | 16.53 mA | 0.077 mV | 0.023 mV   | -1.127 V |
| tt, 27 C, 3.3 V  | typea  | 1.117 V | 0.909 ns | 11.11 mA | 1500 Mb/s | 16.50 mA | 0.148 mV | 0.050 mV   | -1.117 V |
| tt, 27 C, 3.3 V  | typeb  | 1.117 V | 0.909 ns | 11.11 mA | 1500 Mb/s | 16.50 mA | 0.150 mV | 0.050 mV   | -1.117 V |
| ss, 125 C, 3.0 V | plain  | 0.785 V | 1.442 ns | 6.98 mA  | 1000 Mb/s | 9.34 mA  | 0.022 mV | 0.013 mV   | -0.785 V |
| ss, 125 C, 3.0 V | island | 0.782 V | 1.449 ns | 6.97 mA  | 1000 Mb/s | 9.33 mA  | 0.022 mV | 0.015 mV   | -0.782 V |
| ss, 125 C, 3.0 V | typea  | 0.778 V | 1.461 ns | 6.93 mA  | 1000 Mb/s | 9.32 mA  | 0.077 mV | 0.028 mV   | -0.778 V |
| ss, 125 C, 3.0 V | typeb  | 0.778 V | 1.462 ns | 6.93 mA  | 1000 Mb/s | 9.32 mA  | 0.079 mV | 0.028 mV   | -0.778 V |
| ff, -40 C, 3.6 V | plain  | 1.486 V | 0.633 ns | 16.43 mA | 1500 Mb/s | 26.30 mA | 0.090 mV | 0.038 mV   | -1.486 V |
| ff, -40 C, 3.6 V | island | 1.477 V | 0.638 ns | 16.33 mA | 1500 Mb/s | 26.29 mA | 0.101 mV | 0.044 mV   | -1.477 V |
| ff, -40 C, 3.6 V | typea  | 1.458 V | 0.643 ns | 16.13 mA | 1500 Mb/s | 26.23 mA | 0.188 mV | 0.088 mV   | -1.458 V |
| ff, -40 C, 3.6 V | typeb  | 1.458 V | 0.643 ns | 16.13 mA | 1500 Mb/s | 26.23 mA | 0.190 mV | 0.088 mV   | -1.458 V |

The limits are a swing of at least 0.6 V, a delay of at most 2.5 ns (1.2 ns at tt), a current of at most 18 mA, a rate of at least 400 Mb/s (600 Mb/s at tt, and 500 Mb/s at every corner for typeb, the block's bit rate), a short-circuit current of at most 40 mA, steps of at most 50 mV, and a VDD-off level of -0.5 V or below. At tt over the datasheet temperatures typeb gives 1.260, 1.117 and 0.940 V of swing, 0.798, 0.909 and 1.082 ns of delay, 1500, 1500 and 1200 Mb/s and common-mode steps of 0.162, 0.150 and 0.128 mV at -40, 27 and 125 C. The termination measures 111 ohm at ss and 91 ohm at ff, so the swing at ss is above and at ff below what ideal 50 ohm arms would give. doc/datasheet.rst sets every figure beside the kit's nearest output cell, a pair of sg13g2_IOPadOut16mA chosen by measured swing (1.207 V, 1.019 ns, 11.98 mA, 800 Mb/s and 15.93 mA at tt, 27 C in the same run).

The swing is compared once with a hand calculation (tests/swing_hand.py, tests/run group swing_hand): a DC sweep of the extracted typeb slice gives the chord on-resistances up and down at each level, and the divider of IOVDD over them and the 100 ohm load must meet the bench's swing within 10 percent. The common-mode and swing steps are compared with a hand calculation from four pad voltages in the tests/run group bench (cases balance_inside and balance_past of every style).

### 7.2 Liberty

char/characterise.tcl characterises each slice and the x2 row on the netlists that `signoff extract` writes, as the kit's pad Liberty describes a pad: D to PADP (positive unate) and PADN (negative unate) into 0.5 pF and 10 pF with no termination, delay at 50 percent and slew at 10 and 90 percent of each pin's own supply. The slices take D slews of 0.05, 0.4 and 1.2 ns with VBIAS fed by bdrv_bias, and the row, which holds its own bias cell, takes 0.05 and 1.2 ns with no fixture of its own. A VBIAS step on each slice gives its VBIAS pin capacitance (3.96 pF for typeb at tt, against 3.84 pF from 872 um2 of thick-oxide gate at 227 um2 per pF). Each point is one ngspice run of one thread in its own folder, 96 runs in all, in parallel up to the core count. It writes lib/bdrv_tt_1p2V_3p3V_27C.lib, lib/bdrv_ss_1p08V_3p0V_125C.lib and lib/bdrv_ff_1p32V_3p6V_m40C.lib, with the row marked dont_use, and char/verilog.tcl writes the Verilog models with `specify` delays from the typical Liberty. In the CI run at commit c0dfe89 signoff's liberty check passed 116 of 116 items, arcs 210 of 210 and logic 63 of 63. One delay point is compared with an independent deck in the tests (tests/run case char/independent_delay).

Magic's RC extraction names its tap nodes and orders its elements differently from run to run, and ngspice's answers move with that order within its tolerances (delays by up to 0.18 percent, the VDD leakage by 16 percent), so a clean clone rewrote the committed Liberty with figures up to 0.21 percent apart. The characteriser therefore simulates a canonical copy of each netlist, its nodes named from the circuit alone and its elements sorted, and six extractions of each cell gave byte-identical copies. The determinism group of tests/run holds it with a relabelled netlist that must give the same Liberty text.

### 7.3 Bias cell and termination

The bias cell and termination benches give, in the same run:

| Row              | tt        | ss        | ff        | tt, -40 to 125 C     | Limit             |
|------------------|-----------|-----------|-----------|----------------------|-------------------|
| bias_drop        | 0 mV      | 0 mV      | 0 mV      | 0 mV                 | at most 50 mV     |
| bias_current     | 0 uA      | 0 uA      | 0 uA      | 0 uA                 | at most 100 uA    |
| bias_startup     | 3.19 us   | 3.37 us   | 3.03 us   | 3.18 to 3.23 us      | at most 5 us      |
| bias_ripple      | 26.5 mV   | 19.0 mV   | 24.4 mV   | 24.4 to 27.7 mV      | at most 50 mV     |
| term_r           | 100.3 ohm | 111.2 ohm | 90.6 ohm  | 99.6 to 101.9 ohm    | 85 to 115 ohm     |
| term_bw          | 1.55 GHz  | 1.40 GHz  | 1.72 GHz  | 1.53 to 1.56 GHz     | at least 1 GHz    |

The bias bench loads bdrv_bias as a block does: 8 extracted typeb slices of one row, whose pad straps abut, drive one bdrv_term with the standard load, and D switches 1010 at 400 Mb/s from 10 us after IOVDD starts its 1 us ramp. VBIAS draws only gate leakage, so its drop and current, taken at the operating point, round to zero. The ripple is the charge that the cascode gates take at each edge and that the balance of the halves (section 3.1) leaves uncancelled, on about 34 pF of decoupling, and the start-up of VBIAS through the rppd of bdrv_bias is set by the same capacitance.

### 7.4 Drive rows

The bench tx_typeb_x2 measures bdrv_tx_typeb_x2 as the slice benches measure a slice, with bdrv_term and the standard load (no short-circuit figure, because no row holds one), and adds the drive resistance of each pad, up and down, from two operating points with the pad forced to two levels. In the same run:

| Corner           | Swing   | Delay    | Current  | Rate      | CM step  | Swing step | VDD off  |
|------------------|---------|----------|----------|-----------|----------|------------|----------|
| tt, 27 C, 3.3 V  | 1.748 V | 0.926 ns | 17.61 mA | 1500 Mb/s | 3.34 mV  | 3.62 mV    | -1.748 V |
| ss, 125 C, 3.0 V | 1.310 V | 1.489 ns | 11.81 mA | 1000 Mb/s | 2.24 mV  | 1.83 mV    | -1.310 V |
| ff, -40 C, 3.6 V | 2.140 V | 0.653 ns | 24.00 mA | 1500 Mb/s | 4.62 mV  | 5.83 mV    | -2.140 V |

The limits are those of a slice, with a swing of at least 1.0 V and a current of at most 36 mA. At tt each pad pulls up through 67.2 ohm and down through 54.1 to 54.5 ohm, a slope about the settled level, so about 61 ohm per pad on average against the 50 ohm of a matched source. The x2 row's common-mode step (2 to 5 mV) is larger than a slice's (0.1 to 0.2 mV). Its cause was not looked into; it lies well within its 50 mV row.

The DC benches of signoff/bdrv_row.toml read the x1 rows of plain, island and typea with bdrv_term and the standard load (row_swing, row_current) and bdrv_row_pairs between its two terminations (pairs_swing). In the same run the least swing of the x1 rows was 1.121, 0.779 and 1.465 V and the largest static current 11.33, 7.07 and 16.50 mA at tt, ss and ff, and bdrv_row_pairs, whose 17 slices drive its two terminations in parallel, gave 2.675 V at tt (verdict SIGNOFF PASS for signoff/bdrv_row.toml).

## 8. Budget

CI must end within 60 minutes on a machine of 2 cores as well as on 8, and since 2 cores deliver about 1.8 core-minutes a minute, the whole CI run must stay under 105 core-minutes. The figures below were measured with /usr/bin/time; the first rows on 2026-12-19 for the first slices, the others on 2026-12-20, the next seven on 2026-12-21 and the last two on 2026-12-24, the whole-CI rows at the commits named. Core-minutes are user plus system time. The machine was shared with other runs during most stage rows, so those are upper bounds.

| Stage                                   | Command                                              | Wall time  | Core-minutes |
|-----------------------------------------|------------------------------------------------------|------------|--------------|
| build, one slice                        | `make slice STYLE=island`                            | 2.1 s      | 0.03         |
| build, every cell and row               | `make views`                                         | 6.6 s      | 0.3          |
| tx bench of typeb, tt, ss, ff and the tt temperatures, before the power-up transient | `signoff sim signoff/bdrv.toml tx_typeb -j 2` | 3:47 | 7.25 |
| the same with the power-up transient    | the same                                             | 3:44       | 7.32         |
| tx bench of plain, three corners, before and after the power-up transient | `signoff sim signoff/bdrv.toml tx_plain -j 2` | 1:52 and 2:09 | 2.69 and 3.13 |
| kit bench, default solver and KLU       | `signoff sim signoff/bdrv.toml kit_tx -j 2`          | 0:20       | 0.50 and 0.49 |
| first 5 ns of tx_typeb at tt, default solver and KLU | `ngspice -b` on the run deck            | 1.2 s and 768 s | -       |
| tx bench of the x2 row, tt, outside signoff | scratch run of benches/tx_typeb_x2.sp            | -          | 4.6          |
| characterisation, 4 slices, 84 runs with the VBIAS steps | `tclsh char/characterise.tcl` inside `make` | 1:24 | 10.0 |
| characterisation, 4 slices and 2 rows, 120 runs | the same                                     | 4:29       | 29.6 (with the build and extraction) |
| characterisation, 4 slices and the x2 row on two slews, 96 runs | `make lib`                    | 2:37       | 18.0 (with the build and extraction) |
| range sign-off, whole                   | `signoff run signoff/bdrv_range.toml`                | 117.5 s    | 5.19         |
| whole CI, commit b847483                | `bash .ci/run`                                       | 1011 s     | 75.2         |
| whole CI, commit 8ab60a3, pinned to 2 cores | `taskset -c 0,1 bash .ci/run`                    | 2206 s     | 66.1         |
| whole CI, commit a7165e7 (slice repairs, machine shared) | `bash .ci/run`                      | 1225 s     | 75.6         |
| whole CI, commit d48a2b8 (drive rows, x1 with Liberty) | `bash .ci/run`                        | 1605 s     | 114.0        |
| whole CI, commit 8b315a1, pinned to 2 cores | `taskset -c 0,1 bash .ci/run`                    | 3365 s     | 101.7        |
| whole CI, commit 8b315a1, pinned to 6 cores, beside the 2-core run | `taskset -c 2-7 bash .ci/run` | 1832 s | 106.4 |
| characterisation of commit 8560508 and of commit 56e86f4, on the machine of 2026-12-21 | `make lib` | 4:00 and 4:06 | 27.3 and 28.3 (with the build and extraction) |
| tx bench of the x2 row at tt, commit 8560508 beside commit 5e3312c | `signoff sim signoff/bdrv.toml tx_typeb_x2 --corner tt` | 517 s and 584 s | 8.6 and 9.7 |
| whole CI, commit 56e86f4 (the x2 deck stalled at tt) | `bash .ci/run` | 2186 s | 145.6 |
| whole CI, commit 5e3312c, pinned to 6 cores, beside a 2-core run | `taskset -c 2-7 bash .ci/run` | 2597 s | 156.5 |
| whole CI, commit 5e3312c, pinned to 2 cores, beside 6-core runs of 5e3312c and d852f54 | `taskset -c 0,1 bash .ci/run` | 5023 s | 147.7 |
| whole CI, commit d852f54, pinned to 6 cores, beside the 2-core run for its first 30 minutes | `taskset -c 2-7 bash .ci/run` | 2400 s | 148.0 |
| characterisation of the tree of commit c0dfe89, on the machine of 2026-12-24 | `make lib` | 1:51 | 12.4 (with the build and extraction) |
| whole CI, commit c0dfe89, 8 cores, alone | `bash .ci/run` | 1390 s | 83.4 |

The power-up transient of the core-supply-off rows adds about 6 s to each tx run. The tx benches stay on the default solver: on the extracted slice with bdrv_bias and bdrv_term, KLU hit a singular matrix at the noise node of a thick-oxide MOS capacitor of the bias cell, went into dynamic gmin stepping and took 14,659 timepoints for the first 5 ns against 120, so the saving that the plan counted on does not exist there. The kit bench moved to KLU with no change of cost or figure, and the rows and pairs DC benches run on KLU, which took the pairs bench from about 12 minutes to 17 s. The drive rows took the whole CI run from 75.6 to 114.0 core-minutes, over the 105 of a 2-core machine. Two of the plan's savings were then taken: bdrv_tx_typeb_x1 lost its Liberty and stays a drc, lvs, pex and lef cell (the routed block must then use bdrv_tx_typeb_x2 on both lanes, or give x1 its Liberty back), and the x2 row is characterised on the sharpest and slowest input slews only (0.05 and 1.2 ns). With both taken, a clean clone pinned to 2 cores ended in 56 minutes (101.7 core-minutes), its first 30 minutes beside the 6-core run of the same commit, and every configuration signed off. That leaves about 3 core-minutes of the 105, so the routed block of the next stage needs savings of its own: the x2 row's bench alone costs about 5.7 core-minutes a corner.

The machine of 2026-12-21 gives every stage about 1.5 times the core-minutes of the earlier rows: `make lib` of commit 8560508, which took 18.0 core-minutes in the table, took 27.3 there, and the x2 deck at tt, about 5.7 core-minutes before, took 8.6. On that machine the level-up buffers of section 3.1 cost the x2 deck 13 percent more (584 s against 517 s, side by side) and the characterisation 28.3 against 27.3 core-minutes, one run of each. The whole CI run came to 156.5 core-minutes on 6 cores and 147.7 on 2 cores, where it took 84 minutes against the 60 allowed, so on a machine of that speed CI is over its budget, and savings are owed before the routed block adds its own.

The machine of 2026-12-24 took less than half of those core-minutes: `make lib` took 12.4 against 28.3, and the whole CI run of commit c0dfe89 83.4 core-minutes in 23 minutes on 8 cores. No 2-core run was made there. The budget therefore depends on the machine, and the savings stay owed for a machine of the speed of 2026-12-21.

## 9. Repository

The repository is laid out as follows.

| Path            | Contents                                             |
|-----------------|------------------------------------------------------|
| gen/            | Tcl generator                                        |
| cells/          | schematics and Verilog models                        |
| char/           | Liberty characteriser                                |
| benches/        | ngspice decks of the specification and datasheet     |
| checks/         | own checks                                           |
| lef/            | committed LEF                                        |
| lib/            | committed Liberty                                    |
| signoff/        | sign-off configurations, locked limits, pending list |
| tests/cases/    | inputs of the own tests                              |
| tests/fixtures/ | files taken from elsewhere                           |
| tests/faults/   | planted fault patches                                |
| doc/            | datasheet, design review, ballast report             |
| doc/img/        | datasheet pictures, written by gen/pictures.py       |
