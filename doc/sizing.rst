Sizing of the 11T cell
======================

The first sizes of the cell were guesses, with M1, M2 and M3 all at the kit's 0.3 um. A write of 0 then stalls, because M1 and M2 in parallel can't pull d below about 0.61 V against M3, whose gate a1 sits at 0 V or below in a cell storing 1. This record gives the sizes that the benches were run with, and the trials that led to them. The write and read benches set the access devices and the split inverter, and the strike bench set M8 (Strike cases below).

Chosen sizes
------------

Every thin device is 0.13 um long. These are the sizes of the redesign, which moved the boost window to VPP 2.4 to 2.6 V and VNN -1.7 to -1.5 V (Redesign below).

.. list-table::
   :header-rows: 1

   * - device
     - type
     - width (um)
     - reason
   * - M1
     - sg13_lv_nmos
     - 0.9
     - the write of 0 at the cold slow corners
   * - M2, M3
     - sg13_lv_pmos
     - 0.5
     - M3 holds a stored 1 against a negative strike on d
   * - M4, M11
     - sg13_lv_nmos
     - 1.2
     - half-select stability, and d held against the bitline while a strike on a2 turns M4 off just before a read
   * - M10, M7
     - sg13_lv_nmos
     - 1.2
     - M10 sized with M9 for the strike current, M7 with M8 restores a2, and the strip holds all four equal
   * - M9
     - sg13_lv_pmos
     - 1.0 in two fingers
     - sized with M10 for the strike current
   * - M6
     - sg13_lv_pmos
     - 0.5
     - equal to M9's fingers by the floorplan
   * - M5
     - sg13_hv_pmos
     - 0.6 (0.40 long)
     - refresh of a1 against its raised threshold and a strike's tail
   * - M8
     - sg13_hv_nmos
     - 1.0 (0.45 long)
     - refresh of a2 against a strike's tail

M3 is the device that a write of 0 must overcome, so a wider M3 makes the write harder. We kept it at 0.5 um because the plan's probes found that a negative strike on d 0.2 ns before a periodic refresh flips an unaccessed cell storing 1 with M3 at 0.3 um and not at 0.5 um. The strike benches will check that choice. M2 and M3 share diffusion in the layout, so they are equal.

Read stability against a bitline held at VDD is set by M4 and M11 in series against M1 and M2. That is a cell whose WCT is stuck high, and the half-selected cell of a write when its bitline is held, which the write bench keeps as a margin (columns h0 and h1) beside the floating bitlines that the design uses (columns f0 and f1). M4 and M11 are at the 1.2 um top of the floorplan's range, and M1 and M2 were never narrowed for it.

Trials
------

Each sizing was run on its schematic with both benches at all 11 corners of the specification, with the command below (for example ``--sizes sizes/trials/m1_0p6.json``) at commit e375350. These are one-off runs on the schematic, not sign-off runs. The sizes files are in sizes/ and sizes/trials/.

::

    .venv/bin/python -m virsel.sim write --sizes sizes/default.json --corners all --workers 8

The table gives the worst figure over the corners, and the corner where it occurred. A write delay of about 1,700 ps is the wordline's high time, which the bench prints when the data did not cross or was not held.

.. list-table::
   :header-rows: 1

   * - sizing
     - M1 (um)
     - M2, M3 (um)
     - t_write0_ps
     - t_write1_ps
     - halfselect_errors
     - least swing_mv
     - read errors
   * - issue11.json
     - 0.3
     - 0.3
     - 1,694 (sf_cold)
     - 1,706 (fs_cold)
     - 1 at 10 corners
     - -1.0 (ff_hot)
     - at 10 corners
   * - m1_0p6.json
     - 0.6
     - 0.5
     - 243 (sf_cold)
     - 1,700 (ss_cold)
     - 1 at 3 corners
     - -0.4 (sf_hot)
     - at 3 corners
   * - m2m3_0p3.json
     - 0.9
     - 0.3
     - 84 (ss_hot)
     - 134 (ss_cold)
     - 0
     - 1,198 (ff_hot)
     - 0
   * - default.json (chosen)
     - 0.9
     - 0.5
     - 104 (ss_hot)
     - 114 (ss_cold)
     - 0
     - 1,198 (ff_hot)
     - 0

With the sizes of issue 11 the write of 0 from the bench's starting state fails at every corner but fs_hot. The columns whose first write is a 0 then keep their 1, so their later write of 1, their half-selected cell and their reads all count as failures. The measured write of 0 in the third cycle still completes at most corners (212 ps at tt), because a1 of that cell has been lifted off 0 V by the refresh releases of the cycles before it. A cell whose a1 stands at exactly 0 V is the harder case, and the bench's first write, which starts from that state, is where it shows.

With M1 at 0.6 um the same first write of 0 fails at ss_cold, sf_cold and sf_hot, which agrees with the plan's probes. With M1 at 0.9 um every row holds at every corner, with M2 and M3 at either 0.3 or 0.5 um. A half-selected cell storing 0 lifts d to at most 0.36 V (ff_hot), and a read of 0 lifts it to at most 0.34 V, against a switching point of the db inverter near 0.59 V at tt.

