Design review
=============

The hard11t cell is the blocked-feedback 11-transistor cell with thick-oxide refresh devices whose gates are driven beyond the rails, RF to VPP in the window 2.4 to 2.6 V and RFB to VNN in the window -1.7 to -1.5 V. sizes/default.json holds the sizes of the redesign, and make renders the schematic netlist and draws the layout from it. M1 is 0.9 um wide, M2 and M3 0.5 um, M4, M11, M10 and M7 1.2 um, M9 1.0 um in two fingers (widened as the first review asked) and M6 0.5 um, all 0.13 um long. The refresh devices are M8 (sg13_hv_nmos) at 1.0/0.45 um and M5 (sg13_hv_pmos) at 0.6/0.40 um. The layout holds these sizes in a boundary of 5.39 by 4.57 um (24.63 um2), with M5 turned in a thick-oxide column at the right edge. It is clean in the kit's DRC and matches the schematic in LVS, and the CI script builds it before it signs off. A 3x3 mirrored array is also clean in the kit's DRC at both ends of every size range that the floorplan holds.

Five benches are in the configuration. The write, halfselect and read benches run on 16-cell columns, the strike bench runs the 48 main cases and the strikex bench the 228 cases of the reviews' four sets, each case at both ends of the boost window. signoff runs all five on the extracted cell at every corner, and the write, read and strike benches also on 40 mismatch samples. The sign-off run within the CI run at c706ce5, from which the datasheet's first page comes, flipped no strike case, kept the restore error under 10% (9.67% at worst, ss_hot) and met the five strikex rows at every corner. doc/benches.rst describes the benches and doc/run_times.rst their cost. The leakage and refresh benches, the refresh generator, the boost block and the tile are not built yet, so most fixes below are still open items. Each open item is named by its row in the pending list.

With the first boost window and sizes, the sign-off run at f421c85 left rows 1 and 2 of the strike bench unmet. The redesign of issue 23 (below) moved the window and widened the refresh devices and the nmos row, and its sign-off run at ebd5c6b, on the extracted cell at every corner and on 40 mismatch samples, was the first to meet rows 1 and 2. The strikex bench, which strikes the case sets of the second review and of the reviews that followed, has been in the configuration since 40cf3d3.

Redesign
--------

The review after the strike bench traced both unmet rows to the refresh levels and sizes (S1 and S2 below), and the review of the redesign at limits then moved the deep end of VNN and slowed the release edges (L1 and L2). The table compares the two designs. M1, M2, M3, M6 and M9 keep their sizes.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - item
     - first design
     - redesign
   * - VPP window
     - 2.0 to 2.2 V
     - 2.4 to 2.6 V
   * - VNN window
     - -1.25 to -1.05 V
     - -1.7 to -1.5 V
   * - M8 (sg13_hv_nmos), w/l
     - 0.7/0.45 um
     - 1.0/0.45 um
   * - M5 (sg13_hv_pmos), w/l
     - 0.3/0.40 um
     - 0.6/0.40 um
   * - M4, M11, M7 and M10, w
     - 0.9 um
     - 1.2 um
   * - bitline of a half-selected column during a write
     - held at VDD by its precharge
     - precharged, then floating
   * - release edges of RF and RFB in the benches, cycle
     - 0.2 ns, 2.7 ns
     - 0.5 ns, 2.8 ns
   * - boost reservoirs
     - about 4.2 pF on each rail
     - about 10 pF on VPP and 7 pF on VNN, and about 5.3 and 3.9 pF since P5 sized them on the second step of the drive
   * - sizes file
     - sizes/default.json until 50ddc91
     - sizes/trials/redesign.json from 0ea5655, sizes/default.json since 50ddc91

The benches take the new window and edges from 0ea5655. The write and read benches run at its low end (VPP 2.4 V, VNN -1.5 V), which are the boost block's guaranteed worst levels, and the strike bench runs at both ends. The write bench gained two more half-selected columns, f0 and f1, on floating bitlines beside h0 and h1, whose bitlines stay held as a read-stability margin. Until commit 50ddc91 sizes/default.json, from which make builds the netlist and the layout, kept the first sizes, because the floorplan of that time held M8 only up to 0.7 um, M5 only at 0.3 um and the nmos row only up to 0.9 um, and a sign-off run of the tree took the first sizes. The floorplan of 50ddc91 holds the redesign's sizes, and sizes/default.json has held them since.

We ran the three benches on the schematic of the redesign's sizes at all 11 corners, at commit 0ea5655, with the command below and the same with write and read in place of strike. These are runs of virsel.sim, not sign-off runs, and they have no mismatch samples.

::

    .venv/bin/python -m virsel.sim strike --sizes sizes/trials/redesign.json --corners all --workers 4

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - worst
     - where
   * - strike.flips (flips_low and flips_high)
     - 0
     - every corner at both ends
   * - strike.restore_pct
     - 7.23 %
     - ff_hot, low end (6.23 % at ff_cold, the best corner, and at most 6.71 % at the high end)
   * - strike.restore_pct_late
     - 79.5 %
     - fs_hot (55.2 % at ff_cold, the best corner), study only
   * - strike.excursion_v
     - 0.89 V
     - ss_cold (0.71 V at ff_hot, the least)
   * - strike.charge_error_pct
     - 0.089 %
     - every corner
   * - write.t_write0_ps
     - 103.3 ps
     - ss_hot
   * - write.t_write1_ps
     - 128.1 ps
     - ss_cold
   * - write.halfselect_errors, write.halfselect_float_errors
     - 0
     - every corner
   * - write.unaccessed_errors
     - 0
     - every corner
   * - read.swing_mv
     - 1197.8 mV
     - ff_hot
   * - read.errors, read.unaccessed_errors
     - 0
     - every corner

