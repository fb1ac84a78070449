# virsel

virsel is a soft-error-hardened SRAM cell for the IHP SG13G2 open PDK. It is to be joined by the peers it is measured against, its column periphery and an 8x8 tile. Every layout is drawn by our own Python from the kit's PCells, every netlist is rendered from a template, and every bench is to run in batch ngspice at each corner. So far the hard11t cell has a netlist, a layout and four benches: writes and reads on 16-cell columns, the strikes of rows 1 and 2 on reduced columns, and the strikes of the reviews' case sets (strikex), which is built and run but not yet in the sign-off configuration, because CI's hour can't hold it yet (Strikex bench below). The leakage and refresh benches are not built yet.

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

The ports are in this order in every netlist. Device sizes are kept in sizes/default.json, which is the one source of both the netlist and the layout. M1 is 0.9 um wide, M2 and M3 0.5 um, M4, M11, M10 and M7 1.2 um, M9 1.0 um in two fingers and M6 0.5 um. The refresh devices are M8 at 1.0/0.45 um and M5 at 0.6/0.40 um. The sizing record (doc/sizing.rst) explains them.

## Layout

The cell is drawn by virsel/cells/hard11t.py from the kit's SG13_dev PCells. The thin nmos devices lie in one row above the substrate tap strip, the thin pmos devices in one row below the n-well tap strip, and M8 and M5 stand one above the other in a thick-oxide column at the right edge. Devices that meet at a node share diffusion as multi-finger PCells (M4, M11, M10 and M7 in one strip, M2 with M3, and M9 with M6), so the fingers within each strip must be equal, and the recipe refuses sizes that its floorplan can't hold with a message naming the devices. The gate contacts sit in the channel between the rows, and the d poly runs straight from M10 to M9.

| layer | runs | nets |
| --- | --- | --- |
| Metal1 | along the rows | VSS and VDD rails on the tap strips, local wiring |
| Metal2 | along the rows | WL and WLB across the cell, local wiring of d, a1, a2 and db |
| Metal3 | along the columns | BL, WCT, RF and RFB across the cell |

The thick-oxide column sets the cell's width. The kit's pmosHV PCell puts 0.62 um of n-well and thick oxide around its active area (NW.c1), and the thick oxide must stay 0.27 um from thin active areas, so an upright M5 would need 0.89 um beside the thin pmos row plus its 1.08 um length. M5 is therefore placed turned by 90 degrees, its gate across and its width along the row, so that margin runs along the column. M8 stays upright. The n-well steps down over the column so that M5 sits 0.62 um inside it and M8 0.62 um outside it. The tap strips stop 0.27 um short of the thick oxide, which runs on through the top and bottom edges into the mirrored rows, and the VDD and VSS rails run on across it. The wells are tied by the rest of each strip.

The tap strips lie half over the top and bottom edges, and the thick-oxide column, the n-well and M5's pSD run past the right edge, so mirrored neighbours share them. The boundary is 5.39 um by 4.57 um (24.63 um2) at every size that the floorplan holds. signoff measures the cell's area as the bounding box of all its shapes, which counts those shared margins, so that row stays open as a tool item in signoff/pending.

The floorplan holds these sizes, and the recipe refuses any other with a message naming the devices. Every thin device is 0.13 um long.

| devices | width per finger (um) | length (um) |
| --- | --- | --- |
| M1 | 0.30 to 1.20 | 0.13 |
| M4, M11, M10 and M7, equal | 0.75 to 1.20 | 0.13 |
| M2 and M3, equal | 0.30 to 0.50 | 0.13 |
| M6 and M9, equal, M9 in two fingers | 0.40 to 0.50 | 0.13 |
| M8 (sg13_hv_nmos) | 0.30 to 1.00 | 0.45 to 0.50 |
| M5 (sg13_hv_pmos), turned | 0.30 to 0.60 | 0.40 |

M8's length is held to 0.50 um, because a longer M8 would push the boundary out. The m8_narrow faults need that much (tests/faults/m8_narrow.patch says why).

Widths and lengths are on the kit's 5 nm grid. tests/test_layout.py draws a 3x3 array, mirrored about the shared edges, at the default sizes, at the low end of every range, at the high end of every range, at the first design's sizes (M8 0.7/0.45 um, M5 0.3/0.40 um, the nmos strip at 0.9 um), at two sizings that mix the ends, and at odd 5 nm steps, and the kit's DRC finds no violation in any of them. A one-off run of signoff's drc and lvs (`signoff run signoff/range.toml --only drc,lvs`) on one cell of each of these sizings, from a configuration written in a scratch copy of commit 50ddc91 and not committed, passed both for every one and gave a bounding-box area of 32.24 um2 for each.

## Benches

The benches are ngspice decks under benches/, rendered by `python -m virsel.benches` from the templates in virsel/templates and committed with the generator. `make` stops with a message while a committed deck differs from the rendered one, and `make benches` rewrites them. Each deck places columns of 16 hard11t cells on their bitlines. Row 0 is accessed, and rows 1 to 15 hold the opposite data of row 0's target value with their wordlines low. Every column has a precharge pmos (1.0/0.13 um) and a write driver of a 2 um nmos and a 4 um pmos, and WL, WLB and WCT come from PWL stimuli through buffers of kit devices. RF and RFB are PWL sources, because the refresh generator is not drawn yet. The write and read benches drive them at the low ends of the boost window, its guaranteed worst levels, so RF goes from 0 to 2.4 V and RFB from 1.2 to -1.5 V. Every bench releases RF and RFB over 0.5 ns, because a faster release kicks a1 of the unaccessed cells past 1.5 V across M3. Every transient runs with a tmax of 20 ps on one thread. The one exception is the strike bench's hold transient, which takes steps of up to 1 ns between its breakpoints (Strike bench below).

