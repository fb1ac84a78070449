# virsel

virsel is a soft-error-hardened SRAM cell for the IHP SG13G2 open PDK. It is to be joined by the peers it is measured against, its column periphery and an 8x8 tile. Every layout is drawn by our own Python from the kit's PCells, every netlist and testbench is rendered from a Jinja2 template, and every bench runs in batch ngspice at each corner under the sign-off tool, signoff.

The hard11t cell is built. It has a netlist, a layout and five benches, all in the sign-off configuration signoff/hard11t.toml: writes and reads on 16-cell columns (the write, halfselect and read benches), the strikes of rows 1 and 2 (the strike bench) and the strikes of the reviews' four case sets (the strikex bench). signoff runs them on the extracted cell at all 11 corners, and the write, read and strike benches also on 40 mismatch samples. The halfselect and strikex benches run at every corner but not for the samples, because their rows have none. Its unhardened 6T peer, sram6t, is built with the strike bench that row 1 asks of it (strike6t), and the strike study (doc/strike_study.rst) gives the critical charges, the onset windows and the refresh interval t_ref of 100 ns. The refresh generator, refresh_gen, is drawn inside its tap ring with its refresh bench, whose timing rows it does not meet yet (doc/refresh_study.rst), and the refresh study records the three attempts at the refresh levels. The leakage, boost and stress benches are not built yet.

## The hard11t cell

hard11t is the blocked-feedback 11-transistor cell of Lin, Kim and Lombardi ("A 11-Transistor Nanoscale CMOS Memory Cell for Hardening to Soft Errors", Section III), moved from 32 nm at 0.9 V to SG13G2 at 1.2 V. The data is held on node d, which is driven by a split-gate inverter (pull-up M3 gated by a1, pull-down M4 gated by a2), and an ordinary inverter makes db from d. In hold the path from db back to a1 and a2 is open, so a transient on d or db can't travel round the loop. Node a1 touches only p+ diffusion and a2 only n+ diffusion, so a strike on either can only turn off the device it gates, which leaves d floating but unchanged.

The loop is closed for an access by M6 and M7. Before every wordline rise, and periodically every t_ref, the thick-oxide refresh devices M5 and M8 copy a1 and a2 from db. Their gates are driven beyond the rails (RF to VPP, RFB to VNN), so a1 and a2 reach their rails and not a threshold short of them. The boost window is VPP from 2.4 to 2.6 V and VNN from -1.7 to -1.5 V. A write turns M11 off on the selected column, so the bitline can raise d against no pull-down.

The written column is the exception. While its WCT is low every cell of that column has lost its pull-down, so a refresh then would copy a struck d into a1 and a2. That column is therefore not refreshed during the write, and it gets one refresh from 500 to 1000 ps after WCT is back high, which also brings a1 and a2 of the cell just written to their rails. The wordline of the written row falls only after that refresh has reached 90% of its swing.

| port | runs along | use |
| --- | --- | --- |
| BL | column | bitline |
| WL | row | wordline, high for an access |
| WLB | row | complement of WL |
| RF | column | refresh of a2, 0 to VPP |
| RFB | column | refresh of a1, VDD to VNN |
| WCT | column | write control, low on the selected column during a write |
| VDD, VSS | | supplies, 1.2 V |

The ports are in this order in every netlist. Device sizes are kept in sizes/default.json, which is the one source of both the netlist and the layout. The sizing record (doc/sizing.rst) explains them.

| devices | model | width (um) | length (um) |
| --- | --- | --- | --- |
| M1 | sg13_lv_nmos | 0.9 | 0.13 |
| M2, M3 | sg13_lv_pmos | 0.5 | 0.13 |
| M4, M7, M10, M11 | sg13_lv_nmos | 1.2 | 0.13 |
| M6 | sg13_lv_pmos | 0.5 | 0.13 |
| M9 | sg13_lv_pmos | 1.0, in two fingers | 0.13 |
| M8 | sg13_hv_nmos | 1.0 | 0.45 |
| M5 | sg13_hv_pmos | 0.6 | 0.40 |

Every column must take a refresh at least every t_ref = 100 ns, from an access or from the periodic strobe. With no refresh at all, the shortest time from a 20 fC hold strike to a flip was 1,350.5 ns (a2 struck below ground in a cell storing 0, at sf 125 C), and no other corner flipped within 50 us (doc/strike_study.rst).