The redesign's sign-off run at ebd5c6b, on the extracted cell at 11 corners and 40 mismatch samples, judged rows 1 and 2 and the m8_narrow faults (S1 and S2 below).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - finding
     - fix in the design
     - shown by
     - status
   * - R1
     - The refresh is asserted a lead before the wordline's 50% rise and released after the wordline has passed 90%, with slowed release edges.
     - refresh.lead_ps and refresh.hold_ps from the refresh bench at every corner, a bench with the release moved before the wordline, and the stress row.
     - hard11t:spec:refresh_lead*, hard11t:spec:refresh_hold*, hard11t:spec:device_stress*, virsel:cell:refresh_gen
   * - R2
     - VPP and VNN come from a shared boost block that holds them in a window, and the refresh devices are thick-oxide. The window is VPP from 2.4 to 2.6 V and VNN from -1.7 to -1.5 V, with reservoirs sized on the second step of the two-step drive, about 5.3 pF on VPP and 3.9 pF on VNN (S1, S2, L1, V3, L4 and P5). It was first VPP from 2.0 to 2.2 V and VNN from -1.25 to -1.05 V, with about 4.2 pF on each rail, and the redesign first took about 10 pF on VPP and 7 pF on VNN.
     - The thick-oxide M5 and M8 are checked by tests/test_netlist.py::test_devices against the device table, and a thin M5 is refused by tests/test_sizes.py::test_load_refuses (thin_m5). Both passed when we ran tests/test_netlist.py and tests/test_sizes.py for this review (12 passed), before the redesign. The benches take the window's ends as ideal sources from 0ea5655. The levels need the boost bench with 16 column loads and the refresh study.
     - virsel:cell:boost, hard11t:spec:vpp_level*, hard11t:spec:vnn_level*, hard11t:spec:boost_startup*, virsel:study:refresh_levels
   * - R3
     - Row 2 takes the 24 cases whose charge is delivered by the wordline rise, the late onsets count in row 1, and M9 and M10 are sized for the strike current.
     - The strike bench prints strike.restore_pct over the 24 hold and 1.0 ns cases, strike.restore_pct_late over the 24 others, and the flips of all 48 (benches/strike_hold.sp and the three strike_read decks, described in doc/benches.rst, Strike bench). In the sign-off run at f421c85, made with the first window and sizes, the late onsets flip one case, a negative strike on a2 of a stored 0 at 0.2 ns, and row 2 fails on a positive strike on a1 of a stored 1 at 1.0 ns. The sizing record (Strike cases) gives the sizes tried with the first window. With the redesign's window and sizes the schematic runs at 0ea5655 flip no case and keep strike.restore_pct under 10% at every corner (S1 and S2).
     - fixed, in the sign-off run at ebd5c6b (S1 and S2)
   * - R4
     - t_write1_ps is always printed, and the cell is sized for a half-selected cell on a held bitline.
     - The wct_stuck_on fault (tests/faults/wct_stuck_on.patch), which holds WCT at VDD through every write of the write bench, and the half-select row. signoff's faults check caught it on write1_delay, and halfselect_errors was 0 at every corner, in the sign-off run at f421c85, with the first window and sizes. Since S3 a half-selected column floats during a write, and halfselect_errors keeps its held bitline as a read-stability margin, which is also the condition that catches this fault. In the redesign's schematic write run at 0ea5655 and in its sign-off run at ebd5c6b halfselect_errors was 0 at every corner.
     - fixed, and caught again on the redesign in the sign-off run at ebd5c6b (write1_delay 1,694 to 1,704 ps at all 11 corners)
   * - R5
     - On a strike bench the struck node is left out of the stress row while a junction holds it beyond the rail.
     - The strike bench prints strike.excursion_v and strike.excursion_ns, the furthest and the longest that a struck node stays beyond its rail after its strike (0.71 to 0.89 V over the corners in the redesign's schematic run at 0ea5655). The stress row itself has no bench yet.
     - hard11t:spec:device_stress*
   * - R6
     - tmax is 20 ps, the strike bench is compared once at 5 ps, and the budget counts the fault reruns.
     - The hold deck of the strike bench runs its short transient at a tmax of 20 ps, each read deck runs at the tmax that its comment gives with the comparison that allows it, and tests/test_strike.py::test_restore_error_agrees_with_a_5_ps_run compares a hold case with a run at 5 ps. The closing note of issue 13 gives the CI time with the strike bench and its two faults, and S4 found that the strikex bench did not fit beside it until its decks were split by onset. With it, CI took 2,848 s on 2 cores at c706ce5 and 2,478 s at 1820728 (doc/run_times.rst). The tile pattern is not built.
     - tile8x8:spec:pattern_errors*
   * - O1
     - The refresh also fires periodically, and the hold case waits a full t_ref before its read.
     - The 12 hold cases of the strike bench are struck 5 ns after another row's refresh and wait t_ref, 100 ns, for their read. The strike study (doc/strike_study.rst) measured strike.hold_flip_ns on the extracted cell of d5d5d18 at both window ends and all 11 corners: the only flip within 50 us was a2n_s0 at sf 125 C, 1,350.5 ns after the strike, and t_ref stays at 100 ns. The mismatch samples were not run.
     - virsel:cell:refresh_gen (the hold cases held in the sign-off run at ebd5c6b)
   * - O2
     - The refresh overlaps the wordline rise, M9 and M10 are sized for the strike current, and the late onsets count in row 1.
     - The 0.5 and 0.2 ns onsets of the strike bench count in row 1, with the refresh asserted 0.3 ns before the wordline (stim_lead_ps) and held past it. With the first window and sizes a negative strike on a2 of a stored 0 at 0.2 ns still flipped the cell in the sign-off run at f421c85. With the redesign's it did not flip on the schematic at 0ea5655 (S2). The refresh study's comparison of the two releases is not built.
     - virsel:study:refresh_levels (the late onsets held in the sign-off run at ebd5c6b)
   * - O3
     - The CI script builds with make before signoff run, and make signoff depends on the build.
     - CI on a clean clone with an empty HOME. The run for issue 2 built the layout with make, and signoff then passed drc, lvs and pex on it.
     - fixed
   * - O4
     - The struck node is left out of the stress row from t0 until its next refresh.
     - The strike bench prints each struck node's excursion beyond its rail and its length (strike.excursion_v, strike.excursion_ns), from t0 to the end of the transient that decides the case. The stress row has no bench yet.
     - hard11t:spec:device_stress*
   * - O5
     - The strike is written in (t - t0), and a test checks its charge against Q within 1%.
     - The strike source is written in (t - t0) (virsel/templates/strike.j2). tests/test_strike.py::test_delivered_charge_matches_q_early_and_late delivers Q within 1% at 0.3 ns and 60 ns into a run at a tmax of 20 ps, and within 0.2% with the hold transient's breakpoints and a tmax of 1 ns. Every run of the strike bench prints strike.charge_error_pct, the worst case against Q.
     - fixed

Second review
-------------

The second review (issue 9) found six cases by reading the plan. We probed cases 1 to 3 at tt, 27 C and 1.2 V on a 16-cell column with PWL refresh pulses at the first estimate of the levels (RF to 2.0 V, RFB to -1.05 V) and the sizes of that time. They were not rerun with the redesign. The decks, their commands and all their figures are described in Probes of the second review, and each figure below is given with the line its deck prints. Cases 4 to 6 concern parts that are not built, so they are given a rule and no probe.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 40

   * - case
     - in short
     - probe
     - rule
   * - 1
     - While a column is written, WCT has cut the pull-down of all its cells, and the refresh closes their loops. A strike on d of an unaccessed cell storing 0 is then copied into a1 and a2.
     - case1.sp flips the cell with the plan's timing (``case1.write.flip = 1``, d at 1.20 V at the end). The same strike before a read of row 0 in place of the write does not (``case1.read.flip = 0``), and neither does a write whose refresh comes after WCT has returned high (``case1.moved.flip = 0``, d back at 0.00 V 0.1 ns after WCT rises).
     - A written column is not refreshed while its WCT is low or for 500 ps after it rises. It gets one refresh from 500 to 1000 ps after WCT is back high, which starts while the written row's wordline is still high (V1 below). The other columns keep their refresh before the wordline. The refresh generator takes its column's WCT and gates its outputs with it (V2 below). The strikex bench strikes an unaccessed cell of the written column at WCT's fall, 0.2 ns before the write's wordline rise and at that rise, each once with a PERIODIC inside the write, which is 72 cases. The strikex bench (doc/benches.rst, Strikex bench) ran on the schematic at all 11 corners and both window ends (virsel.sim at 27a69c4): none of the 72 flipped; d of a cell struck on the written column crosses VDD/2 and comes back when WCT returns (least margin -1301.7 mV, ss_cold). With PWL refresh the cases with a PERIODIC see the same RF and RFB as those without. In the sign-off run within the CI run at c706ce5 (extracted cell, 11 corners, both window ends) none of the 72 flipped, so strike_flips_write_column is met at every corner, and d came back from -1267.0 mV (ss_cold, dp_s0_wc_wl0). The strikes take PWL refresh lines that follow the plan's timing, so the fix itself, the generator that gates RF and RFB with WCT, is still open under virsel:cell:refresh_gen. The generator is drawn (virsel/cells/refresh_gen.py, clean in DRC and LVS inside its tap ring) and gates its outputs with WCT, and the refresh bench's columns with PERIODIC at WCT's fall, inside the write, at WCT's rise and 250 ps after it, and with ACCESS 100 ps before WCT falls cover this case in the refresh bench's runs on the extracted generator at every corner on 25 December (doc/refresh_study.rst, The generator). No column started a refresh while WCT was low or within 500 ps of its rise, but a refresh running when WCT falls (PERIODIC held high) was still at 90% 500 ps later at every corner, so the own row refresh_lead_write_gate is unmet.
   * - 2
     - A write releases the refresh before d has settled, so a1 of a freshly written 1 stays high, and a strike before the next read flips the cell. Every strike case starts after a full access, which hides this.
     - case2.sp: after the write a1 holds 0.70 V (``case2.next.a1_after_write_v``), and the strike 1.0 ns before the next read flips the cell (``case2.next.flip = 1``, restore error 95%). After one full access a1 is at 0.29 V and the cell holds (``case2.accessed.flip = 0``). With the refresh after the write of case 1, a1 is at 0.24 V and the cell holds (``case2.refreshed.flip = 0``, restore error 5.9%).
     - The refresh after the write of case 1 also restores the written cell. The strikex bench strikes the cell just written, read next with no access between, at WCT's rise, 0.2 ns before the post-write refresh, at the wordline's fall, and 1.0, 0.5 and 0.2 ns before the next read's wordline, which is 72 cases. The restore error of the 1.0 ns onset is its own row. The strikex bench (doc/benches.rst, Strikex bench) ran on the schematic at all 11 corners and both window ends (virsel.sim at 27a69c4): none of the 72 flipped, the least margin was 12.5 mV (ss_hot) and the restore error at most 7.15% (tt_hot); in the sign-off run within the CI run at c706ce5 (extracted cell, 11 corners, both window ends) none flipped, the least margin was 26.1 mV (ss_cold, dn_s1_aw_wctr0) and the restore error at most 9.60% (ss_hot), so strike_flips_after_write and restore_error_after_write are met at every corner. The post-write refresh comes from PWL lines with the plan's timing, so the generator that makes it is still open under virsel:cell:refresh_gen. The generator's post-write refresh is measured by refresh.after_write_ps in the refresh bench's runs on the extracted generator at every corner on 25 December (doc/refresh_study.rst, The generator): it came 2,222 to 3,872 ps after WCT's rise against 500 to 1000 ps, so hard11t:spec:refresh_lead* stays open.
   * - 3
     - A cell whose wordline stays low is refreshed with its loop open, and no strike case puts a strike just before such a refresh.
     - case3.sp: a cell storing 1, written over a 0 and read, holds a1 at 0.29 V. A negative strike on d 0.2 ns before a periodic refresh flips it (``case3.d_neg.flip = 1``). Strikes on a2 (negative) and db (both signs) at that onset, and on d at the refresh's 50% rise, do not flip it. Only tt and the stored 1 were run.
     - The strikex bench strikes an unaccessed cell of the column on every legal node and polarity in both states, 1.0, 0.5 and 0.2 ns before a periodic refresh's 50% rise and at that rise, which is 48 cases. Each starts from a write that changes the data and one access, and each is followed by a read. The strikex bench runs at every corner and at both ends of the boost window, and not for every mismatch sample. The levers are the level at which the release leaves a1 in hold and the width of M3. The strikex bench (doc/benches.rst, Strikex bench) ran on the schematic at all 11 corners and both window ends (virsel.sim at 27a69c4): none of the 48 flipped, but a negative strike on d of a stored 1 took d past VDD/2 and back at ss_cold, ss_hot, fs_cold and fs_hot (least margin -107.8 mV, ss_cold), the same strike that is weakest among the strike bench's hold cases (22.3 mV for dn_s1_hold against 22.9 mV here at tt on the schematic). In the sign-off run within the CI run at c706ce5 (extracted cell, 11 corners, both window ends) none flipped and the least margin was 75.5 mV (ss_hot, dn_s1_nr_pr0p2), so strike_flips_near_refresh is met at every corner. The periodic refresh comes from PWL lines until the generator is built (virsel:cell:refresh_gen).
   * - 4
     - One STROBE input serves both the access refresh and the periodic refresh, and neither natural release is right for both.
     - not built yet
     - The refresh generator has separate ACCESS and PERIODIC inputs in place of STROBE, and it also takes WLSENSE and its column's WCT. An access refresh is released when WLSENSE shows the wordline above 90% of VDD. A periodic refresh is released on the falling edge of PERIODIC, which is at least 400 ps wide. On the columns that are not written, a PERIODIC that overlaps an ACCESS is released by WLSENSE and not by its own falling edge (V2 below). The refresh bench checks every release. The drawn generator has these inputs, and the refresh bench's read, short-ACCESS and PERIODIC columns cover this case in the refresh bench's runs on the extracted generator at every corner on 25 December (doc/refresh_study.rst, The generator). The access refresh was released after the wordline's 90% point at every corner (hold at least 1,049 ps), but the periodic release took 753 ps or more, or never came, against 500 ps, so hard11t:spec:refresh_hold* stays open with virsel:cell:refresh_gen.
   * - 5
     - The benches use the boost block's weakest levels (then 2.0 V and -1.05 V), but an unregulated pump rises towards 2.4 V when idle. The case estimates 1.51 V across M4 after the stronger release kick.
     - not built yet
     - The boost block holds VPP from 2.4 to 2.6 V and VNN from -1.7 to -1.5 V at every corner, by regulation, because the unregulated two-stage pump that these levels need drifts towards 3.6 V and -2.4 V when idle, beyond the thick oxide's 3.0 V (L1). The window was first VPP from 2.0 to 2.2 V and VNN from -1.25 to -1.05 V, and S1, S2 and L1 moved it. The low ends are judged during a refresh pulse with all 16 columns refreshing at once, and the high ends unloaded after settling. Each reservoir is sized for that pulse (V3 below). The stress, strike and retention benches run at both ends of the window. Not built yet, under virsel:cell:boost, hard11t:spec:vpp_level*, hard11t:spec:vnn_level* and hard11t:spec:device_stress*.
   * - 6
     - Sixteen cycles that alternate writes and reads give each cell one write and one read, in one data state.
     - not built yet
     - Each of the 16 cycles is a write of a full row followed by a read, over all rows with data that checks every cell in both states (a checkerboard, its inverse and a march over the rows). Four more cycles write a single column under a write mask, each followed by a read (V5 below). The pattern then has 40 accesses and lasts about 240 ns, with writes of about 2 ns and reads of about 4 ns, so the tile's budget must be measured when it is built. Not built yet, under virsel:cell:tile8x8 and tile8x8:spec:pattern_errors*.

Own rows of the second review
-----------------------------

The rows below are in the hard11t configuration beside the locked rows, except the last, which waits for the tile's configuration. Each name starts with the prefix of a locked pending row, so that row covers it until it passes. The strikex rows were met at every corner in the sign-off run within the CI run at c706ce5 (extracted cell, 11 corners, both window ends), and their pending rows are gone. Every row is checked at every corner. The limits of 500, 1000 and 400 ps and of the boost window are the plan's.

.. list-table::
   :header-rows: 1
   :widths: 24 26 10 40

   * - row
     - figure
     - limit
     - covered by
   * - strike_flips_write_column
     - strikex.flips_write_column
     - max 0
     - met at c706ce5
   * - refresh_lead_after_write
     - refresh.after_write_ps
     - 500 to 1000 ps
     - hard11t:spec:refresh_lead*
   * - refresh_hold_after_write
     - refresh.after_write_wl_ps
     - min 1 ps
     - hard11t:spec:refresh_hold*
   * - strike_flips_after_write
     - strikex.flips_after_write
     - max 0
     - met at c706ce5
   * - restore_error_after_write
     - strikex.restore_pct_after_write
     - max 10 %
     - met at c706ce5
   * - strike_flips_near_refresh
     - strikex.flips_near_refresh
     - max 0
     - met at c706ce5
   * - refresh_hold_periodic
     - refresh.periodic_release_ps
     - max 500 ps
     - hard11t:spec:refresh_hold*
   * - refresh_hold_periodic_width
     - refresh.periodic_width_ps
     - min 400 ps
     - hard11t:spec:refresh_hold*
   * - vpp_level_max
     - boost.vpp_max_v
     - max 2.6 V
     - hard11t:spec:vpp_level*
   * - vnn_level_max
     - boost.vnn_deepest_v
     - min -1.7 V
     - hard11t:spec:vnn_level*
   * - pattern_errors_coverage
     - pattern.cells_both_states
     - min 64
     - tile8x8:spec:pattern_errors* (proposed, no configuration yet)

The figures are defined as follows.

- strikex.flips_write_column counts flips of the unaccessed cells of a written column, struck on every legal node and polarity in both states at WCT's fall, 0.2 ns before the write's wordline rise and at that rise, each once with a PERIODIC inside the write.
- refresh.after_write_ps runs from the 50% rise of WCT to the 50% point of the first refresh that follows the fall of WCT. A refresh while WCT is low makes it negative.
- refresh.after_write_wl_ps runs from the post-write refresh at 90% of its swing to the 50% fall of the written row's wordline. A wordline that falls first makes it negative.
- strikex.flips_after_write counts flips of the cell just written, struck at the six onsets of case 2 and read next with no access between. strikex.restore_pct_after_write is the restore error of its 1.0 ns onset.
- strikex.flips_near_refresh counts the near-refresh cases of case 3.
- refresh.periodic_release_ps runs from the 50% fall of PERIODIC to the first release edge of RF or RFB at 50%. It is the window length when there is no release.
- refresh.periodic_width_ps is the time that RF and RFB spend beyond 90% of their swing in a periodic refresh, with PERIODIC at its least width.
- boost.vpp_max_v and boost.vnn_deepest_v are the unloaded levels after they have settled.
- pattern.cells_both_states counts the cells that the pattern writes and reads back in both states. The pattern bench also prints pattern.halfselect_accesses, the accesses in which a column was half-selected beside a written one.

The configuration has taken the redesign's window since 50ddc91: vpp_level at least 2.4 V and vnn_level at most -1.5 V under load, and vpp_level_max at most 2.6 V and vnn_level_max at least -1.7 V unloaded. Until then these four rows held the first window's 2.0 V, -1.05 V, 2.2 V and -1.25 V.

The three case sets add 72, 72 and 48 cases, 192 in all. The write-row set of S3 adds 36 more under its own row strike_flips_write_row. The four sets hold 228 cases at each corner and each end of the boost window, so 5,016 strike transients for 11 corners. They run in the strikex bench and not for every mismatch sample.

Review of the revised plan
--------------------------

After the plan took the fixes above, one reviewer read its revised parts against the specification and worked the commonest sequences first. V1 and V2 come from that reviewer's short transients at tt on a 16-cell column with PWL refresh at 2.0 and -1.05 V, the low ends of the first window, and V3 to V5 from arithmetic on the plan's own figures. The review's decks are not in this project. V1 was rebuilt from its description as doc/probes/v1.sp (the probes' README, V1), which gave the same flips, and the other figures below are the review's. We rate a finding high when a single strike or an ordinary sequence loses data or leaves the design outside its limits in silicon, and medium when only the verification would miss or drop something.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 19 15

   * - finding
     - failing case
     - severity
     - fix in the design
     - shown by
     - status
   * - V1
     - Row 0 is written with 1 over a 0. Its wordline falls at 12.5 ns, WCT rises at 12.7 ns and the post-write refresh comes at 13.2 ns. In that wait a1 stands at 0.63 to 0.70 V, and a -20 fC strike on d at 12.7 or 13.0 ns flips the cell (M1 = 0.9 um, M2 = M3 = 0.5 um). The refresh then completes the upset. The mirror case, written with 0 and struck with +20 fC at 13.0 ns, flips too. None of the three case sets of the second review struck in this wait.
     - high
     - The post-write refresh starts 500 to 1000 ps after WCT rises, while the written row's wordline is still high, and the wordline falls only after RF and RFB have passed 90% of their swing. The refresh is released after the wordline has fallen, which left a1 at 0.22 to 0.24 V in the review's run. The after-write case set gains onsets at WCT's rise, 0.2 ns before the post-write refresh and at the wordline's fall.
     - The after-write cases of the strikex bench at every corner, refresh_lead_after_write (500 to 1000 ps) and refresh_hold_after_write (above zero).
     - The after-write cases are met in the sign-off run within the CI run at c706ce5 (extracted cell, 11 corners, both window ends): none of the 72 flipped, the least margin was 26.1 mV (ss_cold) and the restore error 9.60% (ss_hot). doc/probes/v1.sp rebuilds the review's deck, and tests/test_strikex.py::test_after_write_cases_flip_as_the_v1_probe runs the bench's after-write deck with V1's timing and levels, which gives the probe's flips. The generator's post-write refresh is covered by refresh.after_write_ps and refresh.after_write_wl_ps in the refresh bench's runs on the extracted generator at every corner on 25 December (doc/refresh_study.rst, The generator). The written row's wordline fell after the refresh was at 90% at nine corners and before it at ss_cold and ss_hot, and the refresh came 2,222 to 3,872 ps after WCT's rise, so hard11t:spec:refresh_lead*, hard11t:spec:refresh_hold* and virsel:cell:refresh_gen stay open.
   * - V2
     - The generator of the second review ignored ACCESS while WCT was low, but not PERIODIC. A 400 ps periodic pulse inside the write, with +20 fC on d 0.2 ns before it, flipped an unaccessed cell storing 0 at both size sets that the review tried. A refresh already running when WCT falls does the same.
     - high
     - The generator gates its outputs and not its inputs. RF stays at 0 and RFB at VDD while WCT is low and for 500 ps after it rises, a refresh that is running when WCT falls is ended, and the post-write refresh serves any request that came in the meantime. On the other columns a PERIODIC that overlaps an ACCESS is released by WLSENSE.
     - The refresh bench with PERIODIC at WCT's fall, inside the write, at WCT's rise and 250 ps after it, and with ACCESS 100 ps before WCT falls. The write-column cases of the strikex bench, each run once with a PERIODIC inside the write.
     - The write-column cases are met in the sign-off run within the CI run at c706ce5 (extracted cell, 11 corners, both window ends) (none of the 72 flipped). With PWL refresh lines the 36 with a PERIODIC inside the write see the same stimuli as their twins and are decided by their twins' columns, so they test V2 only once the generator drives the lines. The generator gates its outputs with WCT, and the refresh bench's columns with PERIODIC round the write and with ACCESS 100 ps before WCT falls cover V2 in the refresh bench's runs on the extracted generator at every corner on 25 December (doc/refresh_study.rst, The generator): no refresh started while WCT was low, but a running refresh took longer than 500 ps to release and at ss_hot 9 columns misordered their releases (refresh_hold_release_order), so V2 stays open under virsel:cell:refresh_gen, hard11t:spec:refresh_lead* and hard11t:spec:refresh_hold*. The strikex cases still run on PWL lines.
   * - V3
     - Every column refreshes at once, faster than the pump can refill, so the reservoir alone supplies the pulse. Sixteen refresh lines of about 22 fF hold 352 fF. Shared with a 1 pF reservoir, VPP falls from 2.0 V to 2.0 x 1 / 1.352 = 1.48 V, and VNN rises from -1.05 V to (-1.05 + 0.352 x 1.2) / 1.352 = -0.46 V, because each RFB line starts at VDD. The cell benches take ideal sources, so no bench would have shown it.
     - high
     - Each reservoir holds the pulse's charge within the allowed droop of 0.2 V. For the first window that was about 4.2 pF a rail. With the redesign's M8 and M5 a column's RF line carries about 47 fF and its RFB line about 29 fF (gate areas and wire, until the extracted figure replaces them), so 16 columns need about 10 pF on VPP (2.6 V swing) and 7 pF on VNN (2.9 V swing), about 6,500 and 4,700 um2 of MIM at 1.5 fF/um2. The low ends of the window are judged during the pulse and the high ends unloaded.
     - The boost bench with 16 column loads at every corner, printing the extremes during the pulse, compared once with this hand calculation.
     - not built yet, under virsel:cell:boost, hard11t:spec:vpp_level* and hard11t:spec:vnn_level*. P5 below sizes the reservoirs on the second step of the drive, about 5.3 pF on VPP and 3.9 pF on VNN.
   * - V4
     - Recounted, the strike campaign holds the 48 main cases at 11 corners, both window ends and 40 samples, the 192 cases of the new sets, the 6T peer and the m8_narrow faults. Each case needs its own write and read, so it costs at least 5 ns of a 16-cell column, which ran at 0.23 s per ns. That is about 150 core-minutes, against about 110 for all simulation on 2 cores within the hour.
     - medium
     - The new sets move to the strikex bench, which runs at corners and window ends but not per sample. The levers are, in this order, several unaccessed cells struck in one window, a reduced column checked against the full one, a larger tmax after the strike has ended, and solver options measured against the default. No case, corner, sample or window end is dropped.
     - The seconds per case of each new bench and the 2-core time of every configuration, in the closing note of the issue that adds the bench. The strike bench runs its 96 cases on reduced columns in four decks, one for the hold cases and one for each onset before a read, with a larger step in the hold transient and the KLU solver (doc/benches.rst and doc/run_times.rst), and tests/test_strike.py::test_reduced_batched_decks_agree_with_full_columns checks it against one full 16-cell column per case at tt, and tests/test_strikerun.py against one deck of both groups.
     - The strike bench is four decks and the strikex bench sixteen, one for each onset (doc/run_times.rst gives what each split saved and how far the figures moved). The strikex bench has been in the configuration since 40cf3d3, and the CI run at c706ce5 took 2,848 s on 2 cores with it: the tests 342 s, the spec check 2,094 s and the faults check 401 s. hard11t's simulation in that run came to about 76 core-minutes (the spec check on 2 cores, the faults check one ngspice at a time), more than the plan's 65, so the benches still to come need savings of their own.
   * - V5
     - To write all 64 cells in both states within 16 cycles, every write covers all 8 columns. No generator then runs beside one whose WCT is low, and the tile never shows a half-selected cell.
     - medium
     - Four more cycles write a single column under a write mask, each followed by a read, and one PERIODIC lands inside such a write. The pattern bench prints pattern.halfselect_accesses beside pattern.errors.
     - A tile fault that holds one column's WCT high through its writes, which must make pattern.errors non-zero.
     - not built yet, under virsel:cell:tile8x8, tile8x8:spec:pattern_errors* and tile8x8:faults:*

