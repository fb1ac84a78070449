Strike study
============

The strike benches answer yes or no at 20 fC. This study gives the numbers behind those answers: how much charge each node of hard11t and of its 6T peer takes to flip, at which onsets around a refresh 20 fC flips hard11t, how the restore error and the margin move with onset and charge, and how long a hold strike takes to flip a cell that is never refreshed, which sets the refresh interval t_ref.

Every figure below was measured with ``python -m virsel.study`` (virsel/study.py) on the netlists that signoff extracted from the layouts of commit d5d5d18, in its run of ``signoff run signoff/hard11t.toml`` on this host. The study read copies of build/signoff/hard11t/netlists/hard11t.spice and sram6t.spice, which the first line of each table names as build/study/netlists. The tables are committed under doc/study, one file per command and corner, each beginning with its command's settings. They are generated files, so a change of the cell is followed by a new run and not by an edit. The runs used two ngspice at a time, each on one thread, on cores 4 to 7 of this host while signoff ran on cores 0 to 3. The window tables of ss -40 C, tt 125 C, sf 125 C and fs 125 C were added later. They ran on the netlist that ``signoff run signoff/hard11t.toml --only drc,lvs,pex`` extracted at commit 6b45d3e, whose hard11t layout sources are those of d5d5d18, with two ngspice each on cores 2 to 7 (six for fs 125 C).

Critical charge in hold
-----------------------

The critical charge of a case is the least strike charge that flips the cell, found by bisection until the bracket is narrower than 0.25 fC or 2% of the charge. Each case is the strike bench's hold case alone in its deck, struck 5 ns after the release of a refresh for another row and read a full t_ref later, so no refresh comes near the strike. The search first tries the top of its range, and a case that holds there is reported as holding up to that charge, with no number.

hard11t held every legal hold case, all 12 of them at both ends of the boost window, up to 1000 fC, at tt and at ss 125 C (doc/study/qcrit_hard11t_tt.txt and qcrit_hard11t_ss_hot.txt, 24 runs each). This is what the blocked loop promises. In hold, a1 and a2 are cut off from db, so a strike on d or db moves that node and the inverter that it drives, and M3 and M4 pull d back once the strike has passed. A strike on a1 or a2 turns off the device that it gates and leaves d floating, and the next refresh restores a1 and a2 from db. At 200 fC a strike on d carries d across VDD/2 and back before the read, so such a case counts as held, because the flip is judged 3 ns after the read.

The 6T peer flips in hold when its node held by a pull-up is pulled down, and a strike on the node held by a pull-down needs about three times the charge. The four strikes that push a node towards its own rail never flip it.

.. list-table::
   :header-rows: 1

   * - corner
     - pulled down, d storing 1 or db storing 1 (fC)
     - raised, d storing 0 or db storing 0 (fC)
   * - tt
     - 14.12
     - 46.47
   * - tt -40 C
     - 15.28
     - 50.36
   * - tt 125 C
     - 13.15
     - 39.48
   * - ss -40 C
     - 14.70
     - 45.70
   * - ss 125 C
     - 11.98
     - 35.79
   * - ff -40 C
     - 16.84
     - 55.03
   * - ff 125 C
     - 14.70
     - 41.81
   * - sf -40 C
     - 16.06
     - 46.47
   * - sf 125 C
     - 13.73
     - 36.95
   * - fs -40 C
     - 14.70
     - 53.47
   * - fs 125 C
     - 12.56
     - 41.03

The worst corner of the 6T is ss 125 C, at 11.98 fC. The strike's 200 ps fall time makes it a current of about 77 uA at its peak rather than a charge dropped on the node, so the cell flips when that current outlasts the device that restores the node. On the extracted 6T at tt, with d held at VDD/2 in a DC solution, the pull-up M3 gives 36.3 uA into d and the pull-down M4 takes 148 uA from it. The peer is the narrowest contacted 6T that our floorplan draws, with pull-ups at 0.3/0.2 um, and the bench notes in doc/benches.rst (Strike6t bench) say why the pull-up is longer than the access device.

The search was compared once with a hand estimate. With the strike taken as a decaying current Q/tau e^(-t/tau) against a constant restoring current I, the node moves by the charge that the strike delivers while it is the larger, Q - I tau (1 + ln(Q / I tau)), and it flips when that charge reaches C times the swing to VDD/2. On the 6T schematic at tt a DC solution gave I = 36.3 uA from M3 at d = 0.6 V, and an AC solution gave the node's capacitance as 2.35 fF, so the estimate is 12.76 fC against the search's 13.13 fC. tests/test_qcrit_hand.py repeats this comparison in CI and holds the ratio within 0.75 to 1.33. On the extracted 6T the same deck gave 2.92 fF, an estimate of 13.5 fC, and a single cell in a scratch deck (not committed) held at 14 fC and flipped at 15 fC, against the study's 14.12 fC.