## Layout

The cell is drawn by virsel/cells/hard11t.py from the kit's SG13_dev PCells. The thin nmos devices lie in one row above the substrate tap strip and the thin pmos devices in one row below the n-well tap strip. M8 and M5 stand one above the other in a thick-oxide column at the right edge, with M5 turned by 90 degrees so that its n-well and thick-oxide margins run along the column. BL, WCT, RF and RFB cross the cell on Metal3 along the column, WL and WLB on Metal2 along the row, and VDD and VSS run on Metal1 over the tap strips.

The boundary is 5.39 um by 4.57 um (24.63 um2) at every size that the floorplan holds. The tap strips lie half over the top and bottom edges, and the thick-oxide column, the n-well and M5's pSD run past the right edge, so mirrored neighbours share them. signoff measures the cell's area as the bounding box of all its shapes, 32.24 um2, which counts those shared margins, so the area row stays open as a tool item in signoff/pending. tests/test_layout.py holds the boundary by drawing a 3x3 array, mirrored about the shared edges, which the kit's DRC finds clean.

The floorplan holds these sizes, and the recipe refuses any other with a message naming the devices. Widths and lengths are on the kit's 5 nm grid, and every thin device is 0.13 um long.

| devices | width per finger (um) | length (um) |
| --- | --- | --- |
| M1 | 0.30 to 1.20 | 0.13 |
| M4, M11, M10 and M7, equal | 0.75 to 1.20 | 0.13 |
| M2 and M3, equal | 0.30 to 0.50 | 0.13 |
| M6 and M9, equal, M9 in two fingers | 0.40 to 0.50 | 0.13 |
| M8 (sg13_hv_nmos) | 0.30 to 1.00 | 0.45 to 0.50 |
| M5 (sg13_hv_pmos), turned | 0.30 to 0.60 | 0.40 |

Devices that meet at a node share diffusion (M4, M11, M10 and M7 in one strip, M2 with M3, and M9 with M6), which is why their fingers must be equal. M8's length is held to 0.50 um, because a longer M8 would push the boundary out, and the m8_narrow faults need that much. tests/test_layout.py draws its array at the default sizes, at both ends of every range, at the first design's sizes, at mixed ends and at odd 5 nm steps. A one-off run of signoff's drc and lvs on one cell of each of these sizings, from a configuration written in a scratch copy of commit 50ddc91 and not committed, passed both and gave a bounding-box area of 32.24 um2 for each.

## The sram6t peer

sram6t is the unhardened 6T cell that row 1 compares with hard11t: two cross-coupled inverters with nmos access devices, drawn by virsel/cells/sram6t.py from the same PCells with tap strips of its own, and sized in sizes/sram6t.json. Its ports are BL, BLB, WL, VDD and VSS in that order, and d and db are labelled for probes. It is the narrowest contacted 6T that the floorplan draws, because the kit's PCells under 0.3 um widen their contact ends. The pull-ups are longer than the access devices, so that the access devices win a write and a 20 fC strike on the node held by a pull-up flips the cell at every corner. With pull-ups at 0.3/0.13 um the fast corners held that strike.

| devices | model | width (um) | length (um) |
| --- | --- | --- | --- |
| M1, M2 (access, BL to d and BLB to db) | sg13_lv_nmos | 0.3 | 0.13 |
| M4, M6 (pull-downs of d and db) | sg13_lv_nmos | 0.45 | 0.13 |
| M3, M5 (pull-ups of d and db) | sg13_lv_pmos | 0.3 | 0.2 |

The boundary is 3.86 um by 3.30 um (12.74 um2), and signoff gives its bounding box as 16.80 um2. The pull-downs share one two-finger PCell with VSS in the middle, the pull-ups another above them with VDD in the middle, and the access devices stand at either side in the nmos row. BL and BLB run on Metal3, WL on Metal2.

## Using it

The project needs these tools on the machine:

| tool | used for |
| --- | --- |
| signoff (/usr/local/bin/signoff) | the sign-off command, which judges what the project has built |
| KLayout | drawing the layouts (its Python module) and the kit's DRC deck |
| Magic and netgen | extraction and LVS |
| ngspice | the benches and the probes under doc/probes |
| IHP SG13G2 kit | models, PCells and rules, under PDK_ROOT (ihp-sg13g2, default /opt/pdk) |
| Python 3.11 or later, with venv, and make | the build |

