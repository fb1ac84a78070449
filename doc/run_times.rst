Run times
=========

The plan's budget gives CI an hour on 2 cores (the plan, Budgets). We time it on a clean clone with ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, which prints the seconds of each step: the tests, the build, the kit's LVS and signoff's run of signoff/hard11t.toml, whose spec check runs the benches at every corner and sample and whose faults check runs the planted faults. The benches' own seconds come from the seconds that virsel.strikerun prints for each deck, or from ngspice's ``rusage all`` in copies of a deck.

Runs
----

Every CI run in the table ran on a clean clone with the command above. The other rows are measured runs outside CI, named by their command and commit. A strike run is one corner or sample of the strike bench, all its decks, and the strikex figure is one corner of all its decks. The tests, spec and faults columns and the total are seconds of the CI steps, and the bench columns are seconds a run. An empty cell was not measured or not recorded.

.. list-table::
   :header-rows: 1
   :widths: 10 30 6 6 6 6 8 8 7 7 6

   * - run
     - what changed
     - tests
     - spec
     - faults
     - total
     - strike run
     - strikex, a corner
     - write
     - halfselect
     - read
   * - 0ea5655, virsel.sim at tt on the schematic, core 7
     - redesign window and sizes as a trial, the strike bench one deck of 96 columns, the write bench one deck of six full columns
     -
     -
     -
     -
     - 95.6
     -
     - 19.8
     -
     - 4.5
   * - 8be8181, CI
     - write, read and strike benches with the first sizes, signoff 2,644 s in all (review after the strike bench, S4, in doc/design_review.rst)
     -
     -
     -
     - 2,870
     -
     -
     -
     -
     -
   * - ebd5c6b, CI
     - the redesign's sizes and floorplan as default (50ddc91). A sign-off run on the other six cores overlapped the first 36 minutes.
     - 317
     - 2,935
     - 1,198
     - 4,460
     -
     -
     -
     -
     -
   * - ebd5c6b with the saves added, virsel.sim at ss_hot on the schematic, cores 2 to 7 at once
     - saves of only the vectors read (without them in parentheses)
     -
     -
     -
     -
     - 75.9 (80.9)
     -
     - 20.8 (24.9)
     -
     - 4.9 (4.3)
   * - 042db53, CI
     - saves of only the vectors read
     - 285
     - 2,775
     - 1,062
     - 4,129
     -
     -
     -
     -
     -
   * - 53ebb3d, CI
     - strike bench in two decks, hold and read. A sign-off run and strikex runs used cores 2 to 7, and a 39 s test run shared cores 0 and 1 for part of the run.
     - 352
     - 1,673
     - 614
     - 2,649
     -
     -
     -
     -
     -
   * - 53ebb3d, signoff sim of the strike bench at tt and its 40 samples, 8 cores at once
     - as above
     -
     -
     -
     -
     - 43.2 (hold 12.7, read 30.5)
     -
     -
     -
     -
   * - 1b298fd, CI, nothing else running
     - strikex bench built outside the configuration (27a69c4), the planted patches checked by a test (7b48dd3)
     - 278
     - 1,303
     - 532
     - 2,119
     - 31.6 (hold 9.2, read 22.4)
     -
     -
     -
     -
   * - 6cc8936, sign-off run, branch strikex-config, cores 2 to 7 while a CI run used cores 0 and 1
     - strikex in the configuration as four decks, one for each set
     -
     -
     -
     -
     -
     - 212
     -
     -
     -
   * - 2c1d3be, CI, branch strikex-config, nothing else running
     - as 6cc8936
     - 290
     - 2,663
     - 552
     - 3,510
     -
     -
     -
     -
     -
   * - 40cf3d3, CI
     - strike and strikex decks split by onset, strikex in the configuration as 19 decks
     - 307
     - 2,348
     - 554
     - 3,219
     -
     - 166 to 182
     -
     -
     -
   * - c706ce5, CI, nothing else running
     - write and read decks on KLU (1ebac9e), the strike tests in make test sharing one run of the bench (951c9d5, 6c58e6a), the write bench in two decks (62b1c10), the PERIODIC twins folded into 16 strikex decks (d793ef1)
     - 342
     - 2,094
     - 401
     - 2,848
     - 31.8 (hold 11.0, each read deck 6.8 to 7.1)
     - 143.0 (132.4 to 170.6)
     - 8.2
     - 13.0
     - 5.4
   * - 1820728, CI
     - documents only (the datasheet, the README and the design review), so the code and configuration are those of c706ce5
     - 309
     - 1,804
     - 354
     - 2,478
     - 31.8
     - 114.9
     - 5.4
     - 9.3
     - 4.0
   * - 1d63ce3, signoff run on cores 2 to 7 while the tests ran on cores 0 and 1
     - gate loads of full columns in every reduced column, the strike read and strikex decks at 40 ps
     -
     - 606
     - 372
     -
     - 28.1
     - 121.2
     -
     -
     -
   * - fab1b13, CI
     - gate loads of full columns, the strike read decks at 40 ps and the strikex decks at 20 ps, the comparisons of tests/test_steps.py and tests/test_loads.py, one pytest worker per core
     - 318
     - 2,065
     - 449
     - 2,842
     - 30.5
     - 160.6
     -
     -
     -
   * - 37c5116, CI on cores 0 and 1, beside the next run on cores 2 and 3
     - the code of fab1b13 with a stricter check of an extracted netlist in ``virsel strike``
     - 352
     - 2,440
     - 522
     - 3,325
     - 38.0
     - 164.2
     -
     -
     -
   * - 1820728 again, CI on cores 2 and 3, beside the run above
     - nothing, run again to compare with 37c5116 on the same host at the same time
     - 356
     - 2,511
     - 521
     - 3,397
     - 41.3
     - 165.2
     -
     -
     -
   * - 10d5197, CI on cores 0 and 1, from its 3,680th second beside the next two runs on cores 2 to 5
     - the 6T peer's strike6t bench in the configuration, the strike study's tests
     - 529
     - 3,798
     - 837
     - 5,187
     - 61.0
     - 299.0
     - 11.6
     - 21.6
     - 8.3
   * - 10d5197 again, CI on cores 2 and 3, beside the next run
     - nothing, run again beside 5762345 to measure what issue 25 adds
     - 643
     - 4,031
     - 763
     - 5,467
     - 84.2
     - 315.0
     - 10.4
     - 23.1
     - 6.9
   * - 5762345, CI on cores 4 and 5, beside the run above
     - the last commit of issue 33, before the 6T peer
     - 619
     - 3,858
     - 796
     - 5,291
     - 73.1
     - 294.2
     - 10.3
     - 21.3
     - 6.9
   * - ce32eeb, CI on cores 0 and 1, alone on the host
     - nothing since 10d5197 but documents
     - 322
     - 2,304
     - 438
     - 3,078
     - 31.6
     - 142.4
     - 9.0
     - 11.0
     - 5.7
   * - 22e080f, CI on cores 0 and 1, alone on the host
     - the refresh generator drawn inside its tap ring, its refresh bench at every corner, the two tapring_removed faults, and the tests of the tap ring, the generator's layout, the refresh bench's figures and the refresh study
     - 428
     - 2,437
     - 422
     - 3,306
     -
     -
     -
     -
     -
   * - f0e7bca, CI on cores 0 and 1, alone on the host
     - the generator's layout may split its thick-oxide domains into more bands (today's drawing unchanged), and its tests
     - 450
     - 2,062
     - 407
     - 2,934
     -
     -
     -
     -
     -
   * - ae220c7, CI on cores 0 and 1, alone on the host
     - documents on what rows 1 and 2 cover, the strike window at six corners and the stress of the built cell, the datasheet's notes and their tests; no deck changed
     - 564
     - 3,025
     - 598
     - 4,206
     -
     -
     -
     -
     -

