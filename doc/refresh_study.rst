Refresh study
=============

The refresh devices M5 and M8 copy db into a1 and a2 before every wordline rise, and row 2 wants both nodes within 10% of their rail when the wordline rises after a strike. An nmos that passes a 1 stops a threshold below its gate, and a pmos that passes a 0 stops a threshold above its gate, so the oxide of M5 and M8 and the levels of RF and RFB decide whether the row can be met at all. We tried three designs in the order of the plan (Refresh levels) and then built the generator for the third.

Three attempts
--------------

Each attempt runs the strike bench's four decks (the 48 main cases, each at the window's two ends where the attempt has a window) on the schematic at all 11 corners, with PWL refresh lines. The restore error is strike.restore_pct, the worst over the 24 hold and 1.0 ns cases, and the flips are counted over all 48 cases at the worse end of each corner. The tables are doc/study/refresh_attempt1.txt to refresh_attempt3.txt and their summary doc/study/refresh_attempts.txt, written by ``python -m virsel.refresh_study attempts --corners all --out doc/study`` (335 s with two ngspice at a time).

.. list-table::
   :header-rows: 1

   * - attempt
     - M5 and M8
     - RF and RFB
     - worst restore error
     - flips over 11 corners
   * - 1
     - thin oxide (sg13_lv_pmos, sg13_lv_nmos), sizes of the landed cell
     - 0 to 1.2 V, 1.2 to 0 V
     - 101.7% (ss_cold, dn_s1_1)
     - 27
   * - 2
     - thin oxide, as attempt 1
     - 0 to 1.5 V, 1.2 to -0.3 V
     - 101.6% (ss_cold, dn_s1_1)
     - 6
   * - 3
     - thick oxide (sg13_hv_pmos, sg13_hv_nmos), the landed cell
     - 0 to VPP, 1.2 V to VNN, at both window ends
     - 7.22% (ff_hot, a1p_s0_1)
     - 0

An error near 100% means that the case flipped, so a1 and a2 stood at the other rail at the read. Among the cases that held, the worst were on the a1 side (a1p_s1_1): 55.2% in attempt 1 and 33.5% in attempt 2, against the plan's estimates of about 40% and 17%. A thin-oxide M8 passes a 1 to a2 only up to a threshold below its gate, and a thin M5 passes a 0 to a1 only down to a threshold above its gate, so at rail levels neither node gets near its rail. Attempt 2 takes RF to 1.5 V, the thin oxide's limit, and RFB to -0.3 V, 1.5 V below VDD, which is our reading of "RF at 1.5 V" for both lines. It cuts the flips from 27 to 6 but still flips a struck d at ss_cold. Only the thick-oxide devices with their gates well beyond the rails meet row 2, so the design keeps attempt 3.

Levels that row 2 needs
-----------------------

M5 sits in the n-well at VDD. As it pulls a1 down towards 0 V, its source-to-body voltage approaches 1.2 V and its threshold rises with it, so a1 settles towards VNN plus that raised threshold, and the tail of a strike current slows it further. RFB must therefore go well below 0 V, by more than the plain threshold. M8 has the same limit towards VDD with its body at VSS.

At ss_hot, the worst corner of the last sign-off run, ``python -m virsel.refresh_study levels --corner ss_hot --out doc/study`` swept one level at a time on the schematic (doc/study/refresh_levels_ss_hot.txt, 88 s).

.. list-table::
   :header-rows: 1

   * - swept
     - held
     - least level within 10%
     - restore error there
     - flips there
   * - VNN
     - VPP 2.4 V
     - -1.3 V
     - 7.70%
     - 0
   * - VPP
     - VNN -1.5 V
     - 2.0 V (2.2 V without a flip)
     - 6.00% (8.07%)
     - 1 (0)