Two commands cover normal use:

    make signoff
    make test

Each one first makes a virtual environment in .venv and installs the package into it. `make signoff` builds every netlist and layout into build/ and then runs `signoff run signoff/hard11t.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which holds every item that is not met or not built yet. `make test` runs the short tests under tests/. CI (.ci/run) runs the tests, the build, the kit's LVS and signoff, in that order.

`make` alone builds without signing off. It stops with a message while a committed deck under benches/ differs from the one rendered from the templates, or while the committed schematic signoff/hard11t.spice differs from the netlist rendered from the sizes. After a change to the sizes or the templates, `make benches` and `make schematic` rewrite them, and the new files are committed with the change. `make klvs` runs the kit's own KLayout LVS on every drawn layout, beside signoff's Magic and netgen. `make datasheet` renders the datasheet's first page (doc/datasheet.rst) from the last sign-off run in build/signoff/hard11t, and refuses when the run's inputs differ from the tree or the tree has uncommitted changes.

### The virsel command

The virsel command is installed in .venv/bin:

    virsel prim tgate --n sg13_lv_nmos --p sg13_lv_pmos --w 0.6
    virsel prim device --model sg13_hv_nmos --w 0.3 --l 0.45
    virsel prim split_inverter --wn 0.6 --wp 0.9
    virsel prim stack --ws 0.9,0.9
    virsel prim tapring --around build/hard11t.gds
    virsel signoff hard11t
    virsel strike hard11t --node a2 --charge 20f --corner slow

| subcommand | what it does |
| --- | --- |
| prim | writes one primitive's GDS and netlist under build/prims/ (or --out); tapring writes the given layout wrapped in a closed n-well ring and a closed substrate ring beside it, as NAME_tapring.gds |
| signoff | builds, then runs signoff on the named configuration, and passes its output and exit status through unchanged |
| strike | strikes one node of a cell in both stored states at the named corners and prints a table of the cases |
| size, array | planned and not built yet, so they print that and exit with status 2, whatever follows them |

`virsel prim` takes sizes in um. A size that the kit's PCell would draw broken is refused before anything is written. For example, a width under 0.3 um must be a multiple of 10 nm. An --out folder that can't be written is refused with a message, and nothing is left half-written.

`virsel strike` strikes one node with each of its legal polarities (or the one given by --polarity + or -) in both stored states, over the 48 main cases and the four review sets (--sets), at both ends of the boost window (--ends), at the named corners. --corner takes corner names and the groups typical (tt), slow (ss_cold, ss_hot), fast (ff_cold, ff_hot) and all, comma separated. The charge replaces the specification's 20 fC in the decks and takes the prefixes a, f, p and n. The cases run in the strike and strikex benches' own decks, one onset each and whole, so every case line is the one that the bench prints at that corner and charge. Each deck runs at each corner as one ngspice on one thread, at most --workers at a time (default: the cores this process may use), in folders under build/strike (or --out). A line such as `virsel: strike: ss_hot main done (3 of 10)` is printed on stderr as each corner and set finishes, and the table at the end gives one line for each case, end and corner with its flip, restore error and margin, and a count.

The campaign runs on the schematic of the sizes (--sizes) unless `--extracted` is given. `--extracted` alone takes the extracted netlist of the last sign-off run, build/signoff/hard11t/netlists/hard11t.spice, and `--extracted NETLIST` takes the one named. The table's heading names the netlist that ran. These inputs are refused with a message before anything is written:

- a missing or garbled netlist, or the netlist of another cell
- a node or polarity that the cell can't see (a1 negative, a2 positive, an unknown node)
- a garbled charge, or one that is not above 0 or is above 1 pC (a negative charge such as `--charge -3f` gets a message of its own, because the polarity gives the sign)
- an unknown corner, set or end, and a cell other than hard11t

The same campaign runs from Python as virsel.strikerun.campaign(cell, node, charge, corners, ...), which returns the rows, and virsel.strikerun.table(rows) prints them. At commit b826745 the example above ran its 184 cases on the schematic (a2 negative in both states, 8 main cases and 38 of the review sets, at both ends and two corners) in the 20 bench decks that hold them, in 64 s on cores 2 to 7, and none flipped. The least margin was 167.6 mV. At 27a69c4, when the command rendered decks of the node's cases alone, the same example took 19 s and gave 167.9 mV. Decks of fewer columns take other solver steps, and on the extracted cell at tt a deck of the node's cases alone gave a2n_s0_wr_wl0p2 a margin of 301.5 mV against the bench deck's 304.1 mV, so the command now runs the bench's own decks.

### Benches on a schematic

    .venv/bin/python -m virsel.sim write --sizes sizes/default.json --corners all --workers 2

`python -m virsel.sim BENCH` runs one bench (write, halfselect, read, strike, strikex or strike6t) on the schematic of a sizing at the given corners, one ngspice per run folder under build/sim/, and prints its figures per corner. The strike and strikex benches run their decks one after the other and merge their figures as under signoff. It is the quick way to try a sizing, and it gives no mismatch samples and no verdict. The benches, their columns and their figures are described in doc/benches.rst.

### The strike study

    .venv/bin/python -m virsel.study window --corner ss_hot --workers 2 --out doc/study/window_ss_hot.txt

`python -m virsel.study` runs one part of the strike study (qcrit, window, margins, holdflip or timing) at one corner and writes its table. qcrit also takes `--cell sram6t`. The hard11t parts run on the extracted netlist of the last sign-off run and the sram6t search on the 6T's schematic, unless `--netlist` names another. An unknown corner or cell, or a missing netlist, is refused with exit status 2 before anything runs, and a failed run exits with 1. doc/strike_study.rst gives what each part measures and the results.

## Status

The figures below are from the sign-off run within the CI run at fab1b13, from which the datasheet (doc/datasheet.rst) was rendered. signoff 1.6c measured them on the extracted cell at all 11 corners and, for the rows ending in _mc, on 40 mismatch samples at tt. Its verdict was OPEN. That CI run took 2,842 s on a clean clone with `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`: the tests 318 s, signoff's spec check 2,065 s and its faults check 449 s. doc/run_times.rst gives the times of every CI run, and why this one took longer than the one at 1820728. The sign-off run at d5d5d18, which added sram6t and its bench, ran outside CI on four cores of the same host (spec check 1,234 s, faults check 448 s). It gave every hard11t value of the fab1b13 run again, to every digit in signoff's values.csv, and the sram6t rows below.

| block | state |
| --- | --- |
| hard11t netlist and layout | built, 5.39 x 4.57 um boundary, checked in every CI run by signoff's drc and lvs and by the kit's KLayout LVS |
| write, halfselect and read benches | built and in the configuration |
| strike bench (rows 1 and 2, 48 cases at both window ends, four decks) | built and in the configuration |
| strikex bench (the reviews' four case sets, 228 cases at both window ends, 16 decks) | built and in the configuration since 40cf3d3, at every corner, not per mismatch sample |
| faults d_db_short, m8_narrow_flips, m8_narrow_restore and wct_stuck_on | in the configuration's faults check |
| leakage, retention, refresh, boost and stress benches | not built |
| sram6t netlist, layout and strike6t bench | built, 3.86 x 3.30 um boundary, in the configuration since d5d5d18 |
| refresh_gen netlist, layout and refresh bench | drawn inside its tap ring, clean in DRC and LVS, 2,796 um2 by signoff's bounding box; misses most of its timing rows (doc/refresh_study.rst) |
| dice12t, boost and tile8x8 | not drawn (Planned cells below) |

| row | limit | worst | where | status |
| --- | --- | --- | --- | --- |
| strike_flips, strike_flips_mc | at most 0 | 0 | every corner, every sample | met |
| restore_error | at most 10% | 9.648% | ss_hot | met |
| restore_error_mc | at most 10% | 9.2997% | tt, sample 23 | met |
| write0_delay, write1_delay | at most 500 ps | 155.30 ps, 148.81 ps | ss_cold | met |
| write0_delay_mc, write1_delay_mc | at most 500 ps | 115.68 ps, 120.33 ps | tt, samples 18 and 19 | met |
| read_swing | at least 100 mV | 1198.4 mV | ff_hot | met |
| read_swing_mc | at least 100 mV | 1201 mV | tt, sample 26 | met |
| read_errors, read_errors_mc | at most 0 | 0 | every corner, every sample | met |
| halfselect_errors, halfselect_float_errors | at most 0 | 0 | every corner | met |
| write_unaccessed_errors, halfselect_unaccessed_errors, read_unaccessed_errors | at most 0 | 0 | every corner | met |
| strike_flips_near_refresh, strike_flips_after_write, strike_flips_write_column, strike_flips_write_row | at most 0 | 0 | every corner | met |
| restore_error_after_write | at most 10% | 9.6002% | ss_hot | met |
| area | at most 25 um2 | 32.244 um2 | bounding box | missed, a tool item (boundary 24.63 um2) |
| strike_6t_flips | at least 1 | 8 | every corner | met |
| strike6t_unstruck_errors | at most 0 | 0 | every corner | met |
| leakage, retention_flips | | | | leak bench not built |
| refresh_lead, refresh_hold, refresh_step1 and the refresh rows after a write and of the periodic refresh | | | | refresh generator and bench not built |
| vpp_level, vnn_level, vpp_level_max, vnn_level_max, boost_startup | | | | boost block not built |
| device_stress | at least 0 mV | | | stress bench not built, and the built cell already exceeds 1.5 V across M3's gate in a write of 0 (1.59 V in the design review's probe) and across M4's gate when the wordline rises in a write of 1 |

strike.margin_mv, which gates nothing, was at least 76.6 mV in the strike bench (ss_hot). The least strikex margin was 26.1 mV after a write (ss_cold). On the written column d crossed VDD/2 and came back (-1267.0 mV, ss_cold), which is expected while WCT has turned M11 off. restore_error and restore_error_mc are taken over hold strikes and strikes 1.0 ns before the read's wordline 50% rise, whose charge is 99% delivered by then. A strike closer to the rise leaves a1 or a2 further off its rail (10.39% at 0.85 ns and 83.39% at 0.2 ns at ss 125 C, strike study). The figure counts a level beyond the rail, so it includes the wordline's own kick at the rise (9.31% at ss 125 C when the strike comes after the rise), and it holds with WLB driven from WL through an inverter, as in the benches. The strike study found one weakness that no row covers: -20 fC on a2 of a stored 0, struck later than the locked 0.2 ns onset and up to 0.1 ns after the read's wordline rise, flips hard11t at ss -40 C and at ss and sf 125 C, while the locked onsets hold. The study scanned six of the 11 corners (tt, ss -40 C, and tt, ss, sf and fs 125 C). A probe outside this project also reported flips at tt and fs 125 C, which the study's scans did not reproduce. It is listed in signoff/pending as virsel:miss:strike_window_a2n_s0. The stretch rows leakage_85c and pdp_vs_dice were not measured, and the refresh rows, refresh_step1 among them, stay in signoff/pending until the refresh bench exists.

## Planned cells

hard11t and sram6t are drawn. The cells below are planned, and signoff/pending lists each of them as not built yet.

| cell | what it will be |
| --- | --- |
| dice12t | a DICE peer with the same total device width as the 11T cell |
| refresh_gen | the refresh generator at the foot of each column, which drives RF from 0 to VPP and RFB from VDD to VNN, in two steps, for an access (ACCESS), a periodic refresh (PERIODIC) and the refresh after a write (its column's WCT) |
| boost | the block that makes VPP and VNN and holds them in their window (VPP from 2.4 to 2.6 V, VNN from -1.7 to -1.5 V) |
| tile8x8 | 8 rows by 8 columns of hard11t, mirrored about the shared tap strips, with a refresh_gen per column and a tap ring round the periphery |

The tile's pattern bench is to run 16 cycles, each a write of a full row followed by a read, over every row with data that checks every cell in both states, with one strike between every two cycles and strikes inside some writes on the cell just written. Four more cycles, each writing a single column under a write mask so that the other seven columns are half-selected, and each followed by a read, form a short masked-write bench of their own.

## Documents

| document | contents |
| --- | --- |
| doc/datasheet.rst | the cell's ports, sizes and measured rows, rendered from a sign-off run |
| doc/benches.rst | the benches, their columns, timing and figures, and their schematic and sign-off results |
| doc/strike_study.rst | critical charges, onset windows, restore error and margin against onset and charge, the hold strike to flip time and t_ref, and the campaign's time, with their tables under doc/study |
| doc/run_times.rst | the time of every CI run, and what each saving gave |
| doc/design_review.rst | the design as it stands, and every review's findings with their fixes and status |
| doc/sizing.rst | the sizing record, its trials and the floorplan attempts |
| doc/probes/README.rst | the probes of the second review and of V1 |