Strike cases
------------

The strike bench (doc/benches.rst, Strike bench) runs the 48 cases of rows 1 and 2 at both ends of the boost window. Every sizing below was run on its schematic at all 11 corners with the command below at commit eddc05c, for example with ``--sizes sizes/trials/m8_0p3.json``. These are one-off runs, not sign-off runs. The table counts the corners at which some case flipped at each end of the window, and gives the worst restore error of the 24 cases of row 2 and the worst of its a2 cases, each with its corner and window end. The per-case lines are in each run's log under build/sim/trial-NAME.

::

    .venv/bin/python -m virsel.sim strike --sizes sizes/default.json --corners all --workers 8

.. list-table::
   :header-rows: 1

   * - sizing
     - change from the chosen sizes
     - corners with a flip (low end, high end)
     - cases that flipped
     - worst restore_pct
     - worst of the a2 cases
   * - m8_0p3.json
     - M8 0.3 um (the sizes of issue 12)
     - 11, 11
     - a2n_s0_0p2
     - 27.4 (a1p_s1_1, ss_cold, low)
     - 13.4 (a2n_s0_1, ss_hot, low)
   * - default.json (chosen)
     - none, M8 0.7 um
     - 10, 9
     - a2n_s0_0p2
     - 27.4 (a1p_s1_1, ss_cold, low)
     - 11.9 (a2n_s1_1, ss_cold, low)
   * - m2m3_0p3_m8_0p7.json
     - M2 and M3 0.3 um
     - 10, 7
     - a2n_s0_0p2, dn_s1_0p5
     - 26.3 (a1p_s1_1, ss_cold, low)
     - 11.2 (a2n_s1_1, ss_cold, low)
   * - m1_0p6_m8_0p7.json
     - M1 0.6 um
     - 10, 5
     - every case storing 0
     - 105.8 (dn_s0_1, ss_cold, low)
     - 105.7 (a2n_s0_1, ss_cold, low)
   * - m4m11_1p8.json
     - M4 and M11 1.8 um in two fingers, outside the floorplan
     - 5, 2
     - a2n_s0_0p2
     - 27.3 (a1p_s1_1, ss_cold, low)
     - 11.9 (a2n_s1_1, ss_cold, low)
   * - m7_1p8.json
     - M7 1.8 um in two fingers, outside the floorplan
     - 10, 6
     - a2n_s0_0p2
     - 27.4 (a1p_s1_1, ss_cold, low)
     - 11.9 (a2n_s1_1, ss_cold, low)
   * - m8_1p4.json
     - M8 1.4 um, outside the floorplan
     - 8, 3
     - a2n_s0_0p2
     - 27.3 (a1p_s1_1, ss_cold, low)
     - 11.9 (a2n_s1_1, ss_cold, low)
   * - m5_0p9.json
     - M5 0.9 um, outside the floorplan
     - 10, 7
     - a2n_s0_0p2
     - 18.6 (a1p_s1_1, ss_cold, low)
     - 8.1 (a2n_s1_1, ss_cold, low)

A case is named by its node and sign, its stored state and its timing, so a2n_s0_0p2 is a negative strike on a2 of a cell storing 0, 0.2 ns before the read's wordline. We set M8 to 0.7 um, the top of the floorplan's range, as the plan's probes suggested. It brings the a2 cases of row 2 from 13.4% to 11.9% and removes the flip at ff_cold. These trials did not run the write and read benches, and those rows passed with M8 at 0.7 um in the sign-off run at f421c85. With M1 at 0.6 um the first write of 0 fails at the cold corners, as in the trials above, so every column that should store 0 counts as flipped.

Two cases stay open. In a2n_s0_0p2 the refresh is already on when the strike starts. The strike's formula gives a peak of about 86 uA, 50 ps after onset, and still about 41 uA when the wordline rises. In a one-off run of this case alone at tt with its waveforms saved, on the bench before its first commit, M8 could not hold a2, which stood near 0 V as the wordline rose. M4 was then off, so the precharged bitline lifts d through M1 and M2 faster than M7 and M8 restore a2, d passes the switching point of the db inverter, and the read completes the upset. Wider M8, M7, or M4 and M11 only reduce the corners where it flips, even beyond the floorplan. Narrowing M1 or M2 trades it for a failed write of 0 and for the near-refresh strike on d that the plan's probes flipped with M3 at 0.3 um.

In a1p_s1_1 the strike drives a1 of a stored 1 to about 2.0 V, where the p+ junctions of M5 and M6 clamp it (0.81 V beyond the 1.2 V rail in the case line of the trial run of default.json at tt). M5, which the floorplan fixes at 0.3/0.40 um, then pulls a1 towards 0 V with its gate at VNN, but its conduction near 0 V is weak, and the strike's tail still flows. In the trial run of default.json at tt, a1 stands 0.26 V above 0 V at the wordline's rise with VNN at -1.05 V (21.8%), and 0.15 V with VNN at -1.25 V (12.8%). A one-off run with the lead moved from 0.3 to 0.5 ns, in a local copy of virsel/benches.py that was not committed and on the bench before its first commit, took the a1 case at tt from 22.1 to 21.4% at the low end, because an earlier refresh also starts closer to the strike. An M5 three times as wide still leaves 18.6% at ss_cold. The levers left are a wider M5 in a new floorplan, a deeper VNN than the window allows, and the refresh study's timing.