The runs at ebd5c6b and 042db53 are over the hour. Commits 2c1d3be and 6cc8936 lie on the branch strikex-config, which is not part of main. The 212 s a corner of strikex with four decks was measured in the sign-off run on the tree of 6cc8936, and not in the CI run at 2c1d3be, which gives only the CI steps. That CI run was 90 s inside the hour, too close to hold on a slower machine and with no room for the benches still to come, so the bench stayed out of the configuration until the split by onset.

The same decks can take very different times from one run to the next on this machine. The runs at c706ce5 and 1820728 have the same code and took 2,848 and 2,478 s. In an earlier CI run of the work that led to c706ce5, stopped before its end, the strike bench's hold deck took 14.4 s and its read decks about 8.7 s, up to 40% more than in the run at c706ce5. A slower host could therefore take CI close to its hour.

The CI run at fab1b13 took 364 s more than the one at 1820728, although each of its decks costs less or about 5% more. The host ran slower that day. After that run, the strikex decks of 1820728 and of fab1b13 ran at tt on its extracted cell on the same two cores, two at a time, each deck's two forms one after the other, and took 142.1 and 149.3 s in all (a scratch script, not committed), where the strikex decks of 1820728 had taken 114.9 s a corner in its own CI run. A sign-off run of a clone of 1820728 on cores 4 to 7 earlier the same day had taken 114.8 s at tt. To compare the two on equal terms, clean clones of 37c5116 (whose decks are those of fab1b13) and of 1820728 then ran CI at the same time, on cores 0 and 1 and on cores 2 and 3. Both passed and printed the same figures as their earlier runs. 37c5116 took 3,325 s against 3,397 s, 72 s less: the tests took 352 against 356 s, the spec check 2,440 against 2,511 s and the faults check 522 against 521 s. The two runs slowed each other, so both took far longer than either alone, and 37c5116 stayed inside the hour.

