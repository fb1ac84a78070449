Design review
=============

The hard11t cell has a schematic netlist, rendered from the sizes file, and a layout drawn from the same sizes. Its refresh devices are thick-oxide (M5 sg13_hv_pmos, M8 sg13_hv_nmos), and the db inverter is widened as the first review asked (M9 1.0 um in two fingers, M10 0.9 um). The layout is clean in the kit's DRC and matches the schematic in LVS, and the CI script builds it before it signs off. The strike, write, read, leakage and refresh benches, the refresh generator, the boost block and the tile are not built yet, so most fixes below are still open items. Each open item is named by its row in the pending list.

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
     - VPP and VNN come from a shared boost block, and the refresh devices are thick-oxide.
     - The thick-oxide M5 and M8 are checked by tests/test_netlist.py::test_devices against the device table, and a thin M5 is refused by tests/test_sizes.py::test_load_refuses (thin_m5). Both passed when we ran tests/test_netlist.py and tests/test_sizes.py for this review (12 passed). The levels need the boost bench and the refresh study.
     - virsel:cell:boost, hard11t:spec:vpp_level*, hard11t:spec:vnn_level*, hard11t:spec:boost_startup*, virsel:study:refresh_levels
   * - R3
     - Row 2 takes the 24 cases whose charge is delivered by the wordline rise, the late onsets count in row 1, and M9 and M10 are sized for the strike current.
     - The strike bench, for both restore figures and the flips of the late onsets. The sizes are in the netlist, but no project run has struck them yet.
     - hard11t:spec:restore_error*, hard11t:spec:strike_flips*
   * - R4
     - t_write1_ps is always printed, and the cell is sized for a half-selected cell on a held bitline.
     - The wct_stuck_on fault at every corner, and the half-select row.
     - hard11t:faults:wct_stuck_on, virsel:fault:wct_stuck_on, hard11t:spec:halfselect_errors*, hard11t:spec:write1_delay*
   * - R5
     - On a strike bench the struck node is left out of the stress row while a junction holds it beyond the rail.
     - The stress row on every bench, with the excursions in the strike study.
     - hard11t:spec:device_stress*
   * - R6
     - tmax is 20 ps, the strike bench is compared once at 5 ps, and the budget counts the fault reruns.
     - The CI time of each configuration in the closing note of each issue that changes it. The CI script already prints the time of every step, but the strike bench and the tile pattern, which hold most of the budget, are not built.
     - hard11t:spec:strike_flips*, tile8x8:spec:pattern_errors*
   * - O1
     - The refresh also fires periodically, and the hold case waits a full t_ref before its read.
     - The hold cases of the strike bench, and strike.hold_flip_ns against t_ref in the strike study.
     - hard11t:spec:strike_flips*, virsel:cell:refresh_gen
   * - O2
     - The refresh overlaps the wordline rise, M9 and M10 are sized for the strike current, and the late onsets count in row 1.
     - The 0.5 and 0.2 ns onsets of the strike bench, and the refresh study's comparison of the two releases.
     - hard11t:spec:strike_flips*, virsel:study:refresh_levels
   * - O3
     - The CI script builds with make before signoff run, and make signoff depends on the build.
     - CI on a clean clone with an empty HOME. The run for issue 2 built the layout with make, and signoff then passed drc, lvs and pex on it.
     - fixed
   * - O4
     - The struck node is left out of the stress row from t0 until its next refresh.
     - The stress row on every bench, with the excursions and their length in the strike study.
     - hard11t:spec:device_stress*
   * - O5
     - The strike is written in (t - t0), and a test checks its charge against Q within 1%.
     - The strike bench's charge test. The probes of the second review use the same form and deliver 19.976 to 19.980 fC for onsets from 9.8 to 20 ns, but they are not that test.
     - hard11t:spec:strike_flips*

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
     - A written column is not refreshed while its WCT is low. It is refreshed once, at least 500 ps after WCT has returned high. The other columns keep their refresh before the wordline. The refresh generator therefore takes its column's WCT. Still open, under hard11t:spec:strike_flips* and virsel:cell:refresh_gen.
   * - 2
     - A write releases the refresh before d has settled, so a1 of a freshly written 1 stays high, and a strike before the next read flips the cell. Every strike case starts after a full access, which hides this.
     - case2.sp: after the write a1 holds 0.70 V (``case2.next.a1_after_write_v``), and the strike 1.0 ns before the next read flips the cell (``case2.next.flip = 1``, restore error 95%). After one full access a1 is at 0.29 V and the cell holds (``case2.accessed.flip = 0``). With the refresh after the write of case 1, a1 is at 0.24 V and the cell holds (``case2.refreshed.flip = 0``, restore error 5.9%).
     - The refresh after the write of case 1 also restores the written cell. The strike cases before a read are run a second time with a write, and no other access, as the last access before the read. Still open, under hard11t:spec:strike_flips*, hard11t:spec:restore_error* and virsel:cell:refresh_gen.
   * - 3
     - A cell whose wordline stays low is refreshed with its loop open, and no strike case puts a strike just before such a refresh.
     - case3.sp: a cell storing 1, written over a 0 and read, holds a1 at 0.29 V. A negative strike on d 0.2 ns before a periodic refresh flips it (``case3.d_neg.flip = 1``). Strikes on a2 (negative) and db (both signs) at that onset, and on d at the refresh's 50% rise, do not flip it. Only tt and the stored 1 were run.
     - The strike bench adds hold cases of an unaccessed cell, for every legal node and polarity in both states, starting 1.0, 0.5 and 0.2 ns before a periodic refresh and at its 50% rise, each from a write that changes the data and one access, and each followed by a read, and the sizer's strike set includes them. The levers are the level at which the release leaves a1 in hold and the width of M3. Still open, under hard11t:spec:strike_flips*.
   * - 4
     - One STROBE input serves both the access refresh and the periodic refresh, and neither natural release is right for both.
     - not built yet
     - The refresh generator has separate ACCESS and PERIODIC inputs in place of STROBE. An access refresh is released when WLSENSE shows the wordline above 90% of VDD, and every ACCESS must be followed by a wordline rise. A periodic refresh is released on the falling edge of PERIODIC, whose pulse must be at least 400 ps wide. The refresh bench checks both releases. Not built yet, under virsel:cell:refresh_gen and hard11t:spec:refresh_hold*.
   * - 5
     - The benches use the boost block's weakest levels, but an unregulated pump rises towards 2.4 V when idle. The case estimates 1.51 V across M4 after the stronger release kick.
     - not built yet
     - The boost block holds VPP and VNN inside a window, by regulation or a clamp, and its bench measures the levels both under the load of 16 columns and unloaded after they have settled. The stress, strike and retention benches run at both ends of the window. Not built yet, under virsel:cell:boost, hard11t:spec:vpp_level*, hard11t:spec:vnn_level* and hard11t:spec:device_stress*.
   * - 6
     - Sixteen cycles that alternate writes and reads give each cell one write and one read, in one data state.
     - not built yet
     - Each of the 16 cycles is a write followed by a read, so the pattern has 32 accesses and writes and reads every row with a pattern and its inverse. At about 6 ns an access, the pattern grows from about 100 to about 200 ns, and the tile's budget must be measured again. Not built yet, under virsel:cell:tile8x8 and tile8x8:spec:pattern_errors*.

