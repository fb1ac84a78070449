# virsel

virsel is a soft-error-hardened SRAM cell for the IHP SG13G2 open PDK. It is to be joined by the peers it is measured against, its column periphery and an 8x8 tile. Every layout is drawn by our own Python from the kit's PCells, every netlist is rendered from a template, and every bench is to run in batch ngspice at each corner. So far the hard11t cell has a netlist and a layout, which passed signoff's DRC and LVS in the CI run for issue 11, and no bench has been built yet.

## The hard11t cell

hard11t is the blocked-feedback 11-transistor cell of Lin, Kim and Lombardi ("A 11-Transistor Nanoscale CMOS Memory Cell for Hardening to Soft Errors", Section III), moved from 32 nm at 0.9 V to SG13G2 at 1.2 V. The data is held on node d, which is driven by a split-gate inverter (pull-up M3 gated by a1, pull-down M4 gated by a2), and an ordinary inverter makes db from d. In hold the path from db back to a1 and a2 is open, so a transient on d or db can't travel round the loop. Node a1 touches only p+ diffusion and a2 only n+ diffusion, so a strike on either can only turn off the device it gates, which leaves d floating but unchanged.

The loop is closed for an access by M6 and M7. Before every wordline rise, and periodically every t_ref, the thick-oxide refresh devices M5 and M8 copy a1 and a2 from db. Their gates are driven beyond the rails (RF to VPP, RFB to VNN), so a1 and a2 reach their rails and not a threshold short of them. A write turns M11 off on the selected column, so the bitline can raise d against no pull-down.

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

The ports are in this order in every netlist. Device sizes are kept in sizes/default.json, which is the one source of both the netlist and the layout.

## Layout

The cell is drawn by virsel/cells/hard11t.py from the kit's SG13_dev PCells. The thin nmos devices lie in one row above the substrate tap strip, the thin pmos devices in one row below the n-well tap strip, and M5 and M8 share one thick-oxide region at the right edge. Devices that meet at a node share diffusion as multi-finger PCells (M4, M11, M10 and M7 in one strip, M2 with M3, and M9 with M6), so the fingers within each strip must be equal, and the recipe refuses sizes that its floorplan can't hold with a message naming the devices. The gate contacts sit in the channel between the rows, and the d poly runs straight from M10 to M9.

| layer | runs | nets |
| --- | --- | --- |
| Metal1 | along the rows | VSS and VDD rails on the tap strips, local wiring |
| Metal2 | along the rows | WL and WLB across the cell, local wiring of d, a1, a2 and db |
| Metal3 | along the columns | BL, WCT, RF and RFB across the cell |

The tap strips lie half over the top and bottom edges, and the thick-oxide region and n-well run past the right edge, so mirrored neighbours share them. The boundary is 5.64 um by 4.27 um (24.08 um2) at every size that the floorplan holds. signoff measures the cell's area as the bounding box of all its shapes, which counts those shared margins, and gave 30.93 um2 in the CI run for issue 11 (`signoff run signoff/hard11t.toml`). That row therefore stays open, as signoff/pending says.

The floorplan holds these sizes, and the recipe refuses any other with a message naming the devices. Every thin device is 0.13 um long.

| devices | width per finger (um) | length (um) |
| --- | --- | --- |
| M1 | 0.30 to 0.90 | 0.13 |
| M4, M11, M10 and M7, equal | 0.75 to 0.90 | 0.13 |
| M2 and M3, equal | 0.30 to 0.50 | 0.13 |
| M6 and M9, equal, M9 in two fingers | 0.40 to 0.50 | 0.13 |
| M8 (sg13_hv_nmos) | 0.30 to 0.70 | 0.45 to 0.75 |
| M5 (sg13_hv_pmos) | 0.30 | 0.40 |

Widths and lengths are on the kit's 5 nm grid. tests/test_layout.py draws a 3x3 array, mirrored about the shared edges, at the default sizes, at the low end of every range, at the high end of every range, at M1 = 0.9 um with M2 = M3 = 0.5 um and M8 = 0.7/0.45 um, at two sizings that mix the ends, and at odd 5 nm steps, and the kit's DRC finds no violation in any of them. A one-off run of signoff's drc and lvs on one cell of each of these sizings, from a configuration that is not committed, passed both for every one and gave the same area of 30.93 um2.

## Planned cells

Only hard11t is drawn so far. The cells below are planned, and signoff/pending lists each of them as not built yet.

| cell | what it will be |
| --- | --- |
| sram6t | a 6T peer, drawn from the same primitives under ordinary logic rules, with in-cell ties like the bitcell, and struck with the same charge |
| dice12t | a DICE peer with the same total device width as the 11T cell |
| refresh_gen | the refresh generator at the foot of each column, which drives RF from 0 to VPP and RFB from VDD to VNN for an access (ACCESS), a periodic refresh (PERIODIC) and the refresh after a write (its column's WCT) |
| boost | the block that makes VPP and VNN and holds them in their window (VPP from 2.0 to 2.2 V, VNN from -1.25 to -1.05 V) |
| tile8x8 | 8 rows by 8 columns of hard11t, mirrored about the shared tap strips, with a refresh_gen per column and a tap ring round the periphery |

The tile's pattern bench is to run 16 cycles, each a write of a full row followed by a read, over every row with data that checks every cell in both states. Four more cycles write a single column under a write mask, so the other seven columns are half-selected, and each is followed by a read. That is 40 accesses, with one strike between every two cycles.

## Using it

The project needs these tools on the machine:

| tool | used for |
| --- | --- |
| signoff (/usr/local/bin/signoff) | the sign-off command, which judges what the project has built |
| KLayout | drawing the layouts (its Python module) and the kit's DRC deck |
| Magic and netgen | extraction and LVS |
| ngspice | the probes under doc/probes, and the benches when they are built |
| IHP SG13G2 kit | models, PCells and rules, under PDK_ROOT (ihp-sg13g2, default /opt/pdk) |
| Python 3.11 or later, with venv, and make | the build |

Two commands cover normal use:

    make signoff
    make test

Each one first makes a virtual environment in .venv and installs the package into it. `make signoff` builds every netlist and layout into build/ and then runs `signoff run signoff/hard11t.toml`. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which holds every item that is not met or not built yet. `make test` runs the short tests under tests/.

`make` alone builds without signing off. The cell's schematic for sign-off is the committed signoff/hard11t.spice, and `make` stops with a message while it differs from the netlist rendered from the sizes. After a change to the sizes or to the netlist template, `make schematic` rewrites it, and the new file is committed with the change.

The virsel command is installed in .venv/bin:

    virsel prim tgate --n sg13_lv_nmos --p sg13_lv_pmos --w 0.6
    virsel prim device --model sg13_hv_nmos --w 0.3 --l 0.45
    virsel prim split_inverter --wn 0.6 --wp 0.9
    virsel prim stack --ws 0.9,0.9
    virsel signoff hard11t

`virsel prim` writes one primitive's GDS and netlist under build/prims/ (or --out). Sizes are in um. A size that the kit's PCell would draw broken is refused before anything is written. For example, a width under 0.3 um must be a multiple of 10 nm. `virsel signoff hard11t` builds and then runs signoff on that configuration, and passes its output and exit status through unchanged.