Each deck starts its cells from .ic at the opposite of their first write, and the first cycle writes row 0 of every column, so every measured access follows a write that changed the data and a full access. The cycles are 2.8 ns apart. Times below are at the stimulus and are measured from the start of the cycle. The buffers delay the wordline and WCT by about 100 ps. We take the wordline's delay as stim_lead_ps less the 300 ps lead of the refresh stimulus, and WCT's as the 700 ps from WCT's stimulus to the refresh's less stim_after_write_ps. In the tt runs of Run times below the wordline's delay is 106 ps in the write bench and 96 ps in the read bench, and WCT's is 108 ps. Over the 11 corners, in the runs at all corners named there, the delays lie between 80 and 136 ps.

| event | write, written column (w0, w1) | write, half-selected, held bitline (h0, h1) | write, half-selected, floating bitline (f0, f1) | read (r0, r1) |
| --- | --- | --- | --- | --- |
| precharge off | 0.05 ns | stays on | 0.25 ns | 0.25 ns |
| WCT falls, then the driver is on | 0.10 ns, 0.15 ns | stays high | stays high | stays high |
| RF and RFB at 50% | 1.70 ns (WCT's rise + 0.70 ns) | 0.05 ns | 0.05 ns | 0.05 ns |
| wordline rises | 0.35 ns | 0.35 ns | 0.35 ns | 0.35 ns |
| WCT rises, driver off | 1.00 ns | | | |
| wordline falls | 2.05 ns | 2.05 ns | 2.05 ns | 1.55 ns |
| release edge (500 ps) starts | 2.25 ns | 0.55 ns | 0.55 ns | 0.55 ns |
| precharge back on | 2.15 ns | | 2.15 ns | 1.65 ns |

The write bench has six columns on one row. In the third cycle column w0 is written with 0 over a 1 and column w1 with 1 over a 0, while the other four are half-selected. Columns f0 and f1 hold 0 and 1 in row 0, and their bitlines are precharged and then left floating, as in a read, as the array's half-selected columns will be. Columns h0 and h1 hold 0 and 1 as well, but their bitlines stay held at VDD by their precharge, which is the harder case for read stability and is kept as a margin (own row halfselect_errors). The six columns run in two decks. benches/write.sp keeps w0 and w1 full and the four half-selected columns reduced, and benches/halfselect.sp, the halfselect bench, keeps those four full and w0 and w1 reduced, so row 0's wordline carries six cells in both. A reduced column keeps its stimuli, its precharge and driver and its row 0 cell, and rows 1 to 15 keep only their access devices, as one kit pair 15 times as wide with the junctions of 15 single devices and their cell side at the rail of their data, and the gates of their M11 as one kit nmos 15 times as wide. The write bench's rows have mismatch samples and the halfselect bench's do not, so each of the 40 samples runs 36 cells in place of 96, and each corner runs 36 and 66. tests/test_write.py runs both decks against one deck of the six full columns at tt in every CI run and requires the times within 1 ps, the half-selected cells' levels within 1 mV and the same error counts. The read bench has two columns, r0 holding 0 and r1 holding 1, which are read twice after their write. The decks also print the refresh timing that their own stimuli give (the stim_ figures). In the schematic runs of the write and read benches at all 11 corners (Run times below), the hold (wordline at 90% to RF's fall through 90%) lay between 50 and 137 ps, and the refresh after a write (WCT to RF at 50%) between 564 and 610 ps.

| figure | definition |
| --- | --- |
| write.t_write0_ps, write.t_write1_ps | the wordline's 50% rise to the crossing of d and db. The figure is the wordline's high time (about 1.7 ns) when the cell did not start from the other value, did not cross before the wordline fell, or did not hold the data 2 ns after WCT's rise and 2 ns after the wordline's fall. |
| halfselect.errors | half-selected cells of h0 and h1, on held bitlines, that no longer hold their data 2 ns after the wordline's fall |
| halfselect.float_errors | the same for f0 and f1, on floating bitlines |
| halfselect.rise0_v, halfselect.drop1_v, read.disturb_v | the highest d of h0 (storing 0), the largest drop of d of h1 (storing 1) below VDD, and the highest d of r0 in its reads, each while the wordline is high, for the sizing record |
| read.swing_mv | V(BL) of r1 minus V(BL) of r0, 1 ns after the wordline's 50% rise, the lesser of the two reads |
| read.errors | reads whose swing is not positive, and read cells that no longer hold their data 1 ns after the wordline's fall |
| write.unaccessed_errors, halfselect.unaccessed_errors, read.unaccessed_errors | cells of rows 1 to 15, in every full column of the bench, that no longer hold their data 0.1 ns before the end of the run (own rows write_unaccessed_errors, halfselect_unaccessed_errors and read_unaccessed_errors) |