Other findings of the probes
----------------------------

- A write of 0 over a stored 1 failed at tt with the first sizes. d did not fall below 0.61 V against M3 (``write0.planned.written = 0``, write0.sp), and it failed as well when the refresh came after the write (``write0.moved.written = 0``). With M1 at 0.9 um and M2 and M3 at 0.5 um both writes complete, and the write rows hold at every corner (the sizing record gives the trials), as they do with the redesign's sizes on the schematic at 0ea5655.
- During that write a1 falls to -0.39 V, which puts 1.59 V from the gate of M3 to its source at VDD (``write0.planned.m3_gate_source_max_v``), beyond the 1.5 V of thin oxide. With M1 at 0.9 um and M2 and M3 at 0.5 um it is 1.61 V. Both figures were taken with RFB at -1.05 V and M5 at 0.3 um, and the probe has not been rerun with the redesign. Open under hard11t:spec:device_stress*.
- After a write and one access, a1 of a cell storing 1 holds 0.29 V in hold (``case3.d_neg.a1_at_onset_v``), and with a write of the data already stored it holds 0.08 V (the case 3 deck as committed in 06e54bb, run on the schematic of 484c484). A bench that starts from .ic, or from a write that does not change the data, therefore starts from a better state than the array reaches. Every strike case should start from a write that changes the data.

