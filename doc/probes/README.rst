Probes of the second review
===========================

These decks are short transients that we ran to check cases 1, 2 and 3 of the second review (issue 9) before the strike, write and refresh benches exist. They are probes, not benches, so no row of the configuration reads them.

Setup
-----

Every deck includes the committed schematic signoff/hard11t.spice (the sizes of commit 484c484, with M6 at 0.5 um and M9 at 1.0 um in two fingers) and places it 16 times on one bitline at tt, 27 C and 1.2 V. The bitline has a kit-device precharge pmos (1.0/0.13 um) and a write driver of a 1.0 um nmos and a 1.0 um pmos. WL, WLB, RF (0 to 2.0 V), RFB (1.2 V to -1.05 V), WCT, the precharge gate and the driver gates are PWL sources with 50 ps edges. The levels are the first estimate of VPP and VNN in the plan (Refresh levels), and no refresh generator or boost block is involved.

Accesses are 5 ns apart and hold the wordline high for 1.5 ns. The refresh timing follows the plan (Refresh timing):

============================  ==============================================
event                         time
============================  ==============================================
RF and RFB 50%                300 ps before the wordline's 50% rise
release edge starts           100 ps after that rise, with WL at 1.2 V
release edge                  200 ps long
periodic refresh              the same pulse with no wordline
WCT low for a write           0.5 ns before the wordline to 0.2 ns after it falls
precharge off                 0.6 ns before the wordline to 0.1 ns after it falls
============================  ==============================================

The strike is a behavioural current source with the plan's double exponential written in (t - t0), Q = 20 fC, tau_rise = 20 ps and tau_fall = 200 ps, and a positive charge raises the node. It is connected to the struck cell's internal node by its flattened name (xr5.d, for example), and a dummy PWL source puts a timestep breakpoint at t0. Every run prints the charge it delivered over 3 ns. The figures lie between 19.976 and 19.980 fC, which is within 0.2% of Q.

Each probed cell starts from .ic and is then written and read once before the strike, so a1 and a2 have settled through a write and a full access. In cases 2 and 3 the cell starts at the opposite data and the write of 1 changes it. A write of 0 over a stored 1 fails with these sizes (see the write of 0 below), so in case 1 the struck cell starts at 0 and is written with the 0 it already holds. The other 15 cells start from .ic and take part in every column refresh. The starting history matters: after a write of 1 over a 0 and one read, a1 holds 0.29 V in hold (``case3.d_neg.a1_at_onset_v``), while the case 3 deck as committed in 06e54bb, which wrote 1 over a stored 1, left it at 0.08 V with the schematic of 484c484, and none of its strikes flipped the cell. A run is a flip when d and db are on the wrong sides of 0.6 V at 3 ns after the wordline of the read that follows the strike has fallen. Each transient runs with tmax of 20 ps on one thread (``set num_threads=1``).

The decks need the kit on PDK_ROOT and the kit's .spiceinit, which is copied beside them::

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2

The figures below were printed on this machine by ngspice-45 on one core. Voltages are rounded to two decimals.

Case 1: strike on the written column
------------------------------------

::

    cd doc/probes && ngspice -b case1.sp

Row 5 stores 0 and is unaccessed while row 0 of the same column is written with 1. A positive strike hits d of row 5 at 10.8 ns, 0.2 ns before the write's wordline rise, with WCT low on the column. The deck runs the same strike three times, in about 9 s in all. In ``case1.write`` the refresh comes before the wordline, as the plan has it (The cell, Operation). In ``case1.read`` the third access is a read of row 0, so WCT stays high. In ``case1.moved`` the written column gets no refresh before the write, and one refresh 0.5 ns after WCT has returned high instead.

======  ====  ==========  ===============================  ==========  ==========
run     flip  d peak (V)  a1, a2 when WCT returns (V)      d end (V)   row 0 d (V)
======  ====  ==========  ===============================  ==========  ==========
write   1     1.48        0.32, -0.23                      1.20        1.20
read    0     0.12        1.42, 1.19                       0.00        0.00 (read)
moved   0     1.95        1.19, 1.19                       0.00        1.20
======  ====  ==========  ===============================  ==========  ==========

With the plan's timing the cell flips. db falls to 0.00 V while the refresh is on, M5 and M8 copy it into a1 and a2, and M11 is off, so nothing pulls d back. With the refresh moved after the write, d floats up to 1.95 V but is back at 0.00 V 0.1 ns after WCT has returned high (``case1.moved.d_when_wct_high_v``), and the write of row 0 still completes.

Case 2: read after a write with no access between
-------------------------------------------------

::

    cd doc/probes && ngspice -b case2.sp