What each lever gave
--------------------

The saves of only the vectors read change no solver step, so they give the same figures in less memory and time. At ss_hot on the schematic (commit ebd5c6b with the saves added) they took 6% off the strike deck and 16% off the write deck, and the read deck took 0.6 s longer. CI went from 4,460 to 4,129 s, though part of that difference is the overlapping sign-off run at ebd5c6b.

The split of the strike bench into a hold deck and a read deck gave the largest single saving. In one deck both transients carried all 96 columns, though each decided only its own group. Split, the hold transient carries only the 24 hold columns and the read deck has no hold transient, and the bench took 41% less at tt and ss_hot on the extracted cell of 8b287bf. CI fell to 2,649 s at 53ebb3d and 2,119 s at 1b298fd.

The split by onset puts the cases of one onset in each strike and strikex deck, so no column pays for the fine steps that follow the strikes of other onsets. At tt on the extracted cell of the sign-off run at 1b298fd it took the strikex bench from 216.5 to 149.6 s a corner and the strike bench's read cases 17% less, which let strikex join the configuration with CI at 3,219 s.

The write bench in two decks keeps the written columns full in the write deck, which has the mismatch samples, and the half-selected columns full in the halfselect deck, which runs at the corners only. Each write run simulates 36 cells in place of 96. The fold of the PERIODIC twins decides the 36 written-column cases with a PERIODIC by their twins' columns, whose stimuli are the same while the refresh lines are PWL, which takes the written column from six decks to three and strikex from 19 decks to 16. The written column took 49.4 s as six decks at tt on the extracted cell (Decks of one onset, below) and 26.6 s a corner on average as three decks in the CI run at c706ce5. With both, CI took 2,848 s at c706ce5.

KLU gave the same figures as ngspice's default solver in 8% to 16% less time in the runs that KLU (below) names, and every deck uses it.

A tmax of 40 ps on the decks of one onset was taken at 951c9d5 and 6c58e6a and taken back at 71daeca (tmax of 40 ps, below). Three more levers were measured at dfcacff and not taken. A larger tmax on the decks of several onsets did not shorten them, because truncation error and the stimulus corners, not tmax, set their steps. Breakpoints only at each strike's onset saved 10% to 15% but moved margins by up to 4.8 mV and raised the charge error from 0.03% to 0.33%. The options ``method=gear``, ``trtol=10`` and ``xmu=0.4`` changed the case lines but not the time. The sections below give each measurement with its run.

The strike bench in one deck
----------------------------

We timed the benches at tt on the schematic of the redesign sizes at commit 0ea5655, one ngspice at a time on core 7 while other jobs ran on the other cores. The strike bench was then one deck of both groups. Each bench ran once through virsel.sim, for example

::

    taskset -c 7 .venv/bin/python -m virsel.sim strike --sizes sizes/trials/redesign.json --corners tt --workers 1

which took 95.6 s for the strike bench, 19.8 s for the write bench and 4.5 s for the read bench. The parts of each run were then timed from a copy of its deck.sp with ``rusage all`` after loading the deck and after each transient, run as ``taskset -c 7 ngspice -b deck.sp`` in the run folder with the kit's .spiceinit, as virsel.sim runs it. The copies printed the same case lines and figures. The times are ngspice's elapsed times, and the CPU time of each run was within 1% of its elapsed time. The strike bench's copy ran twice. The same deck took up to 17% longer in one run than in another, so the figures are good to about that.