Review after the strike bench
-----------------------------

The sign-off run at f421c85 left rows 1 and 2 unmet with the first window and sizes. The review that followed reran the strike deck on the schematic with other boost levels and sizes, in its own copy of the project at b0f8938, and probed single cells in scratch decks. Those runs are the review's and were not repeated here, so the figures in the failing cases are its own unless a row names a run of this project. The project's own runs for S1 to S3 are the redesign's schematic runs at 0ea5655 (Redesign, above). No limit, corner, sample count or planted fault was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 27 27 23 18

   * - finding
     - failing case
     - fix in the design
     - shown by
     - status
   * - S1
     - A positive strike on a1 of a cell storing 1, 1.0 ns before the read's wordline (a1p_s1_1). With VNN at -1.05 V the sign-off run left a1 up to 34.3% of VDD above 0 V at the wordline's rise (ss_hot). M5 sits in the n-well at VDD, so as it pulls a1 down its threshold rises, and a1 settles towards VNN plus that raised threshold. The n-well can't be biased lower, because a1 and db reach VDD on p+ diffusion in it. In the review's single-cell probes at tt a longer lead helped little (15.9% with a 0.3 ns lead, 13.9% with 0.6 ns), while VNN at -1.5 V gave 0.8%.
     - VNN moves to the window -1.7 to -1.5 V and M5 to 0.6/0.40 um. The review first took VNN from -1.8 to -1.6 V, and L1 raised the deep end to -1.7 V, which the review measured with the same restore error. With M5 left at 0.3 um and VNN down to -1.5 V the review's strike runs gave 9.7% at ss_hot, which leaves almost no margin to the 10% limit.
     - The strike bench on the schematic of sizes/trials/redesign.json at 0ea5655 kept strike.restore_pct under 10% at every corner and both ends, with 7.23% at worst (ff_hot, low end). The locked rows restore_error and restore_error_mc are judged on the extracted cell in the redesign's sign-off run.
     - Fixed. The sign-off run at ebd5c6b (extracted cell, 11 corners and 40 samples) met restore_error with 9.67% at worst (ss_hot, a1p_s0_1 at the low end of the window) and restore_error_mc with 9.32% (tt, sample 23). The worst case is now a cell storing 0, whose a2 ends short of VDD through M8, and the margin to the 10% limit is 0.33 point.
   * - S2
     - A negative strike on a2 of a cell storing 0, 0.2 ns before the read's wordline (a2n_s0_0p2). The refresh has already joined a2 to db through M8 when the strike starts, and M8 can't carry the strike current from db (41 uA still flows at the rise). In the review's probes a2 had fallen to 0.45 to 0.73 V at the rise at the hot corners, so M4 could not hold d against M1 and M2 from the precharged bitline, and the read completed the upset. With the first window the case flipped in the sign-off run, and at 10 of 11 corners at the low end in the schematic trial of sizes/default.json at eddc05c (sizing record, Strike cases).
     - VPP moves to the window 2.4 to 2.6 V, M8 to 1.0/0.45 um, and M4, M11, M7 and M10 to 1.2 um, so M8, M7 and M10 bring a2 back sooner and M4 with M11 holds d harder against the bitline. In the review's runs VPP from 2.6 to 2.8 V with the nmos row left at 0.9 um still flipped at ss_hot.
     - The strike bench on the schematic at 0ea5655 flipped no case at any corner at either end. The locked rows strike_flips and strike_flips_mc, and the m8_narrow faults, are judged in the redesign's sign-off run. In the review's probes M8 at 0.3 um on the new design flipped this case at the four corners tried but left the restore error at 9.3 to 9.9%, so m8_narrow_restore may need a longer M8 as well, which its patch must say plainly.
     - Fixed. The sign-off run at ebd5c6b met strike_flips (0 at every corner and both window ends) and strike_flips_mc (0 in every sample), and its faults check caught m8_narrow_flips (a flip at 8 of 11 corners) and m8_narrow_restore (restore_error 11.8 to 12.4% at all 11 corners) with M8 at 0.3/0.50 um.
   * - S3
     - The strike of S2 on a half-selected cell of the row being written, whose bitline the plan then held at VDD by its precharge through the write. In the review's single-cell probe it flipped at ss_hot and sf_hot even with VPP at 2.6 V, M8 at 1.4 um and M4 and M11 at 1.8 um. No case set struck a half-selected cell.
     - A half-selected column is precharged and then left floating, as in a read, and the same strike then held at the five corners that the review tried with the sizes of S2. A fourth strikex set (write row, 36 cases) strikes half-selected cells 1.0, 0.5 and 0.2 ns before the write's wordline rise, under the own row strike_flips_write_row. halfselect_errors keeps its held bitline, without a strike, as a read-stability margin, which is also what catches the wct_stuck_on fault (R4).
     - The write bench at 0ea5655 has two more half-selected columns, f0 and f1, on floating bitlines beside h0 and h1 on held ones. On the schematic with the redesign's sizes halfselect_errors and halfselect_float_errors were both 0 at every corner, but that run has no strike. The strike is covered by the write-row set of the strikex bench at every corner and both window ends: on the schematic (virsel.sim at 27a69c4) none of its 36 cases flipped, least margin -107.8 mV (ss_cold), and in the sign-off run within the CI run at c706ce5 (extracted cell, 11 corners, both window ends) none flipped, least margin 75.6 mV (ss_hot, dn_s1_wr_wl1).
     - Fixed. strike_flips_write_row has been an own row of the configuration since 27a69c4 and has been judged since the strikex bench entered it at 40cf3d3; it was 0 at every corner and both window ends in the sign-off run at c706ce5. halfselect_float_errors is an own row of the configuration since 50ddc91 and was 0 at every corner in the same run.
   * - S4
     - With the write, read and strike benches the CI run at 8be8181 took 2,870 s on 2 cores, of which signoff took 2,644 s (the plan, Budgets). The strikex bench, now 228 cases at two window ends, would add about 50 core-minutes at the strike bench's 0.6 s a case, which takes the CI past its hour.
     - Before strikex joins the configuration, its issue measures where the strike bench's time goes (the short and hold transients, and the columns per deck) and gains it back with the levers of the plan's Budgets, in their order. No case, corner, sample or window end is dropped.
     - The 2-core CI time in the closing note of every issue that adds a bench. The redesign's runs at 0ea5655 are runs of virsel.sim outside CI and give no CI time.
     - Fixed within the hour, not within the plan's share. The strike bench's split into two decks gained back 41% of its time, and CI on 2 cores went from 4,129 s at 042db53 to 2,119 s at 1b298fd. With the strikex bench of four decks CI took 3,510 s (2c1d3be, branch strikex-config), too close to keep. The split by onset (40cf3d3) and the written column's decks with a PERIODIC folded into their twins (d793ef1) took the strikex bench from 212 s a corner (sign-off run on the tree of 6cc8936) to 143 s (CI run at c706ce5), the write bench in two decks (62b1c10) shortened each write run, and CI with the strikex bench in the configuration took 2,848 s at c706ce5. hard11t's simulation in that run came to about 76 core-minutes against the plan's 65, and the same decks ran up to 40% slower in another run on this machine.