Row 0 is written with 0, read, and written with 1 at 11 ns. A negative strike on d then comes 1.0 ns before the wordline of a read. The deck runs three variants in about 10 s. In ``case2.next`` the read directly follows the write, with the strike at 15 ns. In ``case2.accessed`` one full read comes between, and the strike is at 20 ns. In ``case2.refreshed`` the read directly follows the write, and the written column is refreshed 0.5 ns after WCT has returned high instead of before the write.

==========  ==================  ==========  ============================  =========  ====
run         a1, a2 at t0 (V)    d low (V)   a1, a2 at the read's WL (V)   restore    flip
==========  ==================  ==========  ============================  =========  ====
next        0.70, -0.24         -0.63       1.14, 1.12                    95%        1
accessed    0.29, -0.19         0.30        -0.05, 0.07                   5.9%       0
refreshed   0.24, -0.11         0.41        -0.07, 0.07                   5.9%       0
==========  ==================  ==========  ============================  =========  ====

When the refresh starts its release 100 ps after the wordline rise, the write is not done yet. d is at 0.79 V and a1 at 0.96 V (``case2.next.d_at_release_v``, ``case2.next.a1_at_release_v``). As M5 turns off, only M6 is left to pull a1 down, and it gets to 0.42 V before the wordline falls (``case2.next.a1_before_wl_fall_v``). The wordline's fall then kicks a1 up to 0.70 V (``case2.next.a1_after_write_v``), where M3 has little gate drive left. M3 cannot hold d against the strike, the refresh of the read copies the high db into a1 and a2, and the cell flips. A full access or a refresh after the write brings a1 to 0.24 to 0.29 V, and the same strike then leaves the data in place. The restore error in the table is the larger distance of a1 and a2 from 0 V at the read's wordline rise, as a share of VDD.

Case 3: strikes on an unaccessed cell near a refresh
----------------------------------------------------

::

    cd doc/probes && ngspice -b case3.sp

Row 0 starts at 0, is written with 1 and read, and a periodic refresh then comes at 10 ns with no wordline. Row 0 is struck with 20 fC on one node and read at 14 ns. The deck runs six strikes in about 14 s. The first four start 0.2 ns before the periodic refresh's 50% rise. ``case3.d_neg_during`` starts at that rise, and ``case3.d_neg_before_read`` strikes the same cell 0.5 ns before its own read's wordline, which is 0.2 ns before that read's refresh.

==================  ========  ===============  ============  ============  =============  ====
run                 onset     a1 at t0 (V)     d low (V)     db high (V)   a2 low (V)     flip
==================  ========  ===============  ============  ============  =============  ====
d_neg               9.8 ns    0.29             -0.04         1.21          -0.35          1
a2_neg              9.8 ns    0.29             1.16          0.00          -0.67          0
db_pos              9.8 ns    0.29             1.20          0.06          -0.19          0
db_neg              9.8 ns    0.29             1.19          0.00          -0.19          0
d_neg_during        10 ns     0.23             0.53          0.26          -0.09          0
d_neg_before_read   13.5 ns   0.19             0.46          0.90          -0.26          0
==================  ========  ===============  ============  ============  =============  ====

The negative strike on d 0.2 ns before the periodic refresh flips the unaccessed cell. With a1 at 0.29 V, M3 cannot hold d, db rises to 1.21 V, and the refresh copies it into a1 and a2 (a1 reaches 1.43 V, ``case3.d_neg.a1_high_v``). Struck 0.2 ns before its own read's refresh instead, the cell also loses much of d (0.46 V, with db up to 0.90 V) but recovers, and d is back at 1.12 V when the wordline rises. Its a1 was lower at that onset (0.19 V, after the periodic refresh at 10 ns), so this run does not isolate the help from the bitline that the case describes. The strikes on a2 and db do not flip the cell. No other corner and no stored 0 were run.

Write of 0
----------

::

    cd doc/probes && ngspice -b write0.sp

We added this deck because the first version of the case 1 deck started row 5 from a stored 1 and could not write it with 0. Row 0 stores 1, is written with 1 and read, and is then written with 0 at 11 ns with the bitline driven to 0.06 V. ``write0.planned`` refreshes the column before the write, and ``write0.moved`` refreshes it after WCT has returned high. The deck runs in about 7 s.

=======  =======  ==========  ================  ===========  ==================
run      written  d low (V)   d at WL fall (V)  a1 low (V)   M3 gate oxide (V)
=======  =======  ==========  ================  ===========  ==================
planned  0        0.61        0.75              -0.39        1.59
moved    0        0.63        0.79              -0.30        1.496
=======  =======  ==========  ================  ===========  ==================