.. list-table::
   :header-rows: 1

   * - bench
     - part
     - seconds
     - columns
     - seconds per column
   * - strike
     - loading the deck and the models
     - 5.0, 4.0
     -
     -
   * - strike
     - hold transient, to 113.8 ns with steps of up to 1 ns
     - 35.0, 36.2
     - 96
     - 0.36, 0.38
   * - strike
     - measures of the hold transient
     - 1.6, 1.5
     -
     -
   * - strike
     - short transient, to 10.85 ns at a tmax of 20 ps
     - 41.0, 37.8
     - 96
     - 0.43, 0.39
   * - strike
     - measures of the short transient and the report
     - 7.6, 6.3
     -
     -
   * - strike
     - whole run
     - 90.1, 85.7
     - 96
     - 0.94, 0.89
   * - write
     - whole run, of which the transient 19.1 s
     - 23.2
     - 6
     - 3.9
   * - read
     - whole run, of which the transient 3.4 s
     - 4.4
     - 2
     - 2.2

Both transients of that deck carried all 96 columns, but each decided only its own group. The hold transient decides the 24 hold cases, 1.46 and 1.51 s per case, and the short transient the 72 read cases, 0.57 and 0.52 s per case. The hold group's share of the whole run, its transient and measures, is 41% and 44%. To see what each group costs on its own, we also rendered the deck with only the read cases and with only the hold cases (render_strike with a case list) and timed each in the same way. The read group's deck of 72 columns took 37.1 s, of which 30.5 s its short transient, and the hold group's deck of 24 columns took 12.2 s, of which 5.8 s its hold transient and 4.8 s its short transient.

Hold and read decks
-------------------

The bench was split into those two decks at commit 53ebb3d. A deck of one group takes other solver steps than the deck of both, so the figures can't be the same to every digit, and we compared the two on the extracted cell before the split was made. The one deck and the two decks, rendered from the same templates and sizes, ran at tt and at ss_hot on the extracted netlist of the layout at 8b287bf (``signoff extract``), each on a core of its own at once (cores 1 to 6), from a scratch script that is not committed. The one deck took 82.3 and 81.3 s, the hold deck 13.7 and 12.6 s and the read deck 34.7 and 33.9 s, 41% less in all.

All 72 read case lines came out the same at both corners. Of the 24 hold case lines, 17 at tt and 20 at ss_hot differed: the restore error by at most 0.0002 points of VDD, the margin and the excursion beyond the rail by at most 0.07 mV, and the time beyond the rail by up to 1.1 ns of 101 ns, about the hold transient's largest step of 1 ns. Each difference lies well inside the hold transient's own step check, hold_compare_mv, which was 1.3 mV in the one deck at tt. No flip changed. ``signoff sim signoff/hard11t.toml strike --corner tt`` on the tree of 53ebb3d then gave the bench's figures at tt equal to those of the sign-off run at ebd5c6b to every printed digit, except margin_mv (184.916 against 184.9 mV) and hold_compare_mv (2.02 against 1.34 mV, now a comparison within the hold deck alone). Until the split by onset, tests/test_strikerun.py ran the one deck against the two decks on the schematic at tt in every CI run and required the same flips and every case line within about ten times the differences above.

The command printed each deck's seconds in the same signoff sim, 41 runs at tt and its samples on 8 cores at once. The hold deck took 12.7 s and the read deck 30.5 s on average, 43.2 s a run, or 0.45 s a case at one window end.

Saves of the vectors read
-------------------------

Each deck saves exactly the vectors that its control block reads (virsel.benches.with_saves), which changes no solver step. At ss_hot on the schematic the decks with and without the saves printed the same case lines and figures. The one strike deck took 75.9 s against 80.9 s, the write bench 20.8 s against 24.9 s and the read bench 4.9 s against 4.3 s (one run each on cores 2 to 7 at once, at commit ebd5c6b with the saves added).

Where a strike run's time goes
------------------------------