The review also drew eight size mutants with seed 20261223, each with one device at the kit's minimum width, at twice its length or at three times its width. All eight held the write and read rows at tt, ss_cold, ff_hot and sf_hot, because those rows have wide margins. On the redesigned cell the strike bench caught M8 at 0.3 um (row 1) and let M2 at 0.15 um, M6 at 0.15 um, M5 at 0.3 um and M11 at twice its length through. These were the review's runs and were not repeated here. We keep the draw as a score, not a gate, and draw again with a new seed at each review.

Review of the redesign at limits
--------------------------------

The redesigned plan was then read for failures at limits, errors and mode changes, with a few single-cell probes at the redesigned sizes. The figures in the failing cases come from those probes, which were not repeated here. We read the limits of L1 in the kit's model cards (sg13g2_moshv_parm.lib and sg13g2_moslv_parm.lib). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 27 27 23 18

   * - finding
     - failing case
     - fix in the design
     - shown by
     - status
   * - L1
     - VNN at -1.8 V, the deep end that S1 first took. The thick-oxide model cards give VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX of 3.0 V, below the 3.3 V that the plan had taken from the file header. In the review's probes M5's gate stood exactly 3.0 V from its n-well, and 3.04 to 3.05 V from a1 during its own access refresh at seven corners.
     - The stress row holds thick-oxide devices to 3.0 V on every terminal pair and thin-oxide devices to 1.5 V, below the 1.6 V of their cards. The thick-oxide cards give VDB_MAX and VSB_MAX of only 1.6 V, but the process specification rates the thick oxide for a 3.3 V supply and gives 12 V of junction breakdown, so thick-oxide junctions to the body are held to 3.0 V as well, and the stress row says so. VNN's deep end moves to -1.7 V, which leaves M5's gate 2.9 V from its n-well.
     - device_stress at both window ends in every bench, with M5's gate pairs printed, which is not built. The strike bench at 0ea5655 runs its high end at VNN -1.7 V, where the restore error was below the low end's at every corner, so row 2 is set by the low end, which L1 does not move.
     - Open under hard11t:spec:device_stress*. The configuration's own window rows follow the new window since 50ddc91 (vnn_level_max at least -1.7 V).
   * - L2
     - A cell storing 0 on a column whose refresh is released for another row, at VPP 2.6 V and VNN -1.8 V with the 0.2 ns release edges that the benches then used. The wider M5 couples the release into a1, and in the review's probes M3's gate-to-drain voltage peaked at 1.50 to 1.53 V at six corners. At ss_cold a1 still stood at 1.48 V 100 ns later. The kick hardly moved with VNN, so it comes from M5's width.
     - The refresh generator releases RF and RFB over at least 0.5 ns, which left 1.41 to 1.42 V at ss in the same probes. The benches' PWL release edges are 0.5 ns from 0ea5655, in a cycle of 2.8 ns.
     - device_stress over the 15 unaccessed cells of every 16-cell bench, which is not built. With the 0.5 ns edges the write and read benches at 0ea5655 lost no unaccessed cell at any corner, and each bench's stim_hold_ps stayed positive, so the release still follows the wordline's 90% point. That shows the slower edge costs no data or timing, and it does not measure the stress.
     - Open under hard11t:spec:device_stress* and virsel:cell:refresh_gen.
   * - L3
     - A cell with a1 and a2 floating and BL at VDD, solved at DC as the long-hold state. At ss_cold both data states settle at d = 0.30 V, because gate tunnelling in M3 outruns the off current of M5 and M6, and the redesign's sizes do the same. A 20 us transient from the kicked states held both states, with a1 of the stored 1 at 0.35 V, so the DC solution is a state that no refresh interval reaches.
     - leak.retention_flips is taken from a transient that starts from the kicked states and runs for ten refresh intervals with no refresh, at every corner. The DC solution is printed for the study and gates nothing. The same probe measured 156 pA of leakage at tt.
     - retention_flips at every corner from the leak bench, which is not built.
     - Open under hard11t:spec:retention_flips* and hard11t:spec:leakage*. The configuration's retention_flips row still describes DC solutions, and it changes with the leak bench.
   * - L4
     - Every access refreshes all 16 columns, which draws about 2.0 pC from VPP and 1.4 pC from VNN, 0.72 and 0.52 mA at a 2.7 ns cycle. A two-stage pump holds 2.4 V and -1.5 V under that load only with an output resistance below about 1.7 kOhm. That needs flying capacitors of about 12 pF a stage at 100 MHz, which the plan had not counted.
     - The refresh generator drives each line in two steps, first to VDD (RF) or VSS (RFB) from the rails and then to VPP or VNN from the boost block, which about halves the pump's charge per access. The pump is sized for the average current at the shortest access cycle, and its flying capacitors count in the boost block's area.
     - vpp_level and vnn_level under the load of 16 columns refreshing every cycle at the shortest cycle, and the boost block's area in its closing note. Neither is built, and the cell benches take VPP and VNN as ideal sources.
     - Open under virsel:cell:boost, virsel:cell:refresh_gen, hard11t:spec:vpp_level* and hard11t:spec:vnn_level*.