Onset windows at 20 fC
----------------------

Each scan strikes every legal pair in both states at both ends of the boost window, with the onset moved in 50 ps steps. The access scan runs from 1.5 ns before the read's wordline 50% rise to 1.0 ns after it, in the strike bench's read group with every strike moved, and the periodic scan runs from 1.5 ns before a periodic refresh's 50% rise to 1.5 ns after it, in the strikex bench's near-refresh set. The study ran them at tt and at ss 125 C, the corner with the least strike margin in the sign-off run (doc/study/window_tt.txt and window_ss_hot.txt, 564 s for ss 125 C), and later at ss -40 C, tt 125 C, sf 125 C and fs 125 C (window_ss_cold.txt, window_tt_hot.txt, window_sf_hot.txt and window_fs_hot.txt). These are six of the 11 corners. tt -40 C, the ff corners, sf -40 C and fs -40 C were not scanned.

At tt no onset of either scan flips the cell. The least margin of the access scan is 149.2 mV, for -20 fC on a2 of a stored 0 struck at the wordline's rise. At ss 125 C the periodic scan flips nothing, with a least margin of 75.7 mV. The access scan, however, flips the same case, a2n_s0, at every onset from 0.10 ns before the wordline's rise to 0.10 ns after it, at one or both ends of the window (8 flips over 5 onsets). The same case flips at ss -40 C from 0.05 ns before the rise to 0.05 ns after it (5 flips over 3 onsets), and at sf 125 C at 0.05 ns before the rise and at the rise, at the low end (2 flips). It held at every onset at tt 125 C and fs 125 C, whose least access margins near the rise were 94.8 mV and 139.4 mV, both 0.05 ns before it. A probe outside this project reported flips of this case at tt 125 C and fs 125 C as well, 0.05 ns before the rise. Scratch runs of the access scan in 10 ps steps from 0.15 ns before the rise to 0.05 ns after it (not committed) did not reproduce them. With the benches' refresh lead (398 ps at tt 125 C) and with it cut by 100 ps to 298 ps, the case held at both corners, with least margins of 73.1 mV at tt 125 C and 133.9 mV at fs 125 C, both with the shorter lead. The periodic scan flipped nothing at any of the six corners. The locked onsets stop at 0.2 ns before the rise, where that case held with 200.5 mV at the low end at ss 125 C, so row 1 passes while 20 fC can still flip the cell at ss -40 C and at ss and sf 125 C. The refresh has joined a2 to db through M8 by then, and the wordline joins it through M7 as the strike's current peaks, so the strike pulls db and a2 down together while the precharged bitline raises d through M1 and M2 against a pull-down that a2 has turned off. It is the mechanism of S2 in the design review, moved 0.1 to 0.3 ns later. The case is written as tests/test_window.py, which flips at ss 125 C on the schematic at 0.05 ns before the rise and stands as the listed miss virsel:miss:strike_window_a2n_s0. A fix in the plan's terms is a stronger db inverter or pull-down path (M9, M4 and M11), which the sizer has to weigh against the write and the area, and no row or onset is changed for it.

Restore error against onset
---------------------------

The restore error of the access scan, the worst over the cases at each onset, stays near its hold value until the strike is still flowing at the rise. At tt it is 9.09% at 1.0 ns before the rise, 9.31% at 0.85 ns and 11.12% at 0.75 ns, and it peaks at 84.3% at 0.10 ns. At ss 125 C it is 9.65% at 1.0 ns, 10.39% at 0.85 ns and 102.9% at 0.10 ns. At the rise itself it falls back to 8.9% at tt, only because the strike has hardly started there. Row 2 reads the hold and 1.0 ns cases, whose charge is 99% delivered at the rise, and the 1.0 ns figures above are the sign-off run's (9.085% at tt and 9.648% at ss 125 C). From 0.85 ns on the strike's tail keeps a1 or a2 off its rail whatever the refresh does, as R3 in the design review explains. Each scan table gives the figure at every onset.

Margin against charge
---------------------

The strike bench's four decks and the strikex bench's 16, run with the strike charge set to 10, 20, 30 and 40 fC (doc/study/margins_tt.txt in 394 s and margins_ss_hot.txt in 445 s). The margin is the least distance of d from VDD/2 over the cases that held, so a negative margin with no flip means that d crossed VDD/2 and came back before the flip check.