A cell holds its data when d and db are on the right sides of VDD/2. The decks compute every figure with vector operations and measures that always find their event, so a failed write gives a long delay and never voids the run. `python -m virsel.sim write --sizes FILE --corners all` runs a bench on the schematic of a sizing, one ngspice per run folder under build/sim/, and prints its figures per corner.

### Strike bench

The strike bench runs the 48 cases of rows 1 and 2, each at both ends of the boost window (VPP 2.4 V with VNN -1.5 V, and VPP 2.6 V with VNN -1.7 V), so it has 96 columns, one case each. The rows read the worse end. It is four decks, one for each timing: benches/strike_hold.sp holds the 24 columns struck in hold, and benches/strike_read_1p0.sp, strike_read_0p5.sp and strike_read_0p2.sp the 24 struck at each onset before a read. signoff runs the bench as a command, `python3 -m virsel.strikerun strike`, once for each corner and sample. The command writes each deck into its run folder with signoff's header (models, temperature, seed and the corner's parameters) and extracted cell in place of the deck's own, runs the four decks one after the other on one thread, and prints every case line and the bench's figures. They are merged from the totals that each deck prints by the same rules as one deck of all cases would use, and the refresh timing before the read (stim_lead_ps and stim_hold_ps), which every read deck measures, is the least of the three. `python -m virsel.sim strike` runs the same four decks on a schematic. A case is a node and polarity (a1 positive, a2 negative, d and db either sign), a stored state and a timing, which is either hold or an onset 1.0, 0.5 or 0.2 ns before the read's wordline 50% rise. virsel.strike holds the case list and refuses an illegal case, such as a negative strike on a1.

The columns are reduced. Row 0 is the struck hard11t cell, and the other 15 rows keep only their access devices as bitline load: kit devices with the widths of M1 and M2 of the sizing (sizes/default.json for the committed deck), their cell side tied to the opposite data. Row 1 is a pair of its own with a wordline, so the access to another row is a real access on the bitline, and rows 2 to 15 are one pair 14 times as wide with the junction area and perimeter of 14 single devices. The wordline, WLB and WCT buffers are kit devices whose own multiplier (m) is the number of columns that they drive, so each column sees the edges of a buffer of its own. tests/test_strike.py (test_reduced_batched_decks_agree_with_full_columns) runs the 48 cases once more at tt at the low end of the window, each in a deck of its own with a full 16-cell column, and requires that each case gives the same flip as in the batched, reduced decks at that end and a restore error within 1% of VDD of it. The test uses the sizes in sizes/default.json.

Each column is written across its data in the first cycle, because its cell starts from .ic at the opposite value. The second cycle reads row 1, so the struck cell is refreshed with its loop open and carries the release kick. The third cycle reads row 0.

| group | cases | strike onset | read of row 0 |
| --- | --- | --- | --- |
| read | 36 at each end | 1.0, 0.5 and 0.2 ns before the wordline's 50% rise, taken as the stimulus edge plus the buffers' 93 ps at tt | third cycle, from 5.8 ns |
| hold | 12 at each end | 5 ns after the release of the second cycle's refresh, at 8.8 ns | its refresh starts t_ref after the strike |

The buffers' 93 ps is the strike bench's stim_lead_ps (393 ps) less the 300 ps lead, in the tt run of Run times below, where the three onsets came out at 1000.06, 500.06 and 200.06 ps (stim_onset_ figures). t_ref is 100 ns until the strike study sets it. The strike is a behavioural current into the node, Q / (tau_fall - tau_rise) (exp(-(t - t0)/tau_fall) - exp(-(t - t0)/tau_rise)) for t >= t0, with Q, tau_rise and tau_fall from the corner's parameters in the specification. It flows through a 0 V source that measures its charge.

The decks run with the KLU solver. A copy of the one deck of both groups that the bench used before it was split (tt run of Run times below), without `option klu`, ran on ngspice's default solver (Sparse 1.3) on the same core and gave the same 96 case lines and figures in 101.5 s, against 85.7 and 90.1 s with KLU. Each read deck runs one transient, to 10.85 ns at a tmax of 20 ps. The hold deck runs two: the hold transient first, to 113.8 ns with steps of up to 1 ns, in which breakpoints force steps of at most 50 ps through every stimulus edge, through each hold strike until 1.5 ns after its onset, and at 10 ps through the measured wordline rise, where a1 and a2 move fast; then a short transient to 10.8 ns at a tmax of 20 ps. hold_compare_mv compares the hold columns' d, db, a1 and a2 between the two transients of the hold deck 1.5 ns after the strike, so it checks the hold transient's larger steps in every run.