Where the rest of a strike run's time goes, and which of the plan's other levers help, we measured at tt on the schematic at commit dfcacff, one ngspice per core on cores 2 to 7 with CI on cores 0 and 1, from copies of the committed decks (scratch scripts, not committed). The read deck with ``rusage all`` took 20.2 s in all: 2.2 s to load and expand the deck and models, 17.9 s of transient and 0.8 s of measures. The transient took 943 accepted time points (42 rejected) and 2,869 Newton iterations, about three a point, and 16.4 s of it went into loading the matrix, that is into evaluating the kit's PSP devices, about 1,300 of them.

A larger tmax did not help the decks of that time, which struck at several onsets each. The strikex after-write and write-row decks with tmax 50 ps and 100 ps (and breakpoints through each strike's rise and fall in place of its rise alone) took 73.1 and 70.6 s, and 27.1 and 28.3 s, against 73.4 and 28.8 s at 20 ps, because truncation error and the stimulus corners, not tmax, set their steps. On the strike bench's read deck a tmax of 100 ps did cut the time points from 943 to 616, because its last 3 ns, after the read, had run at the 20 ps limit, but the run took only 17% less (19.4 against 23.4 s) and the least margin, 22.9 mV for a negative strike on d of a stored 1 at 1.0 ns, moved by 3.5 mV.

The options ``method=gear``, ``trtol=10`` and ``xmu=0.4`` changed the read deck's case lines but not its time (24.4 to 24.7 s against 24.4 s). Keeping only a breakpoint at each strike's onset, without the eight more through its first 160 ps, saved 15% and 10% on the same two strikex decks, but it moved margins by up to 4.8 mV and beyond-the-rail excursions by up to 14 mV, and raised the charge error from 0.03% to 0.33%, so the breakpoints stay.

Decks of one onset
------------------

Since commit 40cf3d3 every strike and strikex deck holds the cases of one onset. The solver steps finely through the first 160 ps of every strike and the tail that follows, and in a deck of several onsets every column pays for the fine steps of all of them. A strikex deck of one onset (24 columns, after a write, 0.2 ns before the refresh that follows it) took 1,017 accepted time points at tt on the extracted cell, 533 of them at the 20 ps limit, and 7.0 s of its 7.9 s in the transient.

Before the split was made we ran the decks of all onsets and the decks of one onset, rendered from the same templates and sizes, at tt on the extracted cell of the sign-off run within the CI run at 1b298fd (the layout is unchanged since), six at a time on cores 2 to 7, from scratch scripts that are not committed.

.. list-table::
   :header-rows: 1

   * - bench
     - decks
     - seconds, one deck of all onsets
     - seconds, one deck for each onset
   * - strike, cases before a read
     - 3
     - 22.5
     - 18.7
   * - strikex, near a refresh
     - 4
     - 41.6
     - 29.9
   * - strikex, after a write
     - 6
     - 76.5
     - 47.0
   * - strikex, written column
     - 6
     - 69.5
     - 49.4
   * - strikex, written row
     - 3
     - 28.9
     - 23.3

The strikex bench went from 216.5 to 149.6 s a corner, 31% less, and the strike bench's read cases 17% less. The three written-column decks with a PERIODIC inside the write were folded into their twins later (d793ef1), which leaves the written column three decks.

No case line came out the same to every digit, and no flip changed. Over the 72 strike and 456 strikex case lines the restore error moved by at most 0.005 points of VDD, the margin by at most 2.8 mV (dp_s0_wr_wl0p2 at the low end, 343.6 against 340.8 mV), the excursion beyond the rail by at most 2.8 mV, the time beyond it by at most 0.15 ns, and the charge error by at most 0.022 points. The same comparison on the schematic at tt (cores 2 to 7) gave the same flips, the restore error within 0.025 points and the margins within 2.9 mV, and took 218.7 against 143.2 s for the strikex bench and 63.1 s for one strike deck of all 96 columns against 26.4 s for the four decks.

To see which of the two lies nearer the plan's reference, seven of the cases that moved most ran at the low end in decks of one case each, on the same extracted cell at tt. The one-onset decks lay within 0.1 to 4.5 mV of the one-case margins, and the decks of all onsets within 1.0 to 7.3 mV. Every restore error was within 0.05 points and every flip the same, so the split is well inside the plan's bound of 1% of VDD and nearer one case per deck than before. tests/test_strikerun.py runs one deck of all 96 strike columns against the four decks on the schematic at tt in every CI run and requires the same flips, the restore error within 0.02 points and the margin within 6 mV.

The strikex bench's seconds
---------------------------

In the sign-off run on the tree of 6cc8936 (branch strikex-config, cores 2 to 7 while a CI run used cores 0 and 1) the four decks of all onsets took 39.0, 75.4, 67.4 and 30.4 s on average (near a refresh, after a write, written column, written row), about 212 s a corner or 0.47 s a case line, 39 core-minutes over the 11 corners.

In the sign-off run within the CI run at c706ce5 the sixteen decks took 143.0 s a corner on average (132.4 to 170.6 s): 33.6 s near a refresh, 58.0 s after a write, 26.6 s on the written column and 24.8 s on the written row. That is 0.31 s for each of the 456 case lines of a corner (228 cases at two window ends), or 0.37 s for each of the 384 that a column of its own decides, and 26.2 core-minutes over the 11 corners. The after-write decks cost most per column, because their onsets are spread over two cycles.

KLU
---

The strike decks have run on KLU since they were built. A copy of the one strike deck of both groups from the tt run at 0ea5655, without ``option klu``, ran on ngspice's default solver (Sparse 1.3) on the same core and gave the same 96 case lines and figures in 101.5 s, against 85.7 and 90.1 s with KLU. The write and read decks have run on KLU since commit 1ebac9e. At tt on the extracted cell they printed the same figures as on the default solver to every digit, in 15.7 against 17.1 s and 3.8 against 4.2 s (one run each, on cores 2 to 5 at once).

The write bench in two decks
----------------------------

Since commit 62b1c10 the write bench is two decks (doc/benches.rst). We ran the deck of six full columns, the write deck and the halfselect deck at tt and ss_hot on the extracted cell, one run each and six at once on cores 2 to 7 (scratch script, not committed). The six-column deck took 26.3 and 25.3 s, the write deck 9.5 and 10.2 s and the halfselect deck 16.2 and 17.3 s. t_write0_ps moved by 0.21 and 0.32 ps, t_write1_ps by 0.04 and 0.05 ps, the stim\_ figures by at most 0.31 ps and the half-selected cells' levels by at most 0.07 mV, and every error count stayed 0. Each of the 51 write runs of a sign-off (11 corners and 40 samples) now simulates 36 cells in place of 96, and each of the 11 halfselect runs 66.

tmax of 40 ps
-------------

All 19 strikex decks of one onset ran at a tmax of 20 and of 40 ps on the extracted cell of the sign-off run within the CI run at 1b298fd, at tt (three at a time on cores 2 to 4) and at ss_hot (six at a time on cores 2 to 7). They took 154.7 against 122.0 s at tt and 180.8 against 145.9 s at ss_hot, in all. No flip changed. The restore error moved by at most 0.011 points of VDD (strikex.restore_pct_after_write at ss_hot was 9.601% at 20 ps and 9.605% at 40 ps), the margin and the excursion beyond the rail by at most 2.9 mV, and the time beyond the rail by up to 0.51 ns.

In the same runs the strike bench's three read decks at 40 ps took 21% less at ss_hot, with the restore errors within 0.012 points and the margins within 2.9 mV. The write bench at 40 ps took 25% to 32% less, but its t_write1_ps moved by up to 2.8 ps at the four corners tried.

Commit 951c9d5 took 40 ps for strikex and 6c58e6a for the strike bench's read decks, and 71daeca took both back to 20 ps, as the plan then required in every transient but the long hold. The plan now allows a tmax up to 50 ps where a test in CI finds the same deck at 20 ps within its bounds at tt. Commit 1d63ce3 took 40 ps for the three strike read decks and the 16 strikex decks under tests/test_steps.py (doc/benches.rst gives the bounds), and b826745 took the strikex decks back to 20 ps, for the cost set out below. The write bench stays at 20 ps, since its t_write1_ps moved by 2.8 ps, more than 1%.

Before choosing the step we ran the 19 decks at tt on the schematic at 10, 20 and 30 ps (the decks of 1820728) and at 20, 30, 40 and 50 ps (the decks of 8bd98f5, with the full-column gate loads), six at a time on cores 0 to 5, from a scratch script that is not committed. At 40 ps every deck met every bound. The largest differences were 2.2 mV of margin and of level (strikex_wr_wl0p2), 0.0015 points of restore error, 0.03 points of charge and 0.37% of the deck's times (strikex_nr_pr0). At 50 ps strikex_nr_pr0 moved a case's level by 3.1 mV and strikex_wc_wl0 a margin by 3.0 mV, so 50 ps misses the 3 mV bound. A case's time beyond its rail moved by up to 10.8% at 40 ps, and by up to 10% between 10 and 20 ps, so that field is not compared (doc/benches.rst). On the decks of 1820728, before the gate loads, strikex_nr_pr0p2 had moved a case's level by 5.5 mV at 40 ps and the written-column decks their excursion_ns by up to 1.4%, so the step was measured again on the final decks.

The seconds below are from two runs. On the schematic at tt the decks of 8bd98f5 ran two at a time on cores 6 and 7. On the extracted cell of the sign-off run on the tree of 1d63ce3 (the layout is that of 1820728), the decks of 1820728, the decks of 1d63ce3 rendered at 20 ps and the same decks at 40 ps ran at tt and ss_hot, six at a time on cores 2 to 7, each deck's three forms one after the other on one core.

.. list-table::
   :header-rows: 1

   * - decks
     - schematic, tt, 20 ps
     - schematic, tt, 40 ps
     - extracted, tt: 1820728, gate loads at 20 ps, at 40 ps
     - extracted, ss_hot: 1820728, gate loads at 20 ps, at 40 ps
   * - strike_hold (stays at 20 ps)
     -
     -
     - 10.3, 10.8, 10.4
     - 10.0, 10.8, 10.4
   * - the three strike read decks
     - 18.3
     - 14.3
     - 19.4, 19.9, 16.7
     - 19.8, 21.2, 16.0
   * - the 16 strikex decks
     - 112.8
     - 87.9
     - 122.6, 127.6, 107.9
     - 118.0, 123.3, 103.8

The gate loads of the full columns cost 3% to 8% of each deck's time, and 40 ps saved 16% to 25% of the read decks and 15% to 16% of the strikex decks on the extracted cell. Together they take about 3 s from each strike run and about 15 s from each strikex corner. The comparison costs the tests the three read decks at 20 ps (18 core-seconds, since their runs at 40 ps are shared with the strike tests) against about 3 s saved in each of the 51 strike runs of the spec check and in each strike run of the m8_narrow faults, so the read decks' step is a clear gain. For the strikex decks it costs the 16 decks at both steps, about 200 core-seconds on the schematic, against about 216 core-seconds that 40 ps saves the strikex bench over 11 corners. With both, ``taskset -c 0,1 make test`` took 389.6 s (one pytest worker on each core, at 1d63ce3 with the worker groups of b826745). The strikex comparison adds about 100 s to the tests on 2 cores and the step takes about as much from the spec check, so in CI it gains nothing, while the plan's budget for the tests (5 minutes on one core) is already spent several times over. The strikex decks therefore stay at 20 ps, and their comparison at 40 ps is recorded here for the day a cheaper comparison or a slower bench makes the step pay.

The 6T peer and the strike study
--------------------------------

Issue 25 added sram6t to the configuration and its strike6t bench, one deck of 34 columns that signoff runs directly at each of the 11 corners. In the sign-off run at d5d5d18, on cores 0 to 3 of this host while the strike study ran on cores 4 to 7, the deck's runs took 11 to 15 s, about 135 core-seconds over the corners (from the times of each run's files). signoff's drc, lvs and pex of sram6t took a few seconds. The run's spec check took 1,234 s on four cores and its faults check 448 s, and the mismatch samples do not run the 6T bench, because its row has none.