Sign-off figures
----------------

signoff runs the write, read and strike benches on the extracted cell at every corner and on 40 mismatch samples at tt. Those figures are on the datasheet's first page, each with the run that made it.

Redesign
--------

The sign-off run at f421c85 left rows 1 and 2 unmet at every corner with VPP 2.0 to 2.2 V and VNN -1.25 to -1.05 V. The plan's review after the strike bench measured other windows and sizes in a copy of the project at b0f8938 (the plan, Refresh levels), and we took its last line: VPP 2.4 to 2.6 V, VNN -1.7 to -1.5 V, M8 1.0/0.45 um, M5 0.6/0.40 um and the nmos strip at 1.2 um. The write and read benches now run at the low ends of the window, the strike bench at both ends, and the refresh's release edges are 0.5 ns long in a 2.8 ns cycle.

We ran the three benches on the schematic of these sizes (sizes/trials/redesign.json, now sizes/default.json) at all 11 corners at commit 0ea5655, with the command of the Trials above (``--workers 4``).

.. list-table::
   :header-rows: 1

   * - bench
     - worst figure (corner)
   * - write
     - t_write0_ps 103.3 (ss_hot), t_write1_ps 128.1 (ss_cold), no half-select error on a held or a floating bitline, no unaccessed error
   * - read
     - swing_mv 1,197.8 (ff_hot), no read error, no unaccessed error
   * - strike
     - no flip at any corner or window end, restore_pct 7.23 (ff_hot, low end), restore_pct_late 79.5 (fs_hot)

Row 2 is now set by a cell storing 0. Its a2 must rise to VDD through M8, whose threshold rises with its source above its grounded body, so at ff_hot and the low end of the window a2 ends 6.1 to 7.2% of VDD short of its rail in every hold and 1.0 ns case storing 0, and less at the high end. The cases storing 1 end within 4.9%. It is the mirror of what held a1 up in the first design. The a1 case that set row 2 before (a1p_s1_1) stands at 3.8% of VDD at tt (tests/test_restore_hand.py).

The m8_narrow faults need M8 narrow enough to fail both rows. We ran the strike bench on the schematic with M8 at the kit's minimum width at commit 0ea5655, at every corner for 0.45 um and at the five hot corners and tt for the longer ones.

.. list-table::
   :header-rows: 1

   * - M8 (um)
     - corners with a flip (low end, high end)
     - worst restore_pct
   * - 0.3/0.45
     - 8 of 11, 3 of 11 (a2n_s0_0p2 every time)
     - 9.93 (ff_hot, a1p_s0_1)
   * - 0.3/0.50
     - 6 of 6, 5 of 6
     - 10.01 (ff_hot)
   * - 0.3/0.55
     - 6 of 6, 6 of 6
     - 10.04 (ff_hot)

The minimum width alone still restores a2 within the row's 10%, so the fault's patch also lengthens M8 to 0.50 um, the longest that the floorplan holds. Even so the margin of that catch is only 0.01 point on the schematic, and the sign-off run on the extracted cell decides it.

Floorplan
---------

The redesign's sizes no longer fit the first floorplan, whose boundary was 5.64 by 4.27 um (24.08 um2). The nmos strip grows by 0.3 um in height, and the specification allows 25 um2, so the cell must also get narrower. The thick-oxide column at the right edge sets the width, and we tried three arrangements of it.

.. list-table::
   :header-rows: 1

   * - attempt
     - boundary (um)
     - result
   * - the first floorplan, 0.3 um taller, M5 upright beside the thin pmos row
     - 5.64 by 4.57 (25.77 um2)
     - not drawn: the kit's pmosHV PCell draws 0.62 um of n-well and thick oxide around M5, which must stay 0.27 um from the thin pmos row, so M5 can't move left and the width can't shrink
   * - M5 upright, its left edge aligned with M8's
     - 5.34 by 4.57 (24.40 um2)
     - drawn, and the kit's DRC found TGO.b, TGO.d and TGO.e violations (M5's thick oxide reaches the thin pmos row and the tap strips) and pSD.b
   * - M5 turned by 90 degrees, the tap strips cut short of a thick-oxide column that runs through the mirrored rows
     - 5.34 by 4.57 (24.40 um2), then 5.39 by 4.57 (24.63 um2)
     - clean in the kit's DRC on a 3x3 mirrored array at every sizing of tests/test_layout.py, and in signoff's drc and lvs. We widened it by 0.05 um so that M8 can be 0.50 um long for the m8_narrow faults.

The README's Layout section describes the last one. Each DRC result above came from a 3x3 mirrored array run through the kit's run_drc.py in a scratch folder, as tests/test_layout.py does.