| figure | definition |
| --- | --- |
| strike.flips | cases whose d and db are not both on the right side of VDD/2 3 ns after the wordline of the read that follows the strike has fallen, at the worse window end (flips_low and flips_high per end) |
| strike.restore_pct | the larger of \|V(a1) - rail\| and \|V(a2) - rail\| at the wordline's 50% rise, as a share of VDD, the worst of the hold and 1.0 ns cases at either end (restore_pct_low and restore_pct_high per end). The rail is the one that matches the stored data, and a level beyond the rail counts. |
| strike.restore_pct_late | the same for the 0.5 and 0.2 ns onsets, printed for the study |
| strike.excursion_v, strike.excursion_ns | the furthest that a struck node goes beyond its rail after t0, and the longest time that one stays beyond it, for the stress row |
| strike.charge_error_pct | the worst charge delivered in 3 ns against Q, over every case |
| strike.hold_compare_mv | the largest difference of the hold columns' d, db, a1 and a2 between the hold deck's two transients, 1.5 ns after the strike |
| strike.margin_mv | the hardening margin, which gates nothing: over the cases that did not flip, the least distance between VDD/2 and the furthest that d went towards the other rail from the strike to the flip check (negative when d crossed VDD/2 and came back). When every case flips it is the least signed distance of d or db, which is negative. |
| stim_onset_*_ps, stim_lead_ps, stim_hold_ps, stim_hold_after_ns | the deck's own timing: each onset's lead on the wordline's 50% rise, the refresh before the read, and the time from the refresh's release to the hold strike |

Every case also prints a line `case COLUMN CASE END flip F restore R charge C beyond V for T margin M` in the log, where CASE is the node and sign, the state and the timing (a2n_s0_0p2 is a negative strike on a2 of a cell storing 0, 0.2 ns before the wordline).

### Strikex bench

The strikex bench strikes the four case sets of the reviews (the plan's Strike model): 48 cases near a periodic refresh, 72 after a write, 72 on the written column and 36 on the written row, 228 in all, each at both ends of the boost window. virsel.strike holds them (review_cases) and refuses a case that its set can't have, such as a PERIODIC in a set other than the written column's. The bench is one deck for each onset of each set, 16 in all, on the strike bench's reduced columns, at a tmax of 20 ps with breakpoints through each strike's rise and the measured wordline's rise. A deck is named by its set, event and lead, so benches/strikex_aw_rd0p5.sp holds the after-write cases struck 0.5 ns before the read. signoff runs the bench as a command, `python3 -m virsel.strikerun strikex`, once for each corner, which runs the 16 decks one after the other and merges each set's figures over its decks. `python -m virsel.sim strikex` runs the same decks on a schematic.

Every column runs four cycles. The first two are the same in every set, as the second review asked: a write that changes the data of the struck cell (row 0) and one access, a read of row 1, so that the cell carries the release kick of a refresh with its loop open. The third cycle is the one that the set strikes around, and the fourth reads the struck cell, 3 ns after whose wordline fall the flip is checked.

| set | third cycle | struck cell | onsets (ns before the event, where it reaches the cell) |
| --- | --- | --- | --- |
| near_refresh | a periodic refresh of every column, with no wordline: RF and RFB asserted 1.2 ns into the cycle, held 0.5 ns and released over 0.5 ns | row 0, unaccessed | 1.0, 0.5, 0.2 and 0 before RF's 50% rise |
| after_write | a write of row 0 across the data that the first cycle wrote | row 0, just written | 0 before WCT's 50% rise, 0.2 before the post-write refresh's 50% rise, 0 before the wordline's 50% fall, and 1.0, 0.5 and 0.2 before the read's wordline 50% rise |
| write_column | a write of row 1 of the same column with the opposite data | row 0, unaccessed on the written column | 0 before WCT's 50% fall and 0.2 and 0 before row 1's wordline 50% rise, each once with a PERIODIC inside the write |
| write_row | a write on row 0 in which this column is half-selected, its bitline precharged and then floating | row 0, half-selected | 1.0, 0.5 and 0.2 before the wordline's 50% rise |

Each reduced column also carries the gates of M11 of its 15 untouched cells, as one kit nmos 15 times as wide with its drain, source and body on VSS, so that every column's WCT buffer sees the load of a full column whatever the number of columns. The onsets are placed from the stimulus and the buffers' delays at tt: 93 ps for the wordline, and for WCT 108 ps rising and 117 ps falling. Each deck measures its events where they reach the struck cell, within the cycle, and prints its onset's lead as stim_SET_EVENTLEAD_ps; a deck whose event never comes fails on that measure. tests/test_strikex.py requires every lead within one 20 ps step at tt.

The written column's RF and RFB follow the generator's contract in the plan (Refresh generator and boost block): they stay inactive while WCT is low, and the refresh after the write serves a PERIODIC that came in the meantime. With PWL refresh lines the 36 write_column cases with a PERIODIC inside the write therefore see the same stimuli as the 36 without one. They are kept as cases of their own, each with its own case line and count in the totals, but since commit d793ef1 each is decided by the column of its twin without a PERIODIC (the deck says so beside the column), because a deck of its own ran the same circuit: at tt on the extracted cell the three decks with a PERIODIC printed the same case lines as their twins to every digit. They need columns of their own once the refresh generator drives the lines.

| figure | definition |
| --- | --- |
| strikex.flips_SET, strikex.flips_SET_low, strikex.flips_SET_high | flips of a set's cases, at the worse window end and at each end |
| strikex.restore_pct_after_write | the restore error of the after-write cases struck 1.0 ns before the read's wordline, at the worse end |
| strikex.margin_mv, strikex.margin_SET_mv | the least margin of d over the cases that held, over every set and in each set, as in the strike bench |
| strikex.restore_pct_late, strikex.excursion_v, strikex.excursion_ns, strikex.charge_error_pct | as in the strike bench, the greatest over every set |

The strikex bench ran on the schematic of sizes/default.json at all 11 corners (`python -m virsel.sim strikex --corners all --workers 6`, at commit 27a69c4, cores 2 to 7). No case of any set flipped at either end at any corner. The least margins over the corners were -107.8 mV near a refresh and -107.8 mV on the written row (both ss_cold, a negative strike on d of a stored 1), 12.5 mV after a write (ss_hot) and -1301.7 mV on the written column (ss_cold). A negative margin means that d crossed VDD/2 and came back before the flip check: on the written column that is the expected case, because M11 is off while WCT is low and a strike on d of an unaccessed cell moves d freely until WCT returns, as the second review's case 1 found. The near-refresh and write-row sets reach the same least margin because their weakest case is the same, a negative strike on d of a stored 1, which moves d furthest before the set's event comes. The strike bench's own cases give the same figure for it on the schematic: in the schematic run at tt of tests/test_strikerun.py within the CI run of 2c1d3be (whose code is that of 7b48dd3), dn_s1_hold and dn_s1_1 at the high end held with 22.3 and 22.9 mV, against 22.9 mV near a refresh at tt here, so these sets find no weaker state than the strike bench at tt. strikex.restore_pct_after_write was at most 7.15% (tt_hot), and the onsets lay within 31 ps of their events over the corners (the buffers' delays move with the corner; at tt within 2 ps).