Proposed own rows
-----------------

These rows are proposed for the configuration. Each name starts with the prefix of a locked pending row, so the locked list covers it until it passes. Every row is checked at every corner. The limits of 500 and 400 ps are the values that the probes used, and the boost limits are a first estimate for the stress bench to confirm.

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
     - min 500 ps
     - hard11t:spec:refresh_lead*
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
     - tile8x8:spec:pattern_errors*

The figures are defined as follows.

- strike.flips_write_column counts flips of the unaccessed cells of a written column, struck on every legal node and polarity in both states at 1.0, 0.5 and 0.2 ns before the write's wordline rise.
- refresh.after_write_ps runs from the 50% rise of WCT to the 50% point of the first refresh that follows the fall of WCT. A refresh while WCT is low makes it negative.
- strike.flips_after_write and strike.restore_pct_after_write are the strike cases before a read with a write as the last access.
- strike.flips_near_refresh counts the hold cases of case 3.
- refresh.periodic_release_ps runs from the 50% fall of PERIODIC to the first release edge of RF or RFB at 50%. It is the window length when there is no release.
- refresh.periodic_width_ps is the RF pulse from its 50% rise to its first release edge, with PERIODIC at its minimum width.
- boost.vpp_max_v and boost.vnn_deepest_v are the unloaded levels after they have settled.
- pattern.cells_both_states counts the cells that the pattern writes and reads back in both states.

The added strike cases are 36 for case 1, 36 for case 2 and 48 for case 3 at each corner and sample, beside the 48 of row 1. With the 40 Monte Carlo samples as well, that is about 6,100 more strike transients, so the strike budget must be measured again.

Other findings of the probes
----------------------------

- A write of 0 over a stored 1 fails at tt. d does not fall below 0.61 V against M3 (``write0.planned.written = 0``, write0.sp), and it fails as well when the refresh comes after the write (``write0.moved.written = 0``). The write of 0 needs new sizes of M1, M2 and M3, and the write rows will show it when the write bench runs. Open under hard11t:spec:write0_delay*.
- During that write a1 falls to -0.39 V, which puts 1.59 V from the gate of M3 to its source at VDD (``write0.planned.m3_gate_source_max_v``), beyond the 1.5 V of thin oxide. Open under hard11t:spec:device_stress*.
- After a write and one access, a1 of a cell storing 1 holds 0.29 V in hold (``case3.d_neg.a1_at_onset_v``), and with a write of the data already stored it holds 0.08 V (the case 3 deck as committed in 06e54bb, run on the schematic of 484c484). A bench that starts from .ic, or from a write that does not change the data, therefore starts from a better state than the array reaches. Every strike case should start from a write that changes the data.