The tests gained tests/test_sram6t.py, tests/test_strike6t.py (one tt run of the full deck, 11.6 s, and short decks), tests/test_study.py (one 6T probe at two charges, the rest with fakes), tests/test_qcrit_hand.py (a bisection of one 6T case at tt, about 10 s) and tests/test_window.py (one access-scan deck at ss_hot, about 8 s). With them, ``pytest -n 4 --dist loadgroup tests`` took 218 s on cores 4 to 7 while signoff ran on cores 0 to 3 (657 passed, 2 expected failures, at 187205f). The strike study itself runs outside CI.

The three CI runs of 10d5197 and 5762345 in the table ran on this host on the night of 24 December, after the sign-off run at 206a66c, and all three passed but took more than the hour. The host ran far slower than on the day of the earlier rows. In the first run, alone on the host until its 3,680th second, a strike run at tt took 61.0 s and the strikex decks at tt 299.0 s, against 31.8 and 114.9 s in the CI run at 1820728. The strike6t deck of that run at tt, run again on core 6 beside it, took 18.4 s against 11.6 s in the tests at 187205f. To measure what issue 25 adds on equal terms, 10d5197 and 5762345 then ran side by side on cores 2 and 3 and cores 4 and 5. The 6T peer added 24 s to the tests and 173 s to the spec check, 176 s in all (5,467 against 5,291 s), with the faults check 33 s faster in the later run. Scaled to the 2,478 s of the CI run at 1820728, the same share would be about 80 s. The first attempt at starting the two side by side failed in its first step, because the two apt-get runs of the install step took the same lock, so the run of 5762345 was started again 64 s after the other.