The bench is in signoff/hard11t.toml since commit 40cf3d3, as the bench strikex, and runs at every corner but not for the mismatch samples. In the sign-off run within the CI run at c706ce5 (the extracted cell, 11 corners, cores 0 and 1) every strikex row was met at every corner: no case of any set flipped at either end, and strikex.restore_pct_after_write was at most 9.60% (ss_hot, low end). The least margins were 75.5 mV near a refresh (ss_hot, high end, dn_s1_nr_pr0p2), 26.1 mV after a write (ss_cold, both ends, dn_s1_aw_wctr0) and 75.6 mV on the written row (ss_hot, high end, dn_s1_wr_wl1); on the written column d crossed VDD/2 and came back, as above (-1267.0 mV, ss_cold, dp_s0_wc_wl0). The extracted cell holds far more margin than the schematic, because the wiring adds capacitance to d and db, and its restore error after a write is higher (9.60% against 7.15%), for the same reason on a1 and a2. In that run the sixteen decks took 143.0 s a corner on average (132.4 to 170.6 s, from the seconds that the command prints): 33.6 s near a refresh, 58.0 s after a write, 26.6 s on the written column and 24.8 s on the written row. That is 0.31 s for each of the 456 case lines of a corner (228 cases at two window ends), or 0.37 s for each of the 384 that a column of its own decides, and 26.2 core-minutes over the 11 corners, against 212 s a corner and 0.47 s a case line on the tree of 6cc8936, when the bench was four decks of all onsets. The after-write decks cost most per column, because their onsets are spread over two cycles.

### Run times

We timed the benches at tt on the schematic of the redesign sizes, at commit 0ea5655, one ngspice at a time on core 7 while other jobs ran on the other cores. The strike bench was then one deck of both groups. Each bench ran once through virsel.sim, for example

    taskset -c 7 .venv/bin/python -m virsel.sim strike --sizes sizes/trials/redesign.json --corners tt --workers 1

which took 95.6 s for the strike bench, 19.8 s for the write bench and 4.5 s for the read bench. The parts of each run were then timed from a copy of its deck.sp with `rusage all` after loading the deck and after each transient, run as `taskset -c 7 ngspice -b deck.sp` in the run folder with the kit's .spiceinit, as virsel.sim runs it. The copies printed the same case lines and figures. The times are ngspice's elapsed times, and the CPU time of each run was within 1% of its elapsed time. The strike bench's copy ran twice. The same deck took up to 17% longer in one run than in another, so the figures are good to about that.

| bench | part | seconds | columns | seconds per column |
| --- | --- | --- | --- | --- |
| strike | loading the deck and the models | 5.0, 4.0 | | |
| strike | hold transient, to 113.8 ns with steps of up to 1 ns | 35.0, 36.2 | 96 | 0.36, 0.38 |
| strike | measures of the hold transient | 1.6, 1.5 | | |
| strike | short transient, to 10.85 ns at a tmax of 20 ps | 41.0, 37.8 | 96 | 0.43, 0.39 |
| strike | measures of the short transient and the report | 7.6, 6.3 | | |
| strike | whole run | 90.1, 85.7 | 96 | 0.94, 0.89 |
| write | whole run, of which the transient 19.1 s | 23.2 | 6 | 3.9 |
| read | whole run, of which the transient 3.4 s | 4.4 | 2 | 2.2 |

Both transients of that deck carried all 96 columns, but each decided only its own group. The hold transient decides the 24 hold cases, 1.46 and 1.51 s per case, and the short transient the 72 read cases, 0.57 and 0.52 s per case. The hold group's share of the whole run, its transient and measures, is 41% and 44%. To see what each group costs on its own, we also rendered the deck with only the read cases and with only the hold cases (render_strike with a case list) and timed each in the same way. The read group's deck of 72 columns took 37.1 s, of which 30.5 s its short transient, and the hold group's deck of 24 columns took 12.2 s, of which 5.8 s its hold transient and 4.8 s its short transient.

