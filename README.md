# bdrv

## 1. Design

bdrv is a differential output driver slice for IHP SG13G2. Each slice holds two cascoded push-pull halves on the 3.3 V thick-oxide devices, driving PADP and PADN from one core-level input D through its own level-up stage. The layout comes from a Magic 8.3 Tcl generator that places the kit's sg13_hv_nmos and sg13_hv_pmos device generators and draws the ballast, drain islands, straps, rails and pins around them. The generator draws the four finger styles (plain, island, typea and typeb) of the ballasting study "New Ballasting Layout Schemes to Improve ESD Robustness of I/O". Slices, the bias cell and the termination share one height and one set of rail tracks, so they abut into a row.

## 2. Cells

The library holds the cells below.

| Cell              | Function                                                       | Status        |
|-------------------|----------------------------------------------------------------|---------------|
| bdrv_slice_plain  | slice, drains contacted and strapped to the pad                | in the build  |
| bdrv_slice_island | slice, NMOS drain reaches the pad through a ballast and island | in the build  |
| bdrv_slice_typea  | slice, PMOS drain also passes the NMOS ballast                 | not built yet |
| bdrv_slice_typeb  | slice, as typea with a P+ island diode in the PMOS well        | not built yet |
| bdrv_bias         | VBIAS rail supply, filtered from IOVDD                         | not built yet |
| bdrv_term         | 100 ohm differential termination with centre tap CT            | not built yet |
| bdrv_row          | abutted row of bdrv_bias, two typeb slices and bdrv_term       | not built yet |

## 3. Use

The library is built with its default parameters by

    make

which writes the GDS, .mag and LEF of every cell under build/ and copies the LEF to lef/. The tests run with

    make test

which runs the project's own tests (tests/run) and then `signoff run` whole on signoff/bdrv.toml and on signoff/bdrv_row.toml. A configuration is signed off only when the last line printed by `signoff run` is `SIGNOFF PASS`. Every figure, cell, row or fault that is not met yet is listed in signoff/pending, which CI prints.

tests/run prints one line per case (`PASS name` or `FAIL name: reason`) and a closing count. A case named in tests/known_misses, with its reason on the same line, is printed as `MISS` and counted neither way.

One slice variant is built by

    make slice STYLE=island WP=100 WN=60 WF=10 L=0.6 S=1.75 BUILD=build

The parameters are given in um and must lie on the 0.005 um grid. A set that breaks any rule below is refused with a message naming the parameter, and nothing is written.

| Parameter | Meaning                           | Default | Rule                                                   |
|-----------|-----------------------------------|---------|--------------------------------------------------------|
| STYLE     | finger style                      | plain   | plain, island, typea or typeb                          |
| WP        | total width of MP                 | 100     | whole multiple of WF                                   |
| WN        | total width of MNC and of MNS     | 60      | whole multiple of WF, even finger count when ballasted |
| WF        | finger width of all three devices | 10      | at least 0.15                                          |
| L         | gate length of all three devices  | 0.6     | at least 0.45 (sg13_hv_nmos minimum)                   |
| S         | ballast length                    | 1.75    | at least 1.0, for every style                          |

## 4. Tools

The build and tests need:

- Magic 8.3
- ngspice
- KLayout
- netgen
- the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk)
- `signoff`, the sign-off command of the machine

## 5. Budget

CI must end within 60 minutes on a machine of 2 cores, and all simulation together must stay under 100 core-minutes. The figures below are filled in from measured runs.

| Stage                | Wall time      | Core-minutes   |
|----------------------|----------------|----------------|
| build                | to be measured | to be measured |
| signoff extract      | to be measured | to be measured |
| drc, per cell        | to be measured | to be measured |
| lvs, per cell        | to be measured | to be measured |
| pex, per cell        | to be measured | to be measured |
| tx bench, per corner | to be measured | to be measured |

## 6. Repository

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
