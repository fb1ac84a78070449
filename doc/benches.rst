Benches
=======

The benches are ngspice decks under benches/, rendered by ``python -m virsel.benches`` from the Jinja2 templates in virsel/templates and committed with the generator. ``make`` stops with a message while a committed deck differs from the rendered one, and ``make benches`` rewrites them. signoff runs the write, halfselect and read decks itself on the extracted cell. The strike and strikex benches are several decks each, so signoff runs them as a command, ``python3 -m virsel.strikerun strike`` or ``strikex``, which writes each deck into its run folder with signoff's header and cell, runs the decks one after the other on one thread, and merges their figures. ``python -m virsel.sim BENCH`` runs any bench on the schematic of a sizing, which is the quick way to try a change before a sign-off run.

Columns
-------

Each deck places columns of 16 hard11t cells on their bitlines. Row 0 is accessed, and rows 1 to 15 hold the opposite data of row 0's target value with their wordlines low. Every column has a precharge pmos (1.0/0.13 um) and a write driver of a 2 um nmos and a 4 um pmos, and WL, WLB and WCT come from PWL stimuli through buffers of kit devices. RF and RFB are PWL sources, because the refresh generator is not drawn yet. The write, halfselect and read benches drive them at the low ends of the boost window, its guaranteed worst levels, so RF goes from 0 to 2.4 V and RFB from 1.2 to -1.5 V. The strike and strikex benches run every case at both ends of the window. Every bench releases RF and RFB over 0.5 ns, because a faster release kicks a1 of the unaccessed cells past 1.5 V across M3.

Most decks keep some of their columns reduced, so that a deck can hold many columns at a modest cost. A reduced column keeps its stimuli, its precharge and driver and its row 0 cell. Rows 1 to 15 keep their access devices M1 and M2 as bitline load, as kit devices with the widths of the sizing, the junction area and perimeter of single devices, and their cell side at the rail of their data. They also keep the gates of M8, M5 and M11, each as one kit device 15 times as wide on RF, RFB and WCT, and in the strike and strikex decks, where row 1 has a wordline of its own, the gates of M7 and M6 of row 1 on that wordline. Every line that a buffer or a stimulus drives therefore sees the load of a full column whatever the number of columns in the deck (review of the periphery, P2, in doc/design_review.rst). Without those gates a buffer or a generator would see a sixteenth of its load and switch far faster than in the array. Each gate device has its channel on db of the rows it stands for, where a1 and a2 sit while those cells hold, and columns of a strike deck that share a line and a stored state share one device through the kit device's own multiplier (m). The buffers of the strike and strikex decks are kit devices whose multiplier is the number of columns that they drive, so each column sees the edges of a buffer of its own. Until commit 8bd98f5 the strike decks' WCT buffer had one unit for every 16 reduced columns, so with 24 columns each unit drove 12 cells, and no reduced column carried the M8, M5, M7 and M6 gates. tests/test_loads.py sums the gate width on every driven line of every committed deck and requires that of full columns, and the buffers' multipliers equal to their columns. Each bench below says which of its columns are reduced, and Checks of the reduced decks (below) gives the tests that compare them with full columns.

Every transient runs on one thread with the KLU solver, and each deck saves only the vectors that its control block reads (doc/run_times.rst gives what both saved). The write, halfselect and read decks run at a tmax of 20 ps. Since commit 1d63ce3 the strike bench's three read decks run at 40 ps, which the plan allows where a test in CI finds the same deck at 20 ps within its bounds at tt (Figures and benches). The strikex decks met the same bounds at 40 ps, and ran at it in 1d63ce3, but since b826745 they are back at 20 ps, because their comparison cost the tests about as much time as the step saves each sign-off (doc/run_times.rst, tmax of 40 ps). tests/test_steps.py runs each deck at a larger step at both steps on the schematic and requires the same flips and counts, restore errors within 0.05 points of VDD, margins and levels within 3 mV, the charge within 0.2 points of Q and the deck's times within 1% (a lead under 100 ps within 1 ps, because a crossing is interpolated between solver steps), and each deck's comment gives the largest differences and the seconds of that comparison. The time that each case spends beyond its rail (the case line's `for`) is not compared, because it turns on where a slow tail crosses the rail: the decks at 20 ps moved it by up to 10% against the same decks at 10 ps at tt, while the deck's excursion_ns figure moved by at most 0.3% (the decks of 1820728 at 10, 20 and 30 ps and those of 8bd98f5 at 20, 30, 40 and 50 ps, at tt on the schematic, from a scratch script that is not committed). The strike bench's hold deck runs its hold transient with steps of up to 1 ns between breakpoints and its short transient at 20 ps (Strike bench below).