The bench was split into those two decks at commit 53ebb3d. A deck of one group takes other solver steps than the deck of both, so the figures can't be the same to every digit, and we compared the two on the extracted cell before the split was made. The one deck and the two decks, rendered from the same templates and sizes, ran at tt and at ss_hot on the extracted netlist of the layout at 8b287bf (`signoff extract`), each on a core of its own at once (cores 1 to 6), from a scratch script that is not committed. The one deck took 82.3 and 81.3 s, the hold deck 13.7 and 12.6 s and the read deck 34.7 and 33.9 s, 41% less in all. All 72 read case lines came out the same at both corners. Of the 24 hold case lines, 17 at tt and 20 at ss_hot differed: the restore error by at most 0.0002 points of VDD, the margin and the excursion beyond the rail by at most 0.07 mV, and the time beyond the rail by up to 1.1 ns of 101 ns, about the hold transient's largest step of 1 ns. Each difference lies well inside the hold transient's own step check, hold_compare_mv, which was 1.3 mV in the one deck at tt. No flip changed. `signoff sim signoff/hard11t.toml strike --corner tt` on the tree of 53ebb3d then gave the bench's figures at tt equal to those of the sign-off run at ebd5c6b to every printed digit, except margin_mv (184.916 against 184.9 mV) and hold_compare_mv (2.02 against 1.34 mV, now a comparison within the hold deck alone). Until the split by onset below, tests/test_strikerun.py ran the one deck against the two decks on the schematic at tt in every CI run and required the same flips and every case line within about ten times the differences above. So that split gave the same case lines for the read group only, and hold case lines within those bounds.

The command printed each deck's seconds in the same signoff sim, 41 runs at tt and its samples on 8 cores at once: the hold deck took 12.7 s and the read deck 30.5 s on average, 43.2 s a run, or 0.45 s a case at one window end. Under mismatch each deck draws its devices' variations from the run's seed in its own order. Since the split by onset (below) the four decks have the same buffers and 24 columns in the same order, so in each sample the k-th column of every deck has the same variations: a sample tries 24 different cells, not 96, and every case still meets a new random cell in each of the 40 samples. The other saving in use is a save of exactly the vectors that a deck's control block reads (virsel.benches.with_saves), which changes no solver step. At ss_hot on the schematic the decks with and without it printed the same case lines and figures, and the one strike deck took 75.9 s against 80.9 s, the write bench 20.8 s against 24.9 s and the read bench 4.9 s against 4.3 s (one run each on cores 2 to 7 at once, at commit ebd5c6b with the saves added).