.. list-table::
   :header-rows: 1

   * - cases
     - tt, 10 / 20 / 30 / 40 fC (mV)
     - flips at tt
     - ss 125 C, 10 / 20 / 30 / 40 fC (mV)
     - flips at ss 125 C
   * - strike (48 cases)
     - 346.1 / 185.0 / -106.5 / -531.9
     - 0 / 0 / 0 / 3
     - 331.2 / 76.6 / -273.2 / -825.5
     - 0 / 0 / 1 / 3
   * - near refresh (48)
     - 370.6 / 185.0 / -106.4 / -532.2
     - 0 / 0 / 0 / 2
     - 371.0 / 75.7 / -273.3 / -825.3
     - 0 / 0 / 1 / 2
   * - after write (72)
     - 346.1 / 208.8 / -69.1 / 146.1
     - 0 / 0 / 0 / 7
     - 331.1 / 76.5 / -272.9 / 234.1
     - 0 / 0 / 2 / 7
   * - write column (72)
     - -345.6 / -1186.4 / -1353.6 / -1461.0
     - 0 / 0 / 0 / 0
     - -348.8 / -1195.5 / -1346.8 / -1395.8
     - 0 / 0 / 0 / 0
   * - write row (36)
     - 345.9 / 185.0 / -106.3 / -532.2
     - 0 / 0 / 0 / 3
     - 329.1 / 75.8 / -273.2 / -825.2
     - 0 / 0 / 1 / 3

At the locked onsets hard11t holds 30 fC at tt, and it first flips at 30 fC at ss 125 C, where -d of a stored 1 struck 0.5 ns before the read is the case. The 6T flips at 12 to 17 fC in hold, so at the locked onsets hard11t takes more than twice the 6T's critical charge at tt and between 1.7 and 2.5 times at ss 125 C. Between the locked onsets it takes less at ss 125 C, where 20 fC flips it in the window above. The 20 fC figures agree with the sign-off run's within 0.1 mV. The written column's margin is negative at every charge without a flip, because a strike on d of an unaccessed cell while WCT is low moves d freely until M11 turns on again, and the loop, still open, restores it.

Hold strike to flip with no refresh, and t_ref
----------------------------------------------

strike.hold_flip_ns is the shortest time from a hold strike to a flip when no refresh comes at all. The study runs the strike bench's hold cases, every legal pair in both states at both ends of the window, with the read moved beyond a window of 50 us and a step of up to 10 ns between breakpoints once the strike has passed. A flip is d's last crossing of VDD/2 with d still on the far side at the end of the window. The strike charge stayed within 0.089% of Q, inside the plan's 0.2%, and the long transient agreed with the 20 ps one within 1.76 mV at 1.5 ns after the strike. Each corner took 35 to 51 s with two ngspice (doc/study/holdflip_CORNER.txt, 11 files).

Only one case flips within 50 us at any corner: -20 fC on a2 of a stored 0 at sf 125 C, 1350.5 ns after the strike at the low end of the window and 1351.0 ns at the high end. The strike turns M4 off, a1 keeps M3 off, and the bitline leaks into d through M1 and M2 until it crosses VDD/2. At every other corner d stays below VDD/2 until a2 has come back, and we take sf 125 C to be the worst because its fast pmos M2 leaks the most while its slow nmos M7 and M8 bring a2 back the slowest. The study did not split the two.

t_ref stays at 100 ns (virsel.strike.T_REF), 13.5 times below that shortest time. The strike benches' hold cases already wait 100 ns between the strike and the read's refresh. The plan's earlier probe with guess sizes gave 0.72 us at sf 125 C (design review O1). The mismatch samples were not run in this study, so it is not known how much of the factor of 13.5 their spread takes.

The campaign's time
-------------------

``python -m virsel.study timing`` runs the strike bench once as signoff does, four decks one after the other, and once the naive way, with each of its 48 cases at each window end rendered alone and run as its own ngspice process, one after the other, on the same core (core 7, doc/study/timing_tt.txt). On the extracted cell at tt the four decks took 35.8 s and the 96 processes 72.1 s, a ratio of 2.02. Both gave the same flips, and restore errors within 1% of VDD in every case line. On the schematic an earlier run of the same command, with the study code of f47fd8f on core 0, gave 35.0 s against 68.9 s (1.97). The batched decks gain less than their column count suggests, because the solver steps through every strike of a deck in all of its columns, which is why the bench has one deck for each onset (doc/run_times.rst).

What was not run
----------------

The scans and margins ran at two corners, the critical charges of hard11t at two and those of the 6T and the hold-flip times at all 11. No part of the study ran on mismatch samples. The critical charges near a refresh were not searched, since the margin table brackets them between 20 and 30 fC at ss 125 C and between 30 and 40 fC at tt.