The plan's table (Refresh levels) took VNN down to -1.05 V at first, which left a1 21.5 to 34.3% of VDD above 0 V. The sweep agrees that the a1 side sets row 2: at VNN -1.1 V the worst case is a1p_s1_1 at 14.81%, and the error falls to 7.1% only once VNN is below -1.4 V. The window's shallow end, -1.5 V, keeps 0.2 V of margin on that side. On the VPP side row 1 sets the level before row 2 does: VPP 2.0 V meets the restore error but flips a2n_s0_1, and 2.2 V is the least level with no flip. The window's low end of 2.4 V keeps 0.2 V of margin there. These runs are on the schematic, and the extracted cell holds 160 to 180 mV more strike margin, so the sweep gives the schematic's needs, not the extracted cell's.

The generator
-------------

refresh_gen (signoff/refresh_gen.spice, rendered by ``python -m virsel.refresh_gen`` from sizes/refresh_gen.json, 106 devices) drives one column. Its logic runs from VDD on thin-oxide devices. A latch is set by ACCESS and cleared once WLSENSE shows the wordline high, and a second latch is set while WCT is low with the wordline up and cleared once the wordline is down again, which makes the post-write refresh. A NAND of WCT and WCT's delayed rise blocks the outputs while WCT is low and just after its rise; the delay stages alternate NAND and NOR gates on WCT, so they reset as soon as WCT falls. PERIODIC asserts the outputs directly.

A request starts step 1 on both lines. RF is raised to VDD by a thick nmos whose gate goes to VPP, and RFB is pulled to VSS by a thick pmos whose gate goes to VNN. A sense gate in the VPP domain, enabled only while RF's first-step gate is high, sees RF near VDD and sets a latch that ends step 1 and starts step 2 on both lines: a pmos in the VPP well takes RF to VPP, and an nmos in the isolated p-well at VNN takes RFB to VNN. The lines are released to VSS and VDD by slow thick devices once the request ends. Each gate of the boost domains is driven through a current-mirror level shifter of thick-oxide devices. No device sees VPP against VNN, and no n+ diffusion in the substrate sees a negative level.

The layout (virsel/cells/refresh_gen.py) places the devices in bands from the device list: the RFB domain at the bottom with its nmos in the kit's isolbox, five bands of logic, and the RF domain at the top with its pmos in a VPP well. The RF and RFB domains each take more bands when one band would make the cell too wide; each RFB band then has an isolbox of its own, and two RF bands share a VPP well. It is wrapped in prims.tapring with both rings, which tie the substrate and the VDD n-wells. The VPP well and the isolated p-well carry their own taps. The core is 35 um wide at most (34.26 by 69.26 um today, 38.20 by 73.20 um with its ring), so every device stays within the 20 um latch-up reach of a ring tap (LU.a, LU.b), and that limit set the widths of the thick devices. It is clean in signoff's DRC and LVS (``signoff run signoff/hard11t.toml --only drc,lvs``, 25 December), and signoff's bounding box gives refresh_gen.area_um2 of 2,796 um2, about seven times a 16-cell column of about 400 um2.

We drew the generator three ways and ran the refresh bench on each at the corners named (``signoff sim signoff/hard11t.toml refresh --corner C``, 25 December).

.. list-table::
   :header-rows: 1

   * - attempt
     - how step 2 starts
     - rows met
     - rows missed
   * - 1
     - a fixed delay after step 1, schematic only, hard11t schematic
     - lead, hold, periodic width at every corner
     - post-write refresh 1,680 to 6,800 ps after WCT, first step 23 to 86%, periodic release 644 to 1,229 ps, a running refresh still up 500 ps after WCT falls, and at the cold corners the post-write refresh cut off by the delay chain's late edge
   * - 2
     - RF and RFB each sensed near their rail, schematic only, extracted hard11t
     - lead, hold, hold of the written wordline, periodic width, at the five corners run
     - first step 81 to 93%, post-write refresh 1,790 to 3,200 ps after WCT, periodic release 576 to 1,204 ps, a running refresh still up 500 ps after WCT falls
   * - 3
     - RF sensed near VDD starts both lines' step 2; drawn and extracted, widths cut to fit the ring's reach
     - see the table below
     - see the table below

