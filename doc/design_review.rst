Design review
=============

The hard11t cell has a schematic netlist, rendered from the sizes file, and a layout drawn from the same sizes. Its refresh devices are thick-oxide (M5 sg13_hv_pmos, M8 sg13_hv_nmos), and the db inverter is widened as the first review asked (M9 1.0 um in two fingers, M10 0.9 um). The layout is clean in the kit's DRC and matches the schematic in LVS, and the CI script builds it before it signs off. A 3x3 mirrored array is also clean in the kit's DRC at both ends of every size range that the floorplan holds, which is where the sizer will search. The write and read benches run on 16-cell columns at every corner and on 40 mismatch samples, and the strike bench runs the 48 main cases at both ends of the boost window on the same corners and samples. The strikex, leakage and refresh benches, the refresh generator, the boost block and the tile are not built yet, so most fixes below are still open items. Each open item is named by its row in the pending list.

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
     - VPP and VNN come from a shared boost block that holds them in a window (VPP from 2.0 to 2.2 V, VNN from -1.25 to -1.05 V) with a reservoir of about 4.2 pF on each, and the refresh devices are thick-oxide.
     - The thick-oxide M5 and M8 are checked by tests/test_netlist.py::test_devices against the device table, and a thin M5 is refused by tests/test_sizes.py::test_load_refuses (thin_m5). Both passed when we ran tests/test_netlist.py and tests/test_sizes.py for this review (12 passed). The levels need the boost bench with 16 column loads and the refresh study.
     - virsel:cell:boost, hard11t:spec:vpp_level*, hard11t:spec:vnn_level*, hard11t:spec:boost_startup*, virsel:study:refresh_levels
   * - R3
     - Row 2 takes the 24 cases whose charge is delivered by the wordline rise, the late onsets count in row 1, and M9 and M10 are sized for the strike current.
     - The strike bench prints strike.restore_pct over the 24 hold and 1.0 ns cases, strike.restore_pct_late over the 24 others, and the flips of all 48 (benches/strike.sp, described in the README's Strike bench). In the sign-off run cited on the datasheet's first page the late onsets flip one case, a negative strike on a2 of a stored 0 at 0.2 ns, and row 2 fails on a positive strike on a1 of a stored 1 at 1.0 ns. The sizing record (Strike cases) gives the sizes tried.
     - open, under hard11t:spec:restore_error* and hard11t:spec:strike_flips*
   * - R4
     - t_write1_ps is always printed, and the cell is sized for a half-selected cell on a held bitline.
     - The wct_stuck_on fault (tests/faults/wct_stuck_on.patch), which holds WCT at VDD through every write of the write bench, and the half-select row. signoff's faults check caught it on write1_delay, and halfselect_errors was 0 at every corner, in the sign-off run cited on the datasheet's first page.
     - fixed
   * - R5
     - On a strike bench the struck node is left out of the stress row while a junction holds it beyond the rail.
     - The strike bench prints strike.excursion_v and strike.excursion_ns, the furthest and the longest that a struck node stays beyond its rail after its strike. The stress row itself has no bench yet.
     - hard11t:spec:device_stress*
   * - R6
     - tmax is 20 ps, the strike bench is compared once at 5 ps, and the budget counts the fault reruns.
     - The short transient of the strike bench runs at a tmax of 20 ps, and tests/test_strike.py::test_restore_error_agrees_with_a_5_ps_run compares a hold case with a run at 5 ps. The closing note of issue 13 gives the CI time with the strike bench and its two faults. The tile pattern is not built.
     - tile8x8:spec:pattern_errors*
   * - O1
     - The refresh also fires periodically, and the hold case waits a full t_ref before its read.
     - The 12 hold cases of the strike bench are struck 5 ns after another row's refresh and wait 100 ns, the refresh interval that the bench takes until the strike study sets t_ref, for their read. strike.hold_flip_ns and the strike study are not built.
     - hard11t:spec:strike_flips*, virsel:cell:refresh_gen
   * - O2
     - The refresh overlaps the wordline rise, M9 and M10 are sized for the strike current, and the late onsets count in row 1.
     - The 0.5 and 0.2 ns onsets of the strike bench count in row 1, with the refresh asserted 0.3 ns before the wordline (stim_lead_ps) and held past it. A negative strike on a2 of a stored 0 at 0.2 ns still flips the cell. The refresh study's comparison of the two releases is not built.
     - hard11t:spec:strike_flips*, virsel:study:refresh_levels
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

The second review (issue 9) found six cases by reading the plan. We probed cases 1 to 3 at tt, 27 C and 1.2 V on a 16-cell column with PWL refresh pulses. The decks, their commands and all their figures are described in Probes of the second review, and each figure below is given with the line its deck prints. Cases 4 to 6 concern parts that are not built, so they are given a rule and no probe.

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
     - A written column is not refreshed while its WCT is low or for 500 ps after it rises. It gets one refresh from 500 to 1000 ps after WCT is back high, which starts while the written row's wordline is still high (V1 below). The other columns keep their refresh before the wordline. The refresh generator takes its column's WCT and gates its outputs with it (V2 below). The strikex bench strikes an unaccessed cell of the written column at WCT's fall, 0.2 ns before the write's wordline rise and at that rise, each once with a PERIODIC inside the write, which is 72 cases. Still open, under hard11t:spec:strike_flips* and virsel:cell:refresh_gen.
   * - 2
     - A write releases the refresh before d has settled, so a1 of a freshly written 1 stays high, and a strike before the next read flips the cell. Every strike case starts after a full access, which hides this.
     - case2.sp: after the write a1 holds 0.70 V (``case2.next.a1_after_write_v``), and the strike 1.0 ns before the next read flips the cell (``case2.next.flip = 1``, restore error 95%). After one full access a1 is at 0.29 V and the cell holds (``case2.accessed.flip = 0``). With the refresh after the write of case 1, a1 is at 0.24 V and the cell holds (``case2.refreshed.flip = 0``, restore error 5.9%).
     - The refresh after the write of case 1 also restores the written cell. The strikex bench strikes the cell just written, read next with no access between, at WCT's rise, 0.2 ns before the post-write refresh, at the wordline's fall, and 1.0, 0.5 and 0.2 ns before the next read's wordline, which is 72 cases. The restore error of the 1.0 ns onset is its own row. Still open, under hard11t:spec:strike_flips*, hard11t:spec:restore_error* and virsel:cell:refresh_gen.
   * - 3
     - A cell whose wordline stays low is refreshed with its loop open, and no strike case puts a strike just before such a refresh.
     - case3.sp: a cell storing 1, written over a 0 and read, holds a1 at 0.29 V. A negative strike on d 0.2 ns before a periodic refresh flips it (``case3.d_neg.flip = 1``). Strikes on a2 (negative) and db (both signs) at that onset, and on d at the refresh's 50% rise, do not flip it. Only tt and the stored 1 were run.
     - The strikex bench strikes an unaccessed cell of the column on every legal node and polarity in both states, 1.0, 0.5 and 0.2 ns before a periodic refresh's 50% rise and at that rise, which is 48 cases. Each starts from a write that changes the data and one access, and each is followed by a read. The strikex bench runs at every corner and at both ends of the boost window, and not for every mismatch sample. The levers are the level at which the release leaves a1 in hold and the width of M3. Still open, under hard11t:spec:strike_flips*.
   * - 4
     - One STROBE input serves both the access refresh and the periodic refresh, and neither natural release is right for both.
     - not built yet
     - The refresh generator has separate ACCESS and PERIODIC inputs in place of STROBE, and it also takes WLSENSE and its column's WCT. An access refresh is released when WLSENSE shows the wordline above 90% of VDD. A periodic refresh is released on the falling edge of PERIODIC, which is at least 400 ps wide. On the columns that are not written, a PERIODIC that overlaps an ACCESS is released by WLSENSE and not by its own falling edge (V2 below). The refresh bench checks every release. Not built yet, under virsel:cell:refresh_gen and hard11t:spec:refresh_hold*.
   * - 5
     - The benches use the boost block's weakest levels, but an unregulated pump rises towards 2.4 V when idle. The case estimates 1.51 V across M4 after the stronger release kick.
     - not built yet
     - The boost block holds VPP from 2.0 to 2.2 V and VNN from -1.25 to -1.05 V at every corner, by regulation or a clamp. The low ends are judged during a refresh pulse with all 16 columns refreshing at once, and the high ends unloaded after settling. Each reservoir is sized for that pulse (V3 below). The stress, strike and retention benches run at both ends of the window. Not built yet, under virsel:cell:boost, hard11t:spec:vpp_level*, hard11t:spec:vnn_level* and hard11t:spec:device_stress*.
   * - 6
     - Sixteen cycles that alternate writes and reads give each cell one write and one read, in one data state.
     - not built yet
     - Each of the 16 cycles is a write of a full row followed by a read, over all rows with data that checks every cell in both states (a checkerboard, its inverse and a march over the rows). Four more cycles write a single column under a write mask, each followed by a read (V5 below). The pattern then has 40 accesses and lasts about 240 ns, with writes of about 2 ns and reads of about 4 ns, so the tile's budget must be measured when it is built. Not built yet, under virsel:cell:tile8x8 and tile8x8:spec:pattern_errors*.

Own rows of the second review
-----------------------------

The rows below are in the hard11t configuration beside the locked rows, except the last, which waits for the tile's configuration. Each name starts with the prefix of a locked pending row, so that row covers it until it passes. Every row is checked at every corner. The limits of 500, 1000 and 400 ps and of the boost window are the plan's.

.. list-table::
   :header-rows: 1
   :widths: 24 26 10 40

   * - row
     - figure
     - limit
     - covered by
   * - strike_flips_write_column
     - strike.flips_write_column
     - max 0
     - hard11t:spec:strike_flips*
   * - refresh_lead_after_write
     - refresh.after_write_ps
     - 500 to 1000 ps
     - hard11t:spec:refresh_lead*
   * - refresh_hold_after_write
     - refresh.after_write_wl_ps
     - min 1 ps
     - hard11t:spec:refresh_hold*
   * - strike_flips_after_write
     - strike.flips_after_write
     - max 0
     - hard11t:spec:strike_flips*
   * - restore_error_after_write
     - strike.restore_pct_after_write
     - max 10 %
     - hard11t:spec:restore_error*
   * - strike_flips_near_refresh
     - strike.flips_near_refresh
     - max 0
     - hard11t:spec:strike_flips*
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
     - max 2.2 V
     - hard11t:spec:vpp_level*
   * - vnn_level_max
     - boost.vnn_deepest_v
     - min -1.25 V
     - hard11t:spec:vnn_level*
   * - pattern_errors_coverage
     - pattern.cells_both_states
     - min 64
     - tile8x8:spec:pattern_errors* (proposed, no configuration yet)

The figures are defined as follows.

- strike.flips_write_column counts flips of the unaccessed cells of a written column, struck on every legal node and polarity in both states at WCT's fall, 0.2 ns before the write's wordline rise and at that rise, each once with a PERIODIC inside the write.
- refresh.after_write_ps runs from the 50% rise of WCT to the 50% point of the first refresh that follows the fall of WCT. A refresh while WCT is low makes it negative.
- refresh.after_write_wl_ps runs from the post-write refresh at 90% of its swing to the 50% fall of the written row's wordline. A wordline that falls first makes it negative.
- strike.flips_after_write counts flips of the cell just written, struck at the six onsets of case 2 and read next with no access between. strike.restore_pct_after_write is the restore error of its 1.0 ns onset.
- strike.flips_near_refresh counts the near-refresh cases of case 3.
- refresh.periodic_release_ps runs from the 50% fall of PERIODIC to the first release edge of RF or RFB at 50%. It is the window length when there is no release.
- refresh.periodic_width_ps is the time that RF and RFB spend beyond 90% of their swing in a periodic refresh, with PERIODIC at its least width.
- boost.vpp_max_v and boost.vnn_deepest_v are the unloaded levels after they have settled.
- pattern.cells_both_states counts the cells that the pattern writes and reads back in both states. The pattern bench also prints pattern.halfselect_accesses, the accesses in which a column was half-selected beside a written one.

The three case sets add 72, 72 and 48 cases, 192 in all, at each corner and each end of the boost window, so 4,224 strike transients for 11 corners. They run in the strikex bench and not for every mismatch sample.

Review of the revised plan
--------------------------

After the plan took the fixes above, one reviewer read its revised parts against the specification and worked the commonest sequences first. V1 and V2 come from that reviewer's short transients at tt on a 16-cell column with PWL refresh at 2.0 and -1.05 V, and V3 to V5 from arithmetic on the plan's own figures. None of these runs was repeated in this project, so the figures below are the review's. We rate a finding high when a single strike or an ordinary sequence loses data or leaves the design outside its limits in silicon, and medium when only the verification would miss or drop something.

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
     - not built yet, under hard11t:spec:strike_flips*, hard11t:spec:refresh_lead*, hard11t:spec:refresh_hold* and virsel:cell:refresh_gen
   * - V2
     - The generator of the second review ignored ACCESS while WCT was low, but not PERIODIC. A 400 ps periodic pulse inside the write, with +20 fC on d 0.2 ns before it, flipped an unaccessed cell storing 0 at both size sets that the review tried. A refresh already running when WCT falls does the same.
     - high
     - The generator gates its outputs and not its inputs. RF stays at 0 and RFB at VDD while WCT is low and for 500 ps after it rises, a refresh that is running when WCT falls is ended, and the post-write refresh serves any request that came in the meantime. On the other columns a PERIODIC that overlaps an ACCESS is released by WLSENSE.
     - The refresh bench with PERIODIC at WCT's fall, inside the write, at WCT's rise and 250 ps after it, and with ACCESS 100 ps before WCT falls. The write-column cases of the strikex bench, each run once with a PERIODIC inside the write.
     - not built yet, under virsel:cell:refresh_gen, hard11t:spec:refresh_hold* and hard11t:spec:strike_flips*
   * - V3
     - Every column refreshes at once, faster than the pump can refill, so the reservoir alone supplies the pulse. Sixteen refresh lines of about 22 fF hold 352 fF. Shared with a 1 pF reservoir, VPP falls from 2.0 V to 2.0 x 1 / 1.352 = 1.48 V, and VNN rises from -1.05 V to (-1.05 + 0.352 x 1.2) / 1.352 = -0.46 V, because each RFB line starts at VDD. The cell benches take ideal sources, so no bench would have shown it.
     - high
     - Each reservoir holds the pulse's charge within the allowed droop, about 4.2 pF a rail for 0.2 V, which is about 3,000 um2 of MIM each. The low ends of the window are judged during the pulse and the high ends unloaded.
     - The boost bench with 16 column loads at every corner, printing the extremes during the pulse, compared once with this hand calculation.
     - not built yet, under virsel:cell:boost, hard11t:spec:vpp_level* and hard11t:spec:vnn_level*
   * - V4
     - Recounted, the strike campaign holds the 48 main cases at 11 corners, both window ends and 40 samples, the 192 cases of the new sets, the 6T peer and the m8_narrow faults. Each case needs its own write and read, so it costs at least 5 ns of a 16-cell column, which ran at 0.23 s per ns. That is about 150 core-minutes, against about 110 for all simulation on 2 cores within the hour.
     - medium
     - The new sets move to the strikex bench, which runs at corners and window ends but not per sample. The levers are, in this order, several unaccessed cells struck in one window, a reduced column checked against the full one, a larger tmax after the strike has ended, and solver options measured against the default. No case, corner, sample or window end is dropped.
     - The seconds per case of each new bench and the 2-core time of every configuration, in the closing note of the issue that adds the bench. The strike bench runs its 96 cases in one deck on reduced columns, with a larger step in its hold transient and the KLU solver (the README's Strike bench), and tests/test_strike.py::test_reduced_batched_deck_agrees_with_full_columns checks it against one full 16-cell column per case at tt.
     - strike bench built; the strikex bench is not built yet, under hard11t:spec:strike_flips*
   * - V5
     - To write all 64 cells in both states within 16 cycles, every write covers all 8 columns. No generator then runs beside one whose WCT is low, and the tile never shows a half-selected cell.
     - medium
     - Four more cycles write a single column under a write mask, each followed by a read, and one PERIODIC lands inside such a write. The pattern bench prints pattern.halfselect_accesses beside pattern.errors.
     - A tile fault that holds one column's WCT high through its writes, which must make pattern.errors non-zero.
     - not built yet, under virsel:cell:tile8x8, tile8x8:spec:pattern_errors* and tile8x8:faults:*

Other findings of the probes
----------------------------

- A write of 0 over a stored 1 failed at tt with the first sizes. d did not fall below 0.61 V against M3 (``write0.planned.written = 0``, write0.sp), and it failed as well when the refresh came after the write (``write0.moved.written = 0``). With M1 at 0.9 um and M2 and M3 at 0.5 um both writes complete, and the write rows hold at every corner (the sizing record gives the trials).
- During that write a1 falls to -0.39 V, which puts 1.59 V from the gate of M3 to its source at VDD (``write0.planned.m3_gate_source_max_v``), beyond the 1.5 V of thin oxide. With the new sizes it is 1.61 V. Open under hard11t:spec:device_stress*.
- After a write and one access, a1 of a cell storing 1 holds 0.29 V in hold (``case3.d_neg.a1_at_onset_v``), and with a write of the data already stored it holds 0.08 V (the case 3 deck as committed in 06e54bb, run on the schematic of 484c484). A bench that starts from .ic, or from a write that does not change the data, therefore starts from a better state than the array reaches. Every strike case should start from a write that changes the data.