Cycles and timing
-----------------

Each deck starts its cells from .ic at the opposite of their first write, and the first cycle writes row 0 of every column, so every measured access follows a write that changed the data and a full access. The cycles are 2.8 ns apart. The times in the table are at the stimulus and are measured from the start of the cycle.

The buffers delay the wordline and WCT by about 100 ps. We take the wordline's delay as stim_lead_ps less the 300 ps lead of the refresh stimulus, and WCT's as the 700 ps from WCT's stimulus to the refresh's less stim_after_write_ps. In the tt runs on the schematic of the redesign sizes at commit 0ea5655 (doc/run_times.rst) the wordline's delay was 106 ps in the write bench and 96 ps in the read bench, and WCT's was 108 ps. In runs of the write and read benches at all 11 corners on the same sizes and commit (``--corners all --workers 2``, on cores 6 and 7) the delays lay between 80 and 136 ps.

.. list-table::
   :header-rows: 1

   * - event
     - write, written column (w0, w1)
     - write, half-selected, held bitline (h0, h1)
     - write, half-selected, floating bitline (f0, f1)
     - read (r0, r1)
   * - precharge off
     - 0.05 ns
     - stays on
     - 0.25 ns
     - 0.25 ns
   * - WCT falls, then the driver is on
     - 0.10 ns, 0.15 ns
     - stays high
     - stays high
     - stays high
   * - RF and RFB at 50%
     - 1.70 ns (WCT's rise + 0.70 ns)
     - 0.05 ns
     - 0.05 ns
     - 0.05 ns
   * - wordline rises
     - 0.35 ns
     - 0.35 ns
     - 0.35 ns
     - 0.35 ns
   * - WCT rises, driver off
     - 1.00 ns
     -
     -
     -
   * - wordline falls
     - 2.05 ns
     - 2.05 ns
     - 2.05 ns
     - 1.55 ns
   * - release edge (500 ps) starts
     - 2.25 ns
     - 0.55 ns
     - 0.55 ns
     - 0.55 ns
   * - precharge back on
     - 2.15 ns
     -
     - 2.15 ns
     - 1.65 ns

The written column's refresh comes after WCT is back high, and its wordline falls only after that refresh has passed 90% of its swing. The other columns are refreshed before the wordline rises and released after it has passed 90% of VDD.

Write, halfselect and read benches
----------------------------------

The write bench has six columns on one row. In the third cycle column w0 is written with 0 over a 1 and column w1 with 1 over a 0, while the other four are half-selected. Columns f0 and f1 hold 0 and 1 in row 0, and their bitlines are precharged and then left floating, as in a read, as the array's half-selected columns will be. Columns h0 and h1 hold 0 and 1 as well, but their bitlines stay held at VDD by their precharge. That is the harder case for read stability, and it is kept as a margin under the own row halfselect_errors.

The six columns run in two decks. benches/write.sp keeps w0 and w1 full and the four half-selected columns reduced, and benches/halfselect.sp, the halfselect bench, keeps those four full and w0 and w1 reduced, so row 0's wordline carries six cells in both. The write bench's rows have mismatch samples and the halfselect bench's do not, so each of the 40 samples runs 36 cells in place of 96, and each corner runs 36 and 66.

The read bench has two full columns, r0 holding 0 and r1 holding 1, which are read twice after their write. The write and read decks also print the refresh timing that their own stimuli give (the stim\_ figures). In the schematic runs of the write and read benches at all 11 corners at commit 0ea5655 (above), the hold (wordline at 90% to RF's fall through 90%) lay between 50 and 137 ps, and the refresh after a write (WCT to RF at 50%) between 564 and 610 ps.

A cell holds its data when d and db are on the right sides of VDD/2. The decks compute every figure with vector operations and measures that always find their event, so a failed write gives a long delay and never voids the run.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - definition
   * - write.t_write0_ps, write.t_write1_ps
     - the wordline's 50% rise to the crossing of d and db. The figure is the wordline's high time (about 1.7 ns) when the cell did not start from the other value, did not cross before the wordline fell, or did not hold the data 2 ns after WCT's rise and 2 ns after the wordline's fall.
   * - halfselect.errors
     - half-selected cells of h0 and h1, on held bitlines, that no longer hold their data 2 ns after the wordline's fall
   * - halfselect.float_errors
     - the same for f0 and f1, on floating bitlines
   * - halfselect.rise0_v, halfselect.drop1_v, read.disturb_v
     - the highest d of h0 (storing 0), the largest drop of d of h1 (storing 1) below VDD, and the highest d of r0 in its reads, each while the wordline is high, for the sizing record
   * - read.swing_mv
     - V(BL) of r1 minus V(BL) of r0, 1 ns after the wordline's 50% rise, the lesser of the two reads
   * - read.errors
     - reads whose swing is not positive, and read cells that no longer hold their data 1 ns after the wordline's fall
   * - write.unaccessed_errors, halfselect.unaccessed_errors, read.unaccessed_errors
     - cells of rows 1 to 15, in every full column of the bench, that no longer hold their data 0.1 ns before the end of the run (own rows write_unaccessed_errors, halfselect_unaccessed_errors and read_unaccessed_errors)

For example, ``python -m virsel.sim write --sizes FILE --corners all`` runs the write bench on the schematic of a sizing, one ngspice per run folder under build/sim/, and prints its figures per corner.

Strike bench
------------

The strike bench runs the 48 cases of rows 1 and 2, each at both ends of the boost window (VPP 2.4 V with VNN -1.5 V, and VPP 2.6 V with VNN -1.7 V), so it has 96 columns with one case each. The rows read the worse end. A case is a node and polarity (a1 positive, a2 negative, d and db either sign), a stored state and a timing, which is either hold or an onset 1.0, 0.5 or 0.2 ns before the read's wordline 50% rise. virsel.strike holds the case list and refuses an illegal case, such as a negative strike on a1.

The bench is four decks, one for each timing. benches/strike_hold.sp holds the 24 columns struck in hold, and benches/strike_read_1p0.sp, strike_read_0p5.sp and strike_read_0p2.sp the 24 struck at each onset before a read. ``python3 -m virsel.strikerun strike`` runs them once for each corner and sample under signoff and prints every case line and the bench's figures. The figures are merged from the totals that each deck prints by the same rules as one deck of all cases would use, and the refresh timing before the read (stim_lead_ps and stim_hold_ps), which every read deck measures, is the least of the three. ``python -m virsel.sim strike`` runs the same four decks on a schematic. The four decks have the same buffers and 24 columns in the same order, so under mismatch the k-th column of every deck draws the same variations. A sample therefore tries 24 different cells, and every case meets a new random cell in each of the 40 samples.

Every column is reduced. Row 0 is the struck hard11t cell. Row 1 keeps an access pair of its own with a wordline, so that the access to another row is a real access on the bitline, and rows 2 to 15 are one pair 14 times as wide with the junction area and perimeter of 14 single devices, their cell side tied to the opposite data. The widths are those of M1 and M2 of the sizing (sizes/default.json for the committed decks). The gates of M8, M5 and M11 of rows 1 to 15 load RF, RFB and WCT as described under Columns.

Each column is written across its data in the first cycle, because its cell starts from .ic at the opposite value. The second cycle reads row 1, so the struck cell is refreshed with its loop open and carries the release kick. The third cycle reads row 0.

.. list-table::
   :header-rows: 1

   * - group
     - cases
     - strike onset
     - read of row 0
   * - read
     - 36 at each end
     - 1.0, 0.5 and 0.2 ns before the wordline's 50% rise, taken as the stimulus edge plus the buffers' 93 ps at tt
     - third cycle, from 5.8 ns
   * - hold
     - 12 at each end
     - 5 ns after the release of the second cycle's refresh, at 8.8 ns
     - its refresh starts t_ref after the strike

The buffers' 93 ps is the strike bench's stim_lead_ps (393 ps) less the 300 ps lead, in the tt run on the schematic at commit 0ea5655 (doc/run_times.rst), where the three onsets came out at 1000.06, 500.06 and 200.06 ps (the stim_onset\_ figures). t_ref is 100 ns (virsel.strike.T_REF), set by the strike study (doc/strike_study.rst) well below the shortest time from a hold strike to a flip with no refresh, 1,350.5 ns at sf 125 C on the extracted cell of d5d5d18.

The strike is a behavioural current into the node,

::

    Q / (tau_fall - tau_rise) * (exp(-(t - t0)/tau_fall) - exp(-(t - t0)/tau_rise))    for t >= t0

with Q, tau_rise and tau_fall from the corner's parameters in the specification (20 fC, 20 ps and 200 ps at every corner). It flows through a 0 V source that measures its charge.

Each read deck runs one transient, to 10.85 ns at the deck's tmax (its comment gives the comparison). The hold deck runs two. The hold transient comes first, to 113.8 ns with steps of up to 1 ns, in which breakpoints force steps of at most 50 ps through every stimulus edge and through each hold strike until 1.5 ns after its onset, and steps of 10 ps through the measured wordline rise, where a1 and a2 move fast. A short transient to 10.8 ns at a tmax of 20 ps follows. hold_compare_mv compares the hold columns' d, db, a1 and a2 between the two transients 1.5 ns after the strike, so every run checks the hold transient's larger steps.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - definition
   * - strike.flips
     - cases whose d and db are not both on the right side of VDD/2 3 ns after the wordline of the read that follows the strike has fallen, at the worse window end (flips_low and flips_high per end)
   * - strike.restore_pct
     - the larger of \|V(a1) - rail\| and \|V(a2) - rail\| at the wordline's 50% rise, as a share of VDD, the worst of the hold and 1.0 ns cases at either end (restore_pct_low and restore_pct_high per end). The rail is the one that matches the stored data, and a level beyond the rail counts.
   * - strike.restore_pct_late
     - the same for the 0.5 and 0.2 ns onsets, printed for the study
   * - strike.excursion_v, strike.excursion_ns
     - the furthest that a struck node goes beyond its rail after t0, and the longest time that one stays beyond it, for the stress row
   * - strike.charge_error_pct
     - the worst charge delivered in 3 ns against Q, over every case
   * - strike.hold_compare_mv
     - the largest difference of the hold columns' d, db, a1 and a2 between the hold deck's two transients, 1.5 ns after the strike
   * - strike.margin_mv
     - the hardening margin, which gates nothing. Over the cases that did not flip, it is the least distance between VDD/2 and the furthest that d went towards the other rail from the strike to the flip check (negative when d crossed VDD/2 and came back). When every case flips it is the least signed distance of d or db, which is negative.
   * - stim_onset_*_ps, stim_lead_ps, stim_hold_ps, stim_hold_after_ns
     - the deck's own timing: each onset's lead on the wordline's 50% rise, the refresh before the read, and the time from the refresh's release to the hold strike

Every case also prints a line in the log,

::

    case COLUMN CASE END flip F restore R charge C beyond V for T margin M

where CASE is the node and sign, the state and the timing. For example, a2n_s0_0p2 is a negative strike on a2 of a cell storing 0, 0.2 ns before the wordline.

Strikex bench
-------------

The strikex bench strikes the four case sets of the reviews (the plan, Strike model): 48 cases near a periodic refresh, 72 after a write, 72 on the written column and 36 on the written row, 228 in all, each at both ends of the boost window. virsel.strike holds them (review_cases) and refuses a case that its set can't have, such as a PERIODIC in a set other than the written column's. The bench is in signoff/hard11t.toml since commit 40cf3d3 and runs at every corner, but not for the mismatch samples.

The bench is one deck for each onset of each set, 16 in all, on reduced columns like the strike bench's, with breakpoints through each strike's rise and the measured wordline's rise. A deck is named by its set, event and lead, so benches/strikex_aw_rd0p5.sp holds the after-write cases struck 0.5 ns before the read. ``python3 -m virsel.strikerun strikex`` runs the 16 decks once for each corner under signoff and merges each set's figures over its decks, and ``python -m virsel.sim strikex`` runs the same decks on a schematic.

Every column runs four cycles. The first two are the same in every set, as the second review asked: a write that changes the data of the struck cell (row 0), then one access, a read of row 1, so that the cell carries the release kick of a refresh with its loop open. The third cycle is the one that the set strikes around, and the fourth reads the struck cell. The flip is checked 3 ns after that read's wordline falls.

.. list-table::
   :header-rows: 1

   * - set
     - third cycle
     - struck cell
     - onsets (ns before the event, where it reaches the cell)
   * - near_refresh
     - a periodic refresh of every column, with no wordline: RF and RFB asserted 1.2 ns into the cycle, held 0.5 ns and released over 0.5 ns
     - row 0, unaccessed
     - 1.0, 0.5, 0.2 and 0 before RF's 50% rise
   * - after_write
     - a write of row 0 across the data that the first cycle wrote
     - row 0, just written
     - 0 before WCT's 50% rise, 0.2 before the post-write refresh's 50% rise, 0 before the wordline's 50% fall, and 1.0, 0.5 and 0.2 before the read's wordline 50% rise
   * - write_column
     - a write of row 1 of the same column with the opposite data
     - row 0, unaccessed on the written column
     - 0 before WCT's 50% fall and 0.2 and 0 before row 1's wordline 50% rise, each once with a PERIODIC inside the write
   * - write_row
     - a write on row 0 in which this column is half-selected, its bitline precharged and then floating
     - row 0, half-selected
     - 1.0, 0.5 and 0.2 before the wordline's 50% rise

The onsets are placed from the stimulus and the buffers' delays at tt: 93 ps for the wordline, and for WCT 108 ps rising and 117 ps falling. Each deck measures its events where they reach the struck cell, within the cycle, and prints its onset's lead as stim_SET_EVENTLEAD_ps. A deck whose event never comes fails on that measure. tests/test_strikex.py requires every lead within 20 ps at tt.

The written column's RF and RFB follow the generator's contract in the plan (Refresh generator and boost block). They stay inactive while WCT is low, and the refresh after the write serves a PERIODIC that came in the meantime. With PWL refresh lines the 36 write_column cases with a PERIODIC inside the write therefore see the same stimuli as the 36 without one. They are kept as cases of their own, each with its own case line and count in the totals, but since commit d793ef1 each is decided by the column of its twin without a PERIODIC, and the deck says so beside the column. Before that fold, a deck of their own ran the same circuit: at tt on the extracted cell the three decks with a PERIODIC printed the same case lines as their twins to every digit. The written column is therefore three decks, and the cases with a PERIODIC need columns of their own again once the refresh generator drives the lines.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - definition
   * - strikex.flips_SET, strikex.flips_SET_low, strikex.flips_SET_high
     - flips of a set's cases, at the worse window end and at each end
   * - strikex.restore_pct_after_write
     - the restore error of the after-write cases struck 1.0 ns before the read's wordline, at the worse end
   * - strikex.margin_mv, strikex.margin_SET_mv
     - the least margin of d over the cases that held, over every set and in each set, as in the strike bench
   * - strikex.restore_pct_late, strikex.excursion_v, strikex.excursion_ns, strikex.charge_error_pct
     - as in the strike bench, the greatest over every set

Strike6t bench
--------------

The strike6t bench strikes the unhardened 6T peer, sram6t, which row 1 asks to flip under the strike that hard11t holds. The peer is drawn from the same primitives as hard11t, with its own tap strips, and sized as the narrowest contacted 6T that the kit's PCells draw in our floorplan: access devices M1 and M2 at 0.3/0.13 um, pull-downs M4 and M6 at 0.45/0.13 um, and pull-ups M3 and M5 at 0.3/0.2 um. The pull-up's longer gate keeps it weaker than the access device, as is usual in an SRAM cell. With pull-ups at 0.3/0.13 um (and access devices at 0.4 um, pull-downs at 0.6 um) a 20 fC strike on the node held by a pull-up did not flip the cell in hold at ff -40 C and ff 125 C, where d came down only to 0.71 and 0.61 V (scratch probes of single cells on the schematic, not committed).

The bench is one deck, benches/strike6t.sp, rendered by virsel.strike6t from virsel/templates/strike6t.sp.j2, which signoff runs directly at every corner. It has 32 cases: d and db, each struck with either sign in both stored states, in hold and 1.0, 0.5 and 0.2 ns before the read's wordline 50% rise. Each case has a reduced 16-cell column of its own, with the access devices of rows 1 to 15 on BL and BLB, as in the strike bench, and the wordlines come from the strike bench's kit-device buffer scaled to the 34 columns. Every column is written across its data, then row 1 is read, then row 0. The hold strikes come 5 ns after row 1's wordline falls and the read of row 0 starts 5 ns after them, because a 6T has no refresh and a flip has settled long before. Two more columns are written and read in the same way with no strike, and the own row strike6t_unstruck_errors holds their data changes to zero, so a write or read that fails can't count as a flip.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - definition
   * - strike6t.flips
     - flips over the 32 cases, at least 1 (row strike_6t_flips)
   * - strike6t.flips_hold, strike6t.flips_read
     - the same over the 8 hold cases and the 24 cases before a read
   * - strike6t.margin_mv
     - the least margin of d over the cases that held, as in the strike bench
   * - strike6t.unstruck_flips, strike6t.unstruck_margin_mv
     - data changes and the least margin of d in the two columns that are not struck
   * - strike6t.charge_error_pct, strike6t.stim_onset_*_ps
     - the strike charge against q_strike, and the onsets that the deck achieved

Checks of the reduced decks
---------------------------

Three tests in every CI run compare the reduced decks with full columns, all at tt on the schematic of sizes/default.json, and two more hold the decks' loads and steps.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - test
     - comparison
   * - tests/test_write.py
     - the write and halfselect decks against one deck of the six full columns. The times must agree within 1 ps, the half-selected cells' levels within 1 mV, and the error counts exactly.
   * - tests/test_strike.py
     - the 48 cases at the low end of the window, each in a deck of its own with a full 16-cell column, against the reduced strike decks. Each case must give the same flip and a restore error within 0.05 points of VDD.
   * - tests/test_strikerun.py
     - one deck of all 96 strike columns against the four decks. The flips must be the same, the restore error within 0.02 points and the margin within 6 mV.
   * - tests/test_loads.py
     - every line that a buffer or a stimulus drives in every committed deck carries the gate width of full columns, and every strike buffer has as many units as the columns it drives
   * - tests/test_steps.py
     - every deck at a tmax above 20 ps against the same deck at 20 ps, within the plan's bounds (Columns above)

The strike comparison of tests/test_strike.py ran once more at ss_hot on the decks of 8bd98f5, outside CI, from a scratch script that is not committed (the 48 single-case full decks and the four reduced decks, six at a time on cores 0 to 5). Every flip agreed, the restore errors agreed within 0.042 points of VDD (a1p_s1_0p2) and the margins within 4.6 mV (dp_s1_hold). At tt the same script gave 0.041 points (a2n_s0_hold) and 2.4 mV, and on the decks of 1820728, before the gate loads, 0.040 points (a1p_s0_hold) and 2.3 mV. The bound of 0.05 points leaves about 0.01 points of room at both corners, and the hold cases are the nearest to it.

Before the write bench was split at commit 62b1c10, the deck of six full columns and the two decks ran once at tt and ss_hot on the extracted cell, and doc/run_times.rst gives how far their figures moved.

Results on the schematic
------------------------

The strikex bench ran on the schematic of sizes/default.json at all 11 corners at commit 27a69c4, with ``python -m virsel.sim strikex --corners all --workers 6`` on cores 2 to 7, when it was four decks. No case of any set flipped at either end at any corner. The least margins over the corners were -107.8 mV near a refresh and -107.8 mV on the written row (both ss_cold, a negative strike on d of a stored 1), 12.5 mV after a write (ss_hot) and -1301.7 mV on the written column (ss_cold). strikex.restore_pct_after_write was at most 7.15% (tt_hot), and the onsets lay within 31 ps of their events over the corners, because the buffers' delays move with the corner (within 2 ps at tt).

A negative margin means that d crossed VDD/2 and came back before the flip check. On the written column that is expected, because M11 is off while WCT is low, and a strike on d of an unaccessed cell moves d freely until WCT returns, as the second review's case 1 found. The near-refresh and write-row sets reach the same least margin because their weakest case is the same, a negative strike on d of a stored 1, which moves d furthest before the set's event comes. The strike bench's own cases give the same figure for it on the schematic. In the schematic run at tt of tests/test_strikerun.py within the CI run of 2c1d3be (whose code is that of 7b48dd3), dn_s1_hold and dn_s1_1 at the high end held with 22.3 and 22.9 mV, against 22.9 mV near a refresh at tt in the run above, so these sets find no weaker state than the strike bench at tt.

Results on the extracted cell
-----------------------------

In the sign-off run within the CI run at c706ce5 (the extracted cell, 11 corners, cores 0 and 1), from which doc/datasheet.rst was rendered, every strikex row was met at every corner. No case of any set flipped at either end, and strikex.restore_pct_after_write was at most 9.60% (ss_hot, low end).

.. list-table::
   :header-rows: 1

   * - set
     - least margin
     - where
   * - near_refresh
     - 75.5 mV
     - ss_hot, high end, dn_s1_nr_pr0p2
   * - after_write
     - 26.1 mV
     - ss_cold, both ends, dn_s1_aw_wctr0
   * - write_column
     - -1267.0 mV (d crossed VDD/2 and came back)
     - ss_cold, dp_s0_wc_wl0
   * - write_row
     - 75.6 mV
     - ss_hot, high end, dn_s1_wr_wl1

The extracted cell holds far more margin than the schematic, because the wiring adds capacitance to d and db. Its restore error after a write is higher (9.60% against 7.15%), for the same reason on a1 and a2. The strike bench's rows in the same run are given in the datasheet.

Figures moved by the full-column loads and the 40 ps step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since fab1b13 the decks carry the gate loads of full columns and the strike read decks run at 40 ps. We compared the report and the case lines of the sign-off run within the CI run at fab1b13 with those of a sign-off run of a clone of 1820728 (``signoff run signoff/hard11t.toml`` on cores 4 to 7), both on the same extracted cell. No case line changed its flip, over 4,896 strike and 5,016 strikex case lines at every corner and sample. Margins moved by at most 2.9 mV in the strike bench (dbn_s1_0p2, low end, ss_hot, from 570.0 to 567.2 mV) and 1.7 mV in the strikex bench (dn_s1_aw_rd0p5, high end, fs_hot), and restore errors by at most 0.024 points of VDD in the strike bench (dn_s0_0p2, a late case at ss_hot) and 0.003 points in the strikex bench. All four faults were caught in both runs.

.. list-table::
   :header-rows: 1

   * - figure
     - 1820728
     - fab1b13
   * - restore_error, worst (ss_hot)
     - 9.668%
     - 9.648%
   * - restore_error_mc, worst (tt sample 23)
     - 9.315%
     - 9.300%
   * - restore_error_after_write, worst (ss_hot)
     - 9.601%
     - 9.600%
   * - strike.margin_mv, least (ss_hot)
     - 75.6 mV
     - 76.6 mV
   * - strikex margin after a write, least (ss_cold)
     - 26.1 mV
     - 26.1 mV
   * - strikex margin near a refresh, least (ss_hot)
     - 75.5 mV
     - 75.7 mV
   * - strikex margin on the written row, least (ss_hot)
     - 75.6 mV
     - 75.8 mV
   * - strikex margin on the written column, least (ss_cold)
     - -1267.0 mV
     - -1267.0 mV
   * - write0_delay, worst (ss_cold)
     - 155.31 ps
     - 155.30 ps
   * - write0_delay_mc, write1_delay_mc, worst (tt samples 18 and 19)
     - 115.75, 120.41 ps
     - 115.68, 120.33 ps

The write bench's figures at the corners moved by at most 0.009 ps, and its mismatch figures by up to 0.13 ps. The write deck has four more kit devices (the gate loads of its reduced columns), and we take the larger move of the samples to come from mismatch draws that follow the devices of the deck, which we did not check further. The read and halfselect figures did not move. The sign-off run on the tree of 1d63ce3, whose strikex decks ran at 40 ps, had moved the strikex margins by up to 3.0 mV (a2n_s0_wr_wl0p2, low end, ss_hot) and the least after-write margin from 26.1 to 25.0 mV.

Refresh bench
-------------

benches/refresh.sp, rendered by ``python -m virsel.refreshbench render`` (and by ``python -m virsel.benches``), runs the refresh generator on nine columns in one transient of 18 ns. Column main_low has 16 hard11t cells at the low end of the boost window, and main_high the gates of the column's 16 M8 and M5 on RF and RFB at the high end. Both take ACCESS at 0.2 ns and the read's wordline at 3.7 ns, a write of row 0 with WCT low from 6.5 to 7.5 ns and its wordline high from 6.8 to 11.0 ns, and a PERIODIC of 2 ns from 13.0 ns. The drawn generator takes 2.0 to 3.7 ns from ACCESS to both lines at 90%, so the 3.5 ns from ACCESS to the wordline leaves the lead short at ss_cold and ss_hot. The other seven columns have the gate loads at the low end and the same cycles, with PERIODIC from WCT's fall, inside the write (400 ps), from WCT's rise and from 250 ps after it, with a second ACCESS from 100 ps before WCT falls, with an ACCESS pulse of 100 ps, and with PERIODIC held high from before the read to after the write. WLSENSE is the column's wordline, and WL and WCT come through buffers of kit devices. Every generator has supply sources of its own, so its charge can be read.

The deck writes its waveforms with wrdata, and ``python3 -m virsel.refreshbench measure``, the bench's post script, reads them in the run folder and prints the figures. RF is judged against 90% and 50% of its swing from 0 to VPP, and RFB of its swing from VDD to VNN. A refresh is at 90% when both lines are, and its first release edge is the earlier of RF falling or RFB rising through 90%.

.. list-table::
   :header-rows: 1

   * - figure
     - taken as
   * - lead_ps
     - read wordline at 50% less the access refresh at 90%, the least of the two main columns
   * - hold_ps
     - the access refresh's first release edge less the read wordline at 90%
   * - step1_pct
     - RF over VDD, and VDD less RFB over VDD, when the gate of each line's second-step device passes the middle of its swing, the least over the three refreshes of both main columns
   * - after_write_ps
     - WCT's rise at 50% to the post-write refresh at 50%, the main column's value nearest to either end of 500 to 1000 ps
   * - after_write_wl_ps
     - the written wordline's fall at 50% less the post-write refresh at 90%
   * - periodic_release_ps, periodic_width_ps
     - PERIODIC's fall to the periodic refresh's first release edge, and that edge less the refresh at 90%
   * - standby_pa
     - the charge from VDD, VPP and VNN from PERIODIC's rise to the end, VPP's and VNN's counted three times for an ideal two-stage pump, per cell at t_ref of 100 ns
   * - gate_errors
     - columns in which RF or RFB passes 50% into a refresh while WCT is low or within 500 ps of its rise, or stands beyond 90% 500 ps after WCT falls
   * - release_errors
     - columns whose access refresh is released before the wordline is at 90%, or whose write is followed by other than one refresh (counted at 90%) before its wordline falls, or by a release before that fall

At the low end the 50% point of RF is VDD, where the first step ends, so a start is counted at 90%. A refresh edge that never comes gives the run's length in the failing sense (a lead or hold of minus the run, a delay of the run, a width or share of zero), so a generator that misses its timing fails its rows, as a failed write gives a long delay; a missing stimulus edge, file or vector stops the script with a message and a non-zero status. tests/test_refreshbench.py draws waveforms with known edges and checks each figure just inside and just outside its row's limit, a refresh that never reaches 90%, and garbled and missing files. The deck took about 45 s a corner on one core with the extracted generator and cell (signoff sim, 25 December).