Attempt 2 needed more width in the thick pmos rows than the floorplan holds, and the cut widths of attempt 3 slow every edge: at the slow corners the post-write refresh is not released before the periodic strobe arrives, so the periodic refresh never reaches 90%.

Attempt 3 is what the configuration holds. Its figures, worst over both window ends, on the extracted generator and the extracted cell (``signoff sim signoff/hard11t.toml refresh --corner C`` at every corner, 25 December):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - range over the 11 corners
     - met at
   * - refresh_lead
     - at least 300 ps
     - -196 (ss_hot) to 1,489 ps (ff_cold)
     - 9 corners (not ss_cold, ss_hot)
   * - refresh_hold
     - above 0 ps
     - 1,049 (ff_cold) to 2,057 ps (ss_hot)
     - every corner
   * - refresh_step1
     - at least 90%
     - 80.7% (tt_cold) to 94.1% (tt_hot), and 0 at ss_cold, ss_hot and fs_cold, where the periodic refresh never starts step 2
     - tt_hot, ff_hot, fs_hot
   * - refresh_lead_after_write
     - 500 to 1000 ps
     - 2,222 (ff_cold) to 3,872 ps (ss_hot)
     - none
   * - refresh_hold_after_write
     - above 0 ps
     - -659 (ss_hot) to 1,213 ps (ff_cold)
     - 9 corners (not ss_cold, ss_hot)
   * - refresh_hold_periodic
     - at most 500 ps
     - 753 ps (ff_cold) to 1,231 ps (sf_hot), and no release at ss_cold, ss_hot and fs_cold
     - none
   * - refresh_hold_periodic_width
     - at least 400 ps
     - 0 to 836 ps (ff_cold)
     - 7 corners (not ss_cold, ss_hot, fs_cold, fs_hot)
   * - refresh_lead_write_gate
     - 0 columns
     - 1 at every corner (PERIODIC held high through the write)
     - none
   * - refresh_hold_release_order
     - 0 columns
     - 0, and 9 at ss_hot
     - 10 corners

No column started a refresh while WCT was low or within 500 ps of its rise at any corner; the one gate error is a refresh that is still up 500 ps after WCT falls, because the release waits for the second step's level shifter to turn off. At ss_hot the post-write refresh only starts its second step after the written wordline has fallen, and that step stays on for about 1.3 ns after the request has ended, because the mirror shifter holds its output until its diode node recovers; the periodic strobe then finds both lines still at their boost levels. refresh.standby_pa came out at 1.8 to 3.7 uA per cell, almost all of it the current that the mirror shifters draw from VPP and VNN while a refresh is asserted, counted three times for the pump.

The release kicks a1 and a2 of the 15 unaccessed cells of the column off their rails, because their loops are open. In the same runs, over the 3 ns after RF leaves 90% at each release of column main_low (16 cells, low end of the window), the largest distance of a1 or a2 of rows 1 to 15 from its rail was 14.0 to 17.7% of VDD after the access refresh (ff_cold worst), 7.8 to 13.5% after the post-write refresh and 12.3 to 13.8% after the periodic one, and a1 peaked at 1.21 to 1.32 V (ss_cold), below the 1.5 V that M3's thin oxide allows. These figures were read from each run's kick_main_low.txt by a scratch script that is not committed, and they come from the slow generator of attempt 3, whose release edges are longer than the 0.5 ns that the plan asks at least.

Row 2 with the real generator is therefore not judged yet. The cell benches still take PWL refresh lines with the contract's levels, lead and edges, and they move to the generator once it meets its own rows. The comparison of releasing after the wordline's 90% rise with holding the refresh until the wordline falls waits for a generator that meets its timing.

What the next attempt needs, from these runs: level shifters that draw no static current and switch in well under 200 ps (the current mirrors take 150 to 300 ps and hold their output during the release), a floorplan that gives the thick pmos of the RFB domain more width than one row inside the ring's reach, and a post-write path whose latency from WCT's rise to step 2 stays within 500 to 1000 ps, which these three designs missed by a factor of two to four.