Neither write succeeds. M1 and M2 at 0.3 um do not pull d below about 0.61 V against M3 at 0.3 um, whose gate a1 is coupled below 0 V during the write. The refresh before the write makes this slightly worse (a1 at -0.17 V at the wordline rise, against -0.05 V without it), so moving the refresh does not cure it. The last column is the largest voltage from the gate of M3 to its source at VDD (``write0.planned.m3_gate_source_max_v``), which is above the 1.5 V that thin oxide is allowed with the refresh before the write and just below it without. The gate-to-drain figure is 1.36 and 1.25 V. The write rows (write0_delay) will show this when the write bench is built. Until the sizes change, cases 1 and 3 start from a write of the data that is already stored.

The cell was sized for the write bench in issue 12 (M1 at 0.9 um, M2 and M3 at 0.5 um, as the sizing record explains). We ran this deck again on the new schematic, on one core at tt, and both writes now complete.

=======  =======  ==========  ================  ===========  ==================
run      written  d low (V)   d at WL fall (V)  a1 low (V)   M3 gate oxide (V)
=======  =======  ==========  ================  ===========  ==================
planned  1        -0.03       -0.05             -0.41        1.61
moved    1        -0.03       -0.05             -0.33        1.53
=======  =======  ==========  ================  ===========  ==================

a1 is still coupled below 0 V during the write, so M3's gate-to-source voltage stays above 1.5 V in both runs. That belongs to the stress row, which is not built yet. The tables of cases 1 to 3 above were not rerun on the new sizes.

V1: the cell just written, waiting for its refresh
---------------------------------------------------

::

    .venv/bin/python -m pytest tests/test_strikex.py -k v1

The review of the revised plan (V1 in doc/design_review.rst) found that the cell just written flips when it is struck between the write and the refresh that follows it. Its deck is not in the project, so v1.sp rebuilds the case from the review's description on the column and stimuli of case 2, in its ``case2.refreshed`` form. Row 0 is written, read, and written across its data at 11 ns. The wordline falls at 12.5 ns, WCT rises at 12.7 ns, and the written column gets its only refresh at 13.2 ns. The deck strikes d at WCT's rise and 0.2 ns before the refresh, negative for a stored 1 and positive for a stored 0, and reads row 0 at 16 ns. The review's sizes were those of issue 12 (M1 at 0.9 um, M2 and M3 at 0.5 um, sizes/trials/m8_0p3.json), so the test renders that netlist and runs the deck through virsel.sim at tt. ngspice's ``compose`` reads ``values -20f -20f`` as one difference, -40 fC, so the deck switches the strike's sign with a parameter instead.

The figures below come from one run of the deck on core 2 with the issue 12 netlist, on the tree of commit 40cf3d3 with the deck added. The test runs the same deck and requires these flips.

==============  ======  ========  ==========================  =================  ========  ====
run             stored  onset     a1, a2 after WL fall (V)    a1, a2 at t0 (V)   d (V)     flip
==============  ======  ========  ==========================  =================  ========  ====
dn_s1_wct       1       12.7 ns   0.63, -0.20                 0.64, -0.16        -0.18     1
dn_s1_refresh   1       13.0 ns   0.63, -0.20                 0.64, -0.25        -0.12     1
dp_s0_wct       0       12.7 ns   1.38, 0.49                  1.38, 0.53         0.78      0
dp_s0_refresh   0       13.0 ns   1.38, 0.49                  1.39, 0.55         1.29      1
==============  ======  ========  ==========================  =================  ========  ====

The d column gives the lowest d after the strike for a stored 1 and the highest for a stored 0. The three flips are the review's: a1 stands at 0.63 V after the wordline's fall, within the review's 0.63 to 0.70 V. The stored 0 struck at WCT's rise comes back, with d up to 0.78 V.

The test also renders the strikex bench's after-write deck for the same four cases with the probe's timing (a 1.5 ns write wordline, WCT back 0.2 ns after it falls, the refresh 0.5 ns later, 5 ns cycles), the same sizes and RF and RFB at 2.0 and -1.05 V, and requires the same flips. The bench flipped the same three cases and held the fourth with a margin of -176.7 mV, against 600 - 776 = -176 mV from the probe's d. With the committed sizes of the redesign, in the same conditions, the probe and the bench both flip the stored 1 at both onsets and hold the stored 0 at both (margins -38.9 and -34.5 mV in the bench, -35.6 and -38.4 mV from the probe). The plan's timing, in which the refresh after the write starts while the wordline is still high, is what the strikex bench runs in the configuration, at the redesign's window.