The run at ce32eeb, on a clean clone of 25 December with nothing else on the host, passed in 3,078 s, inside the hour. Its strike run at tt took 31.6 s against 31.8 s at 1820728, but its strikex decks at tt took 142.4 s against 114.9 s, and its spec check 2,304 s against 1,804 s. The host was therefore still slower than on the day of the run at 1820728, though far faster than on the night before. In that run the 6T deck took 9.8 to 15.1 s a corner (14.3 s at tt), 136.5 core-seconds over the 11 corners or about 68 s of the spec check on its two cores (from the times of each run's files).

The run at 22e080f, on a clean clone of 25 December with nothing else on the host, passed in 3,306 s, 228 s more than the run at ce32eeb and 6 s past the plan's 55 minutes, inside the hour: install 3 s, tools 0 s, tests 428 s, build 5 s, kit LVS 10 s, and signoff 2,860 s (drc 49 s, lvs 4 s, pex 4 s, spec 2,437 s with 26 of 43 items passed and the rest pending, faults 422 s with 6 of 6 caught), exit 0, SIGNOFF OPEN. The refresh deck took 46 to 59 s a corner (52 s at tt), 599 core-seconds over the 11 corners or about 300 s of the spec check on its two cores, from the times of each run's files, against the plan's estimate of about 2 core-minutes. The tests took 106 s more than at ce32eeb, most of it the tap ring's kit DRC run (72 s on one worker when run alone). The spec check took 133 s more than at ce32eeb although the refresh deck alone adds about 300 s to it, so the other benches ran about 170 s faster than in that run, within this host's spread between runs. The plan asks an issue that takes CI past 55 minutes to bring its own saving; this one brings none. The levers named in the plan (a larger tmax on the refresh deck with its comparison test, sharing the kit DRC run of the tests) were not taken.

The run at f0e7bca, a clean clone started as soon as that one had ended, passed in 2,934 s with the same figures and verdict: tests 450 s, build 4 s, kit LVS 8 s, and signoff 2,470 s (drc 35 s, lvs 4 s, pex 4 s, spec 2,062 s, faults 407 s with 6 of 6 caught). Its refresh deck took 44 to 59 s a corner (53 s at tt), 536 core-seconds over the 11 corners. The two runs differ by 372 s, almost all of it in the spec check, on code whose decks are the same, which is this host's spread between runs.

The run at ae220c7, on a clean clone of 25 December with nothing else on the host, passed with exit 0 and SIGNOFF OPEN, but took 4,206 s, past the hour: install 4 s, tools 0 s, tests 564 s, build 5 s, kit LVS 9 s, and signoff 3,624 s (drc 15 s, lvs 5 s, pex 5 s, spec 3,025 s with 26 of 43 items passed and the rest pending, faults 598 s with 6 of 6 caught). The commit changes documents, the datasheet's generator and its tests, and no deck, netlist or configuration, so its sign-off run has the decks of 6b45d3e, whose CI run passed in 3,000 s (tests 397 s, spec 2,209 s, faults 377 s, as the closing note of issue 26 gives them). Against the runs at 22e080f, f0e7bca and 6b45d3e every step took longer: the tests 1.25 to 1.42 times as long, the spec check 1.24 to 1.47 times, the faults check 1.42 to 1.59 times, and the refresh deck 58 to 75 s a corner (61 s at tt, 713 core-seconds over the 11 corners) against 44 to 59 s. The host therefore ran slower than on the day of those runs, as on the night of 24 December. On such a host the configuration does not fit the hour, and the levers named for the run at 22e080f were not taken here.