The CI run of the whole project on a clean clone (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`) took 4,460 s at ebd5c6b, of which the tests took 317 s, signoff's spec check 2,935 s and its faults check 1,198 s, while a sign-off run on the other six cores overlapped its first 36 minutes. At 042db53, with the saves, it took 4,129 s (tests 285 s, spec 2,775 s, faults 1,062 s). Both are over the hour that CI is allowed. At 53ebb3d, with the strike bench in two decks, it took 2,649 s (44 minutes): the tests 352 s, signoff's spec check 1,673 s and its faults check 614 s. A sign-off run and the strikex runs above used cores 2 to 7 at the same time, and a 39 s test run shared cores 0 and 1 for part of it. At 1b298fd, with nothing else running on the machine, it took 2,119 s (35 minutes): the tests 278 s, the spec check 1,303 s and the faults check 532 s. In that run the strike command's hold deck took 9.2 s and its read deck 22.4 s on average over the 51 runs of the spec check (from the seconds that the command prints), 31.6 s a run. With the strikex bench added to the configuration (branch strikex-config, 2c1d3be) the same CI took 3,510 s, 90 s inside the hour, so the bench was left out until the savings below. At 40cf3d3, with every strike and strikex deck split by onset and strikex in the configuration, it took 3,219 s: the tests 307 s, the spec check 2,348 s and the faults check 554 s. At c706ce5, with the write bench in two decks and the written column's decks with a PERIODIC folded into their twins as well (below and Strikex bench), it took 2,848 s (47 minutes): the tests 342 s, the spec check 2,094 s and the faults check 401 s, with nothing else running on the machine. In that run the strike command's hold deck took 11.0 s and each read deck 6.8 to 7.1 s on average over its 51 runs, 31.8 s a run, and the strikex command 143.0 s a corner. The same decks ran up to 40% slower in other runs on this machine (the hold deck took 14.4 s and the read decks about 8.7 s in an earlier CI run of this issue that was stopped before its end), so a slower host could take this CI close to its hour.

Where the rest of a strike run's time goes, and which of the plan's other levers help, we measured at tt on the schematic at commit dfcacff, one ngspice per core on cores 2 to 7 with CI on cores 0 and 1, from copies of the committed decks (scratch scripts, not committed). The read deck with `rusage all` took 20.2 s in all: 2.2 s to load and expand the deck and models, 17.9 s of transient and 0.8 s of measures. The transient took 943 accepted time points (42 rejected) and 2,869 Newton iterations, about three a point, and 16.4 s of it went into loading the matrix, that is into evaluating the kit's PSP devices, about 1,300 of them. A larger tmax does not help these decks: the strikex after-write and write-row decks with tmax 50 ps and 100 ps (and breakpoints through each strike's rise and fall in place of its rise alone) took 73.1 and 70.6 s, and 27.1 and 28.3 s, against 73.4 and 28.8 s at 20 ps, because truncation error and the stimulus corners, not tmax, set their steps in a deck that strikes at several onsets (in a deck of one onset half of the steps sit at the limit, below). On the strike bench's read deck a tmax of 100 ps did cut the time points from 943 to 616, because its last 3 ns, after the read, had run at the 20 ps limit, but the run took only 17% less (19.4 against 23.4 s) and the least margin, 22.9 mV for a negative strike on d of a stored 1 at 1.0 ns, moved by 3.5 mV. Options `method=gear`, `trtol=10` and `xmu=0.4` changed the read deck's case lines but not its time (24.4 to 24.7 s against 24.4 s). Keeping only a breakpoint at each strike's onset, without the eight more through its first 160 ps, saved 15% and 10% on the same two decks, but it moved margins by up to 4.8 mV and beyond-the-rail excursions by up to 14 mV, and raised the charge error from 0.03% to 0.33%, so the breakpoints stay.

Since commit 40cf3d3 every strike and strikex deck holds the cases of one onset. The solver steps finely through the first 160 ps of every strike and the tail that follows, and in a deck of several onsets every column pays for the fine steps of all of them. A strikex deck of one onset (24 columns, after a write, 0.2 ns before the refresh that follows it) took 1,017 accepted time points at tt on the extracted cell, 533 of them at the 20 ps limit, and 7.0 s of its 7.9 s in the transient. Before the split was made we ran the decks of all onsets and the decks of one onset, rendered from the same templates and sizes, at tt on the extracted cell of the sign-off run within the CI run at 1b298fd (the layout is unchanged since), six at a time on cores 2 to 7, from scratch scripts that are not committed.

| bench | decks | seconds, one deck of all onsets | seconds, one deck for each onset |
| --- | --- | --- | --- |
| strike, cases before a read | 3 | 22.5 | 18.7 |
| strikex, near a refresh | 4 | 41.6 | 29.9 |
| strikex, after a write | 6 | 76.5 | 47.0 |
| strikex, written column | 6 | 69.5 | 49.4 |
| strikex, written row | 3 | 28.9 | 23.3 |

The strikex bench went from 216.5 to 149.6 s a corner, 31% less, and the strike bench's read cases 17% less. The three written-column decks with a PERIODIC inside the write were folded into their twins later (Strikex bench above), which leaves the written column three decks. No case line came out the same to every digit, and no flip changed. Over the 72 strike and 456 strikex case lines the restore error moved by at most 0.005 points of VDD, the margin by at most 2.8 mV (dp_s0_wr_wl0p2 at the low end, 343.6 against 340.8 mV), the excursion beyond the rail by at most 2.8 mV, the time beyond it by at most 0.15 ns, and the charge error by at most 0.022 points. The same comparison on the schematic at tt (cores 2 to 7) gave the same flips, the restore error within 0.025 points and the margins within 2.9 mV, and took 218.7 against 143.2 s for the strikex bench and 63.1 s for one strike deck of all 96 columns against 26.4 s for the four decks. To see which of the two lies nearer the plan's reference, seven of the cases that moved most ran at the low end in decks of one case each, on the same extracted cell at tt. The one-onset decks lay within 0.1 to 4.5 mV of the one-case margins, and the decks of all onsets within 1.0 to 7.3 mV. Every restore error was within 0.05 points and every flip the same, so the split is well inside the plan's bound of 1% of VDD and nearer one case per deck than before. tests/test_strikerun.py runs one deck of all 96 strike columns against the four decks on the schematic at tt in every CI run and requires the same flips, the restore error within 0.02 points and the margin within 6 mV.

We also measured a tmax of 40 ps on the decks of one onset, which the plan's Budgets would allow as a solver option measured against the default, but which its Figures and benches rule out, because it sets tmax to 20 ps in every transient but the long hold. All 19 strikex decks ran at 20 and at 40 ps on the same extracted cell at tt (three at a time on cores 2 to 4) and at ss_hot (six at a time on cores 2 to 7), and took 154.7 against 122.0 s and 180.8 against 145.9 s in all. No flip changed. The restore error moved by at most 0.011 points of VDD (strikex.restore_pct_after_write at ss_hot was 9.601% at 20 ps and 9.605% at 40 ps), the margin and the excursion beyond the rail by at most 2.9 mV, and the time beyond the rail by up to 0.51 ns. The strike bench's three read decks at 40 ps took 21% less at ss_hot, with the restore errors within 0.012 points and the margins within 2.9 mV (the same runs), and the write bench 25% to 32% less, but its t_write1_ps moved by up to 2.8 ps at the four corners tried. Commit 951c9d5 took 40 ps for strikex and 6c58e6a for the strike bench's read decks, and 71daeca took both back to 20 ps. The write and read decks have run on the KLU solver since commit 1ebac9e. At tt on the extracted cell they printed the same figures as on the default solver to every digit, in 15.7 against 17.1 s and 3.8 against 4.2 s (one run each, on cores 2 to 5 at once).

Since commit 62b1c10 the write bench is two decks (Benches above). We ran the deck of six full columns, the write deck and the halfselect deck at tt and ss_hot on the extracted cell, one run each and six at once on cores 2 to 7 (scratch script, not committed). The six-column deck took 26.3 and 25.3 s, the write deck 9.5 and 10.2 s and the halfselect deck 16.2 and 17.3 s. t_write0_ps moved by 0.21 and 0.32 ps, t_write1_ps by 0.04 and 0.05 ps, the stim_ figures by at most 0.31 ps and the half-selected cells' levels by at most 0.07 mV, and every error count stayed 0. Each of the 51 write runs of a sign-off (11 corners and 40 samples) now simulates 36 cells in place of 96, and each of the 11 halfselect runs 66.

The ranges over the corners in Benches (buffer delays and stim_ figures) come from runs of the write and read benches with `--corners all --workers 2` on the same sizes and commit, on cores 6 and 7.

## Planned cells

Only hard11t is drawn so far. The cells below are planned, and signoff/pending lists each of them as not built yet.

| cell | what it will be |
| --- | --- |
| sram6t | a 6T peer, drawn from the same primitives under ordinary logic rules, with in-cell ties like the bitcell, and struck with the same charge |
| dice12t | a DICE peer with the same total device width as the 11T cell |
| refresh_gen | the refresh generator at the foot of each column, which drives RF from 0 to VPP and RFB from VDD to VNN for an access (ACCESS), a periodic refresh (PERIODIC) and the refresh after a write (its column's WCT) |
| boost | the block that makes VPP and VNN and holds them in their window (VPP from 2.4 to 2.6 V, VNN from -1.7 to -1.5 V) |
| tile8x8 | 8 rows by 8 columns of hard11t, mirrored about the shared tap strips, with a refresh_gen per column and a tap ring round the periphery |

The tile's pattern bench is to run 16 cycles, each a write of a full row followed by a read, over every row with data that checks every cell in both states. Four more cycles write a single column under a write mask, so the other seven columns are half-selected, and each is followed by a read. That is 40 accesses, with one strike between every two cycles.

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

Each one first makes a virtual environment in .venv and installs the package into it. `make signoff` builds every netlist and layout into build/ and then runs `signoff run signoff/hard11t.toml`. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which holds every item that is not met or not built yet. `make test` runs the short tests under tests/.

`make klvs` runs the kit's own KLayout LVS (run_lvs.py) on every drawn layout, beside signoff's Magic and netgen, and fails unless the kit reports that the netlists match. The kit's reader takes only M cards for devices, so the check writes the schematic into its run folder with the kit's devices as M cards. `make datasheet` renders the datasheet's first page (doc/datasheet.rst) from the last sign-off run in build/signoff/hard11t, and refuses when the run's inputs differ from the tree or the tree has uncommitted changes. `make` alone builds without signing off. The cell's schematic for sign-off is the committed signoff/hard11t.spice, and `make` stops with a message while it differs from the netlist rendered from the sizes. After a change to the sizes or to the netlist template, `make schematic` rewrites it, and the new file is committed with the change.

The virsel command is installed in .venv/bin:

    virsel prim tgate --n sg13_lv_nmos --p sg13_lv_pmos --w 0.6
    virsel prim device --model sg13_hv_nmos --w 0.3 --l 0.45
    virsel prim split_inverter --wn 0.6 --wp 0.9
    virsel prim stack --ws 0.9,0.9
    virsel signoff hard11t

`virsel prim` writes one primitive's GDS and netlist under build/prims/ (or --out). Sizes are in um. A size that the kit's PCell would draw broken is refused before anything is written. For example, a width under 0.3 um must be a multiple of 10 nm. `virsel signoff hard11t` builds and then runs signoff on that configuration, and passes its output and exit status through unchanged.

An --out folder that can't be written is refused with a message, and nothing is left half-written. `virsel size` and `virsel array` are planned and not built yet, so they print that and exit with status 2, whatever follows them.

    virsel strike hard11t --node a2 --charge 20f --corner slow

`virsel strike` strikes one node of the cell with each of its legal polarities (or the one given by --polarity + or -) in both stored states, over the 48 main cases and the four review sets (--sets), at both ends of the boost window (--ends), on the schematic of the sizes (--sizes), at the named corners. --corner takes corner names and the groups typical (tt), slow (ss_cold, ss_hot), fast (ff_cold, ff_hot) and all, comma separated. Each case set runs at each corner as one ngspice deck on one thread, at most --workers at a time (default: the cores this process may use), in folders under build/strike (or --out), and the command prints one line for each case, end and corner with its flip, restore error and margin, and a count at the end. The charge replaces the specification's 20 fC in the decks, and takes the prefixes a, f, p and n. A node or polarity that the cell can't see (a1 negative, a2 positive, an unknown node), a garbled or non-positive charge, an unknown corner, set or end, and a cell other than hard11t are refused with a message before anything is written. The same campaign runs from Python as virsel.strikerun.campaign(cell, node, charge, corners, ...), which returns the rows, and virsel.strikerun.table(rows) prints them. At commit 27a69c4 the example above ran its 184 cases (a2 negative in both states: 8 main cases and 38 of the review sets, at both ends and two corners) in 19 s on cores 2 to 7, and none flipped; the least margin of the cases was 167.9 mV.