Review of the periphery against the measured cell
-------------------------------------------------

Before the refresh generator, the boost block and the tile are drawn, their plan was read against the margins that the cell keeps in sign-off and against the budgets. Those margins are thin: the restore error reached 9.67% against its 10% limit and the least strikex margin was 26.1 mV after a write, both in the sign-off run at c706ce5 (the datasheet). The review also probed the schematic strike decks with PWL refresh lines shaped like a generator's two-step drive. The probes ran on the schematic, whose worst restore error at ss_hot is 7.09%, and the review takes the shifts that they showed to carry over to the extracted cell. Each probe deck was read against the committed deck and its log. The probes are not in this project and none was rerun here, so the figures in the failing cases are the review's. We rate the findings as in the review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 19 15

   * - finding
     - failing case
     - severity
     - fix in the design
     - shown by
     - status
   * - P1
     - refresh_lead took RF and RFB at 50% of their swing against the wordline's 50% rise, at least 200 ps. With the two-step drive RF's 50% point at the low end of the window is VDD, where the first step ends, so the row saw only the first step. In the review's probe a generator whose first step took 100 ps and ended 200 ps before the wordline, followed by a second step of 200 ps, passed the row, while the restore error of the strike read deck rose from 6.71 to 10.33% at tt and from 7.09 to 14.81% at ss_hot.
     - high
     - refresh_lead takes RF and RFB at 90% of their full swing, to VPP and to VNN, and requires at least 300 ps before the wordline's 50% rise. That is below the least lead at 90% that the cell benches' PWL lines give over the corners (about 340 ps), so the present benches keep their timing. Once the generator is drawn the cell benches run on it, so that row 2 is judged on its real edges.
     - refresh.lead_ps from the refresh bench at every corner, and rows 1 and 2 with the generator in the cell benches.
     - The row in signoff/hard11t.toml takes the 90% point and 300 ps since issue 33. It stays open under hard11t:spec:refresh_lead* until the refresh bench exists (issue 26), and issue 26 also runs rows 1 and 2 with the generator in the cell benches (virsel:cell:refresh_gen).
   * - P2
     - Rows 1 to 15 of a reduced column kept only M1 and M2, so its RF and RFB carried a single M8 or M5 gate, about 3 fF, against about 47 and 29 fF on the lines of a real column. A generator would see a sixteenth of its load and switch far faster than in the array. In the review's probe at ss_hot a second step slowed from 100 to 300 ps raised the worst restore error from 7.09 to 7.28%, more than half of the 0.33 point that the extracted cell leaves to the limit. The check of reduced against full columns allowed 1% of VDD and ran at tt only.
     - medium
     - Every reduced column carries the gates of M8, M5 and M11 of rows 1 to 15 on RF, RFB and WCT, each as one kit device 15 times as wide, so that every buffer, and later every generator, drives the load of full columns. The check of reduced against full columns holds restore errors within 0.05 points of VDD at tt in CI, and runs once at ss_hot outside CI.
     - The comparison of reduced against full columns in tests/test_strike.py at tt in every CI run, and its run at ss_hot, recorded in doc/benches.rst (Checks of the reduced decks).
     - Fixed in the decks and the test in issue 33 (commit 8bd98f5), and tests/test_loads.py holds the loads in every committed deck. The reduced decks lay within 0.041 points of VDD of the full columns at tt and within 0.042 at ss_hot, against the bound of 0.05 (doc/benches.rst, Checks of the reduced decks).
   * - P3
     - The thinnest strikex case is a negative strike on d of a stored 1 at WCT's rise, while d leans on the floating bitline. In the review's runs of the strikex after-write deck at ss_cold its margin was +31.9 mV with 16 cells on the bitline and -93.6 mV with 8, where d crossed VDD/2 and came back. The tile's bitlines carry 8 cells, and its pattern struck only between cycles, so it would never try this window.
     - medium
     - The tile's pattern also strikes some writes inside the cycle, on the cell just written, at WCT's rise and before its post-write refresh, with d pulled towards the other rail. The after-write and write-row sets run once with 8-cell columns in the crossing runs outside CI, which print their margins beside the 16-cell ones.
     - pattern.errors on the tile, and the 8-cell strikex margins of the crossing runs.
     - Open under tile8x8:spec:pattern_errors* and virsel:study:crossings, for the tile's issue (the plan, Order of work, item 8) and the crossing runs (item 10).
   * - P4
     - On the seconds that each run measures, hard11t costs about 70 core-minutes with its faults, not the 66 that the plan had booked. The written column's three decks with a PERIODIC need columns of their own again once the generator drives the lines, about 4.5 core-minutes more. With the 15 core-minutes that the plan forecasts for the benches still to come and the tile at its share, CI reaches about 61 minutes on 2 cores, and about 80 with the tile at its probe's rate and the masked-write bench counted for its row and for its fault.
     - medium
     - The tile's share books the pattern and the masked-write bench twice, for its row and for the tile's fault, about 134 ns of 8x8 simulation a corner, and the masked cycles are no longer repeated inside the pattern. The cell benches' savings are measured before the tile, because the tile's share is what they leave. A repair issue takes the tmax lever and leaner tests first.
     - The 2-core CI time on a clean clone in the closing note of every issue.
     - Open. Issue 33 took the strike read decks to 40 ps and spread the tests over the cores, but the full-column gate loads of P2 cost 3% to 8% of each strike deck, and the strikex decks stayed at 20 ps because their comparison cost the tests what the step saved. Run side by side on the same host, CI took 3,325 s at 37c5116 against 3,397 s at 1820728, 72 s less (doc/run_times.rst). The time that the tile and the benches still to come need is not found yet.
   * - P5
     - The reservoirs were sized on the full swing, 16 x 47 fF x 2.6 V / 0.2 V, or about 10 pF on VPP. With the two-step drive a reservoir supplies only the second step, from VDD to VPP, which needs 16 x 47 fF x 1.4 V / 0.2 V = 5.3 pF, and from VSS to VNN, which needs 16 x 29 fF x 1.7 V / 0.2 V = 3.9 pF. Either the reservoirs are twice too large, about 5,100 um2 of MIM too many and close to the area of a 16x16 array, or the pump's halved charge depends on a first step that has finished, which no row checks.
     - medium
     - The reservoirs and the pump are both sized on the second step's charge, about 5.3 and 3.9 pF and about 0.4 and 0.3 mA at a 2.8 ns cycle. The refresh bench prints refresh.step1_pct, the share of the first step's swing that RF and RFB have reached when the second step starts, and the own row refresh_step1 holds it at 90% or more at every corner.
     - refresh_step1, vpp_level and vnn_level at every corner.
     - refresh.step1_pct and the row refresh_step1 (at least 90%) are in the configuration since issue 33 and stay pending until the refresh bench exists (issue 26). The reservoirs are sized on the second step in issue 27, under virsel:cell:boost.

One probe of the review found no fault. With the post-write refresh moved from 592 to 992 ps after WCT's rise in the after-write deck at ss_cold, every after-write case came out the same (least margin 31.9 mV), so the window of 500 to 1000 ps in refresh_lead_after_write holds for that set.

Findings of the strike study
----------------------------

The strike study of issue 25 (doc/strike_study.rst) scanned the onsets around a read and a periodic refresh in 50 ps steps on the extracted cell of d5d5d18 at tt and ss_hot. It found one case that no row covers.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 19 15

   * - finding
     - failing case
     - severity
     - fix in the design
     - shown by
     - status
   * - W1
     - -20 fC on a2 of a stored 0 flips the cell at ss_hot when it is struck from 0.10 ns before to 0.10 ns after the read's wordline 50% rise (8 flips over 5 onsets and both window ends). Row 1's latest locked onset, 0.2 ns before the rise, holds with 200.5 mV at the low end, and at tt the least margin of the scan is 149.2 mV at the rise. The refresh has joined a2 to db through M8 and the wordline joins it through M7 as the strike peaks, so db and a2 are pulled down together while the bitline raises d through M1 and M2 against a pull-down that a2 has turned off. It is S2 moved later.
     - high
     - Not fixed. A stronger db inverter (M9, already at the floorplan's limit) or a stronger pull-down path (M4 and M11) would carry the strike current, weighed against the write delays and the area. No row, onset or limit changes.
     - tests/test_window.py at ss_hot on the schematic, where the same case flips at 0.05 ns before the rise at both window ends, and the study's access scan at ss_hot.
     - Open, listed as virsel:miss:strike_window_a2n_s0.
   * - W2
     - The documents gave rows 1 and 2 without their onsets or wordline driver, W1 at ss_hot alone, and device_stress only as unbuilt. Later scans flip W1 at ss_cold and sf_hot too.
     - medium
     - Documents corrected.
     - Four window tables.
     - Fixed
