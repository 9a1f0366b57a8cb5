Review of the plan
==================

The reviews of the plan of cahtune are recorded here. The first, made before
design work began, worked concrete cases through the plan with hand
calculation, a numpy model of the lumped network and small ngspice runs, one
reviewer for each kind of failure (operation at tt, limits and mode changes,
budgets). The second read the plan and the specification only and simulated
nothing. The third and fourth worked cases through the changed plan with
ngspice runs of one branch and of the extracted bank, and the fifth with a
CI run, a network model fitted to its Touchstone files and runs of the
extracted bank. No limit of the specification was changed by any of them.

Each row gives the failing case, its severity, the fix taken into the plan,
and the test or run that covers it. Where that test does not exist yet, the
row says so and names the part that will bring it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 12 30 26

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - The sleep bench measured an undecided latch.
     - An operating point with LD low cannot load the code. One static latch
       bit settled near its midpoint (0.62 V at tt, 0.68 V at ff and 1.32 V)
       and drew 20 to 37 uA, about 120 to 220 uA for six bits.
     - blocks sleep and sleep_mc
     - The sleep and wake benches load the code with LD high and EN low, then
       drop LD. Sleep averages the VDD current over the last 50 ns of a
       200 ns hold, reads back the six bits and exits non-zero unless they
       equal the code.
     - The sleep bench of tunebank loads codes 0 and 63 with LD high and EN
       low from a decided operating point, holds each 200 ns with EN and LD
       low and D at the complement, and exits non-zero unless every latch
       bit stays at its code's level through the hold and every G and GB
       stays low. It takes the sleep and sleep_mc rows at tt, ss and ff and
       over 40 samples at 27 C in ``signoff run`` (41.33 nA at ff, the worst,
       and 7.12 to 7.36 nA over the samples in the 2-core ``.ci/run`` of commit
       9ae40be).
       ``tests/test_sleep.py`` fails a saved run in which LD never falls
       and a copy of a saved run with a bit that flips during the hold, and
       runs codes 21 and 42 at tt between codes 0 and 63. The latch6 bench
       holds the same load sequence on the latch alone, and
       ``tests/test_latch6.py`` fails a saved run in which LD never rises.
   * - 2
     - Switches were sized at the wrong gate voltage for ss.
     - Ron times W is 866 ohm um at ss, 85 C and 1.08 V, not 731. With cap
       wcs and the loss from the off capacitance, a 3.0 mm Cvar bank gives a
       bit Q of 14.0 and a bank Q of 13.6 at ss before wiring.
     - blocks bit_q and bank_q at ss
     - Switches are sized at each corner's own VDD, with C times 1.1 and the
       factor (1 - Coff/Con). Cvar needs 3.6 to 4 mm with 20 to 40 mOhm of
       wiring.
     - ``tests/test_sizing.py::test_committed_plan_holds_its_margins`` takes
       Ron times W from an ngspice operating point of the extracted nsw at
       each corner's own VDD (922 ohm um at ss, 1.08 V and 85 C, on the nsw of
       10 um fingers) and fails
       unless the least bit Q and the code-7 Q of each bank reach 18 at ss
       with cap wcs, the off capacitance and the wiring budget. The plan of
       ``make sizing`` gives a bit Q of 21.1 (Cvar) and 21.8 (Cpar) at ss, with
       9.94 mm of Cvar switch (``doc/sizing.md``). On the extracted
       tunebank of the CI run of 2026-12-23, ``doc/studies/tunebank_bits.py``
       (outside signoff, RFP shorted) gave bit Q of 18.6, 18.2 and 15.0 for
       Cvar bits 0, 1 and 2 and a code-7 Q of 19.0 at ss, so the MSB sits at
       the limit with its VSS return (``doc/tunebank.md``). The sparam bench
       of ``signoff run`` now takes the bit_q, bank_q_var and bank_q_par rows
       on the extracted bank at tt, ss and ff and over 40 mismatch samples.
       On the first layout the least bit Q at ss was 14.998 (the Cvar MSB),
       and 15.005 on some extractions of the same GDS. With Metal4 sheets
       over the switch sources, the ``.ci/run`` of commit 5d3f2c0 gave a
       bank Q at ss of 19.71 (Cvar) and 22.75 (Cpar) and a least bit Q of
       15.11, so every row is met, with 0.7 % of margin on bit_q at ss
       against the 20 % that the sizing planned.
       ``tests/test_sparam.py::test_lsb_bit_q_against_omega_c_r_of_the_switch``
       holds the LSB bit Q of each bank under the Q that the switch's Ron
       and Coff give with the plan's capacitance.
   * - 3
     - The transient benches did not fit the CI time.
     - A stand-in of 846 fingers took 0.76 s per simulated ns at 20 ps steps.
       Three 300 ns wake transients and a compress transient for each of 13
       to 17 real codes, over 43 runs, came to over 1,100 core-minutes
       against 240.
     - breaks CI
     - Bench cost is held by counts. Compress runs the two AC-ranked codes
       in transients of at most 30 ns, with the ranking confirmed outside CI
       over every real code. Wake runs two transients that stop once the 5 %
       band has held 20 ns.
     - CI prints the seconds of ``signoff run`` and of ``make test``. In a
       run of ``.ci/run`` on a clean clone on 2026-12-22, with the four
       primitives, the switch bench and two faults, they took 13 s and 17 s
       on 8 cores. With the extracted tunebank and its sparam, bias and
       compress benches, the ``.ci/run`` on a clean clone of commit d27c70e
       on 2026-12-23 printed a sparam run of 24.7 s and a compress run of
       69.7 s at ss, a whole ``signoff run`` of 765 s and ``make test`` of
       914 s on 8 cores. A compress run costs ten operating points and
       18 ns of RF transient.
   * - 4
     - A broken bank could crash the compress bench instead of failing its
       row.
     - With Cbias shorted every gate is tied to its drain, no code is within
       8 degrees, and p1db had no value, so the run failed, which signoff
       does not count as a catch. A first power step already past 1 dB had
       no value either.
     - breaks CI and the faults check
     - With no real code, il_db, compress and wake take the code of least
       worst-case phase and say so. Small-signal gain comes from AC, and a
       first step already compressed is printed as an upper bound.
     - The compress bench takes the code of least worst-case phase when
       no code is real, and prints a first step already past 1 dB as an
       upper bound and a last step short of it as a lower bound.
       ``tests/test_compress.py`` holds both bounds, a step just short of and
       just past 1 dB, steps in either order and the stand-in code. The
       planted cbias_shorted copy printed p1db_dbm = 20 at tt, ss and ff
       with exit 0 in the ``.ci/run`` on a clean clone of commit d27c70e on
       2026-12-23, so the run no longer crashes, but the figure is not under
       10 dBm and the fault is not caught. It stands in ``signoff/pending``
       as a miss (``doc/tunebank.md``, Large-signal figures).
   * - 5
     - The tuning ratio had no margin.
     - With Cpar from 1.5 to 6 pF on a uniform grid, Cvar codes 0 and 1 found
       no Cpar code within 8 degrees over the band, so the real set ran from
       16.8 to 5.6 ohm, a ratio of 3.0 at tt. A Cvar of 4 to 18 pF caps the
       ratio at 4.4 even with continuous tuning, and gives 3.24 at cap bcs.
     - blocks tuning_ratio
     - Both ranges come from the sizing code on the 3-bit grid with lossy
       banks at all three cap corners and 0.1 pF of wiring either way at
       RFP, with a 20 % margin: about 2.2 to 22 pF for Cvar and 0.7 to
       6.6 pF for Cpar.
     - The same test checks the plan on the 3-bit grid with the lossy banks
       at tt, ss and ff and with 0.1 pF of wiring either way at RFP, and
       fails under 5 real codes or a tuning ratio of 3.6. The plan of
       ``make sizing`` keeps at least 9 real codes and a tuning ratio of
       4.15 there. Its ranges differ from the first estimate: Cvar runs from
       5.9 to 23.0 pF and Cpar from 1.2 to 4.6 pF at tt, because the
       extracted nsw has 0.77 fF/um of off capacitance and the wiring budget
       widens the switches. ``tests/test_tpmn.py`` checks the network model
       against ngspice, and ``test_grid_agrees_with_ngspice`` one code of the
       grid. On the extracted bank, the sparam bench of the ``.ci/run`` of
       commit 5d3f2c0 found 12, 11 and 16 real codes and a tuning ratio of
       4.54, 4.08 and 4.75 at tt, ss and ff, and 12 codes and at least 4.54
       over the 40 mismatch samples.
   * - 6
     - Cbias lifts the gate of an off switch.
     - At 10 dBm the highest real Re(Zin) puts about 0.69 V on X of an off
       Cpar branch. At ff and 85 C a gate 0.35 V above VSS conducts
       4.5 uA/um, against 5.5 uA/um of displacement current.
     - blocks p1db at the ff, 85 C crossing
     - X is biased through Rx from the complementary driver output, with a
       gate-follow ratio k of at most 0.25 and Vx of at least
       (1 - k) Vpk - 0.2 V. X is at 0 V in sleep. Peak terminal voltages
       are printed.
     - Rows of ``signoff/cahtune.toml`` hold k at most 0.25 and
       Vx - (1 - k) Vpk at least -0.2 V on both extracted branches at tt,
       ss and ff (branch_var_k, branch_par_k, branch_var_x_low,
       branch_par_x_low), under the swing of each bank at 10 dBm. With
       Cbias of 1.5 fF per um of switch, k was at most 0.194 and the low
       point at least 0.157 V in the ``make test`` run of 2026-12-22.
       ``tests/test_branch.py`` checks k against the capacitive divider of
       the operating point. The branch bench was also run at the ff, 85 C,
       1.08 V crossing (k 0.196, low point 0.197 V). The compress bench
       was run at that crossing outside CI on 2026-12-23 on its two ranked
       codes, 1/5 (16.3 ohm, the highest real Re(Zin) there) and 1/6:
       p1db_dbm printed 20 as a lower bound, with 0.124 dB of compression at
       20 dBm, and stress_v 1.088 V (``doc/tunebank.md``).
   * - 7
     - The insertion-loss stretch row needs more switch.
     - With L3 of 440 pH the lowest real Re(Zin) code loses 3.18 dB at a
       Cvar Q of 15 and 3.01 dB at 20, at cap wcs.
     - degrades a stretch figure
     - Cvar Q near 21 at ss, about 4.5 mm of switch, traded in the sizing
       code against the tuning ratio and recorded.
     - The trade is recorded in ``doc/sizing.md`` by ``make sizing`` for a
       Cvar bit Q of 18.5 to 22.5 at ss. The chosen plan aims at 21 and
       loses at most 2.79 dB at its real code of lowest Re(Zin), at ss, in
       the lumped model with the wiring budget. On the extracted bank the
       sparam bench of the ``.ci/run`` of commit 5d3f2c0 gave a worst loss
       over the real codes of 2.95, 2.99 and 2.89 dB at tt, ss and ff, so
       the insertion_loss stretch row is met by 0.008 dB at ss (code 5/2,
       Cvar bank Q 19.7 at ss against the 21 aimed at).
       ``tests/test_sparam.py::test_loss_matches_the_power_ratio_of_the_direct_run``
       compares the figure of code 5/2 with P(RL)/P(RFP) from the node
       voltages and current of an AC run of the whole network, within
       0.02 dB.

Checked and found to hold in the first review: the wake budget (gate charging
settles in about 1.5 time constants, about 50 ns), the sleep budget of a
decided latch and the drivers (20 to 40 nA at ff and 27 C), the area (about
30,000 um2), and the catch of lsb_switch_half (bit Q 21 falls to 11.4 at tt)
and of msb_finger_open (a step error of 1.0 LSB).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 12 30 26

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - An off switch biased at full VDD sees a drain peak near 2 V on a
       1.2 V device.
     - At ff, 1.32 V and 10 dBm with code 0/6, Re(Zin) is about 27 ohm, so
       RFP swings 0.73 V peak. X of the off Cpar LSB sits at VDD through Rx,
       and about 0.9 of the swing reaches it, so Vds peaks near 2.0 V (1.9 V
       at tt). The plan's lower bound on Vx is only about 0.3 V there, and
       stress_v has no row.
     - lv device stress
     - Holds for the plan as written. The bias of an off X must keep Vx plus
       its peak swing within the lv rating, for example with an equal
       resistor from X to VSS so that X sits near VDD/2 while on and sleeping
       branches still draw nothing, and the compress bench must fail when
       stress_v exceeds the rating. The switch bench already takes Coff with
       the drain at VDD/2.
     - Shown on the extracted nsw by ``doc/studies/off_drain_bias.sp.j2``
       (0.7 pF from a 0.73 V peak source at 2 GHz, Rx of 20 kOhm, gate at
       0 V), run on 2026-12-22 with the project's ngspice runner: the drain
       peaked at 1.98 V at ff and 1.86 V at tt with X at VDD, and at 1.32 V
       at ff with X at VDD/2, where its low point stayed at 0.00 V. The
       branches now bias an off X with Rx and Rx2 of 15 kOhm each, and the
       rows branch_var_stress and branch_par_stress hold the greatest peak
       between two terminals of the switch, off and on, to 1.5 V at tt, ss
       and ff. In the ``make test`` run of 2026-12-22 the greatest was
       1.327 V at ff, between the gate and drain of the on switch, and the
       off drain stayed under it. In the whole extracted tunebank, the bias
       bench (``signoff run`` of 2026-12-23) puts an off X of both banks at
       0.592 V at tt, 0.533 V at ss and 0.651 V at ff, and an on or sleeping
       X within 0.2 uV of VSS; ``tests/test_tunebank.py`` compares the
       recorded tt run with Rx2/(Rx + Rx2) of VDD, within 3 %. The row
       compress_stress holds stress_v of the compress bench, over every
       switch of the bank at the two ranked codes and 10 dBm, to 1.5 V at
       tt, ss and ff; it read 1.209, 1.093 and 1.325 V in the ``signoff
       run`` of the ``.ci/run`` of commit d27c70e.
   * - 2
     - The wake bench takes its final value from its own early stop, so a
       slow bank passes.
     - At ss with Rbias times the gate capacitance at 100 ns, the gates are
       at 0.20 V 20 ns after enable, every switch is still off, and Zin has
       not moved. The 5 % band has held for 20 ns, the transient ends, and
       wake_ns is near 0 although the gates need 300 ns to reach 95 % of
       VDD. Without the early stop, the value at 250 ns counts as final while
       the gates are at 92 %.
     - a slow bank passes the wake row
     - Holds for the plan as written. Zin_final comes from an AC run at the
       operating point with EN high. The transient stops early only after
       20 ns within 5 % of that value, and prints a failing figure when
       250 ns pass first.
     - The wake bench takes Zin_final from an ``sp`` point of the enabled
       bank in its own operating point, never from the transient, takes its
       first sample at 250 ns and prints 250 when that sample lies outside
       5 %, and has no early stop. ``tests/test_wake.py`` holds a last
       sample at 4.9 and 5.1 %, and on a copy of the extracted bank with
       every Rbias thirty times as long the bench prints a failing figure
       (243.3 ns at tt on 2026-12-23). A tenfold copy, the plan's case,
       wakes in 85.2 ns, inside the row; its test stays as a listed miss.

Held under the third round
--------------------------

A third round worked cases through the changed plan with small ngspice runs
of one branch. It found that a gap in one of two separate switch rings
leaves that switch outside every hole of the merged p+ tap, so a check of
the holes finds it, while rings that abut would close a gap on their shared
edge. Every switch row of tunebank keeps its own ring.
``cahtune/checks/guard_ring.py`` runs in ``make test`` on the tunebank GDS,
``tests/test_guard_ring.py`` holds a one-step gap, a missing ring and two
switches with one ring open in both orders, and the guard_ring_opened fault
of ``signoff run`` opens one ring inside tunebank by 0.5 um, which the check
names (``signoff run`` of 2026-12-23).

Fourth round
------------

The fourth round changed the methods of the tunebank benches after the first
layout was extracted and its simulation cost measured. The rows below record
the sparam method, findings 14 and 16 of the layout revision and the wake
and sleep benches, and findings 12 and 13 (of the third round, whose fixes
the fourth round replaced) and 17. The rows of findings 15 and 18 are not
written yet. Finding 22 of the fifth round, on the cost of the wake and
sleep benches, closes the table.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 12 30 26

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - method
     - The sparam bench of one operating point a code did not fit the CI
       time.
     - One operating point and AC point of the extracted bank cost about
       12 s, so the 64 codes cost about 13 minutes a run, 43 runs a row.
     - breaks CI
     - The bench takes two-port ``sp`` points at the eight codes k/k in one
       ngspice process, composes code v/p from Y11 of v/v, Y22 of p/p and
       the mean of their Y12 and Y21, and solves the lumped network in
       Python.
     - ``tests/test_sparam.py::test_composed_zin_matches_the_direct_network_run``
       holds the composed Zin of code 5/2 within 0.5 % and 0.5 degrees of an
       AC run of the whole network with the extracted bank at tt, over the
       band. ``doc/studies/sparam_composition.py`` compares all 64 codes at
       tt (``doc/tunebank.md``). A sparam run took 64 s at ss in the
       ``.ci/run`` of commit 5d3f2c0, with the runs of the spec group
       sharing the 8 cores.
   * - 14
     - The wake bench held the driver side of Rbias.
     - In the extracted branch_var at ss, 6 ns after G steps to VDD, holding
       G and X gives the final C and Q, because the free switch gate settles
       to G in the operating point; holding the switch gate and X gives the
       true state.
     - a slow bank passes the wake row
     - The top cell labels G, GB, the switch gate behind Rbias and X of every
       branch, so the extraction keeps them (``xv2_3_gate``, ``xv2_3_x``;
       G and GB of one bit are the driver's net, ``g2`` and ``gb2``). The
       holds of the wake bench come with that bench.
     - ``tests/test_tunebank.py::test_extracted_netlist_keeps_the_56_names``
       fails, naming the branch and the pin, when one of the 56 names is not
       a node of the extracted netlist; the bias bench reads X of all
       fourteen branches by these names, and the wake bench holds the switch
       gate and X of every branch by them.
       ``tests/test_wake.py::test_hold_of_the_switch_gate_5_ns_after_enable_is_far_from_final``
       holds, on the extracted branch_var with its driver at tt, the switch
       gate and X 5 ns after enable, which gives a capacitance under 90 % of
       the final one, while G and X held at the same time give the final
       one within 1 %. A copy of the bank with Rbias thirty times as long
       prints a failing wake_ns; the tenfold copy of the plan prints
       85.2 ns, which the row does not fail (a listed miss).
   * - 16
     - The sleep bench cost twice its budget, so the layout revision must
       make the netlist 2 times cheaper to simulate, with an operating point
       that converges without gmin stepping.
     - A transient took 4.1 s a simulated ns and an operating point 5 s on
       the first layout, with dynamic gmin stepping.
     - CI time
     - The revision draws the switches as 10 um fingers (1,425 nmos against
       2,685, 9,240 equations against 14,593). Start values on the named
       logic nets let the operating point converge directly, because the
       Newton iteration from 0 V diverges through the latch and drivers,
       whose transistor models carry no voltage limiting.
     - ``doc/studies/netlist_cost.py`` (``doc/tunebank.md``, Simulation
       cost) measured a ratio of 1.77 for the 10 ns transient and 1.68 for
       the operating point, 3.17 with the start values, at ss on one thread
       on 2026-12-23; the transient misses the ratio of 2.
       ``tests/test_cost.py`` covers its reader of ``rusage``.
       The sleep bench starts its transient from those start values, and the
       sparam, compress and wake benches join holds on the logic at the
       levels of each code, which are open at 2 GHz, so no operating point of
       theirs takes gmin stepping. A sleep run of two 200 ns holds took
       8.6 s at ss in the 2-core ``.ci/run`` of commit d19a83a,
       against the 75 s of the finding.
   * - 12
     - A transient cannot settle onto an AC value.
     - The demodulated Zin of the lumped network alone differed from AC by
       6.9 % at 16 points a period, 3.9 % at 25 ps and 2.6 % at 20 ps
       steps, so every wake run would print 250 ns, or a bank 7 % off would
       pass.
     - blocks wake at every corner
     - Replaced by the fourth round: the wake bench demodulates no RF
       transient. Zin(t) and Zin_final both come from ``sp`` points, held
       and free, so they share no integration error.
     - ``tests/test_wake.py::test_quasi_static_zin_against_a_demodulated_rf_transient``
       compares, on the extracted branch_var with its driver at RFV of the
       lumped network at tt, the held point with V and I at RFP demodulated
       over one period at 64 points a period, within 1 %, 3 and 10 ns after
       enable. On 2026-12-23 they differed by 0.69 and 0.44 %, of which
       0.39 % is the trapezoidal step at 64 points. At 6 ns, where Zin swings
       fastest, they differed by 1.9 % at 64 and at 256 points a period,
       because the network follows the bank with a delay of about 1.6 ns;
       this is listed in ``doc/tunebank.md``.
   * - 13
     - The compress transient ends before X settles under RF.
     - At tt X drifted from 0.534 to 0.482 V by 30 ns and 0.442 V by
       150 ns in a single-branch run, so the peak voltage read 1.16 to
       1.22 V inside the window against 1.12 V settled.
     - stress_v and p1db read off a moving bias
     - The transient starts from the operating point, and the branch bench
       settles one off branch under the 10 dBm swing of its bank for four
       time constants of the X divider and prints x_shift_mv, its settled
       mean of X less the operating point, held to 10 mV in magnitude by
       the project's rows branch_var_x_shift and branch_par_x_shift.
     - In the ``.ci/run`` on a clean clone of commit d27c70e on 2026-12-23,
       x_shift_mv was -2.04, -1.18 and -1.60 mV for branch_var and -0.52,
       -0.60 and -0.29 mV for branch_par at tt, ss and ff.
       ``tests/test_branch.py`` holds the rows just past both bounds and the
       DC level of the off X against the divider of Rx and Rx2, within 1 %.
   * - 17
     - Phased drive sources shift X.
     - ngspice takes the operating point with a SIN source at its value at
       t = 0, so a phase of 16 degrees on the Cpar port of 0.72 V peak moved
       the mean of X by -128 mV.
     - stress_v and p1db read off a shifted bias
     - The compress bench carries the phase between the ports as a delay of
       the port that lags, so both sources are at 0 V in the operating
       point.
     - ``tests/test_compress.py`` drives the first ranked code of the
       extracted bank at tt (0/6) for the 10 dBm step and holds the mean of
       every labelled X within 10 mV of its operating point; a copy with
       the lag as a SIN phase must fail. On 2026-12-23 the delays moved no X
       by more than 3.9 mV, and the SIN phase of -19.8 degrees on RFV moved
       every off Cvar X by +107.6 mV.
   * - 22
     - Wake and sleep cost far more than their shares.
     - At ss four 200 ns holds took 31 to 59 s of analysis, one 260 ns wake
       transient 7.7 s and two held points 9.6 s with reading, so the
       budget came to about 128 core-minutes, 69 minutes on 2 cores.
     - CI time on 2 cores
     - One wake transient carries both codes, with at most six held points
       a code; sleep holds codes 0 and 63, which bound every code; each
       bench prints its seconds.
     - The wake bench runs one transient of 634 ns for both codes and
       refines at most six held points a code toward the crossing, stopping
       once the bracket is within 15 % or 1 ns; the sleep bench holds codes
       0 and 63 in one transient of 414 ns. With the logic holds, a wake run
       took 25.9 s and a sleep run 8.6 s at ss, a
       sparam run 12.2 s and a compress run 37.4 s (four power steps), and
       the whole ``.ci/run`` 46.6 minutes with its cores held to 2, in the
       run of commit d19a83a on a clean clone. ``make test`` prints the seconds
       of each of these benches at ss.

Fifth round
-----------

The fifth round read the plan as changed after the compress bench and the
first revision of tunebank landed, with a second revision of tunebank for the
area and the tuning range, a budget for a CI machine of 2 cores, a second
entry for the Cbias fault and the datasheet. It worked cases through the
changed parts with the CI run of commit 3bc9871, a network model fitted to
its Touchstone files and ngspice runs of the extracted bank at ss. No limit
of the specification was changed. The row of finding 22, on the cost of the
wake and sleep benches, closes the fourth table, and the rows below record
the others.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 12 30 26

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 19
     - A figure of merit of 70 does not give 1:5 within 3 dB.
     - The network model, within 0.02 of the CI tuning ratio at tt, ss and
       ff, was run with a bit Q of 16.5 and C(7)/C(0) of 5.24 at ss and L3
       searched from 340 to 610 pH. The best least ratio is 4.71 at 3.00 dB,
       and 5.2 costs 3.1 dB. Both stretch rows together need a figure of
       merit of about 85.
     - blocks the 1:5 stretch row, and chasing it loses the loss row
     - The second revision aims at a figure of merit of 65 and at the area.
       The 1:5 row is out of reach in this topology unless an attempt beats
       the ceiling without wiring, and each attempt is recorded.
     - The sparam bench prints ``fom_var`` and ``fom_par`` as stretch rows
       of the project's configuration, and ``tests/test_figures.py`` holds
       them against a hand calculation from a recorded case. The tunebank
       document (Small-signal figures, Figure of merit and the second
       revision) records the seven layout attempts of 2026-12-24 with their
       figures at ss, and ``doc/studies/l3_search.py`` the best least tuning
       ratio over L3 (4.198 at 450 pH on the layout of commit dcf98da, which
       the sizing's check refuses at ff with -0.1 pF at RFP, and 4.061 at the
       plan's 430 pH on the revised layout). The figure of merit at ss is 52.5
       and 57.9, and the 1:5 row stays missed with its best figure.
   * - 20
     - The wiring figures of the plan were two to three times too large.
     - At ss the Cvar LSB has Cm of 3.59 pF and a delta C of 2.703 pF, so
       Cm + C_X is 4.77 pF and the X wiring about 0.08 pF (0.12 pF in the
       branch bench). Its series resistance is 0.84 ohm against 0.65 ohm of
       switch, so about 0.19 ohm is wiring (0.27 ohm for an MSB branch).
       With no wiring the switch reaches about 84 at C(7)/C(0) of 5.2.
     - overstated headroom for the 1:5 row
     - The decomposition in the plan is taken from the extracted figures,
       with the ceiling.
     - ``doc/studies/return_paths.py`` solves the resistor network of the
       extraction at DC (``doc/tunebank.md``, Bit Q of the revision). Its run
       on the landed layout of the first revision on 2026-12-23 gave an RF
       path of 65.1, 38.7 and 15.4 mOhm, an X of 74.7 mOhm for one branch
       and a VSS of 110.9, 60.6 and 48.5 mOhm for Cvar bits 0, 1 and 2, and
       about 90 mOhm of wiring for the MSB against the 40 mOhm of the
       sizing's budget. ``tests/test_return_paths.py`` checks its solver
       against hand calculation. The study gives no figure at 2 GHz, so
       ``doc/studies/wiring_classes.py`` merges the resistors of the RF, X
       and VSS nets in copies of the extracted netlist and runs the sparam
       bench on each: on 2026-12-24 at ss, shorting VSS took the figures of
       merit from 52.4 and 56.8 to 67.1 and 79.0, X to 57.0 and 66.4, RF to
       58.2 and 59.1, and all three to 91.8 and 110.9, above the plan's
       ceiling of 84. ``tests/test_wiring_classes.py`` checks its classes
       and its reader.
   * - 21
     - Fingers of 20 um add 59 % to the channel resistance.
     - A Metal1 stripe of 0.16 um at 110 mOhm per square, collected at one
       end, adds 18.3 ohm to each 31.3 ohm finger at 20 um (15 % at 10 um),
       which takes the Cvar LSB bit Q at ss from 19.9 to about 16.3.
     - figure of merit and the planned saving of the budget
     - Fingers of 20 um only where they are fed from both ends, and no
       Metal2 straps, which added 24 % of off capacitance in the first
       revision.
     - ``doc/studies/fingers.py`` draws rows of 200 um with 10 um fingers
       fed from one end and 20 um fingers fed from both, checks them with
       Magic DRC and Netgen, extracts them as the cells are and runs the
       switch bench at ss. On 2026-12-24 the 20 um row had 19.0 % more
       Ron Coff on 4.4 um buses and 9.8 % more on 2 um buses, so the bank
       keeps 10 um fingers. ``tests/test_fingers.py`` holds the verdict
       margin in both directions, DRC and LVS of a small both-ends row, and
       the one-end row's Tcl against a recorded copy. The extraction treats
       the diffusion under a stripe as one node, so it shows about twice,
       not four times, the stripe loss at 20 um.
   * - 23
     - The margin of the sizing and the bit Q of the revision disagreed.
     - The sizing fails below a bit Q of 18 at ss, so sizing for 16.5 would
       make ``make sizing`` exit 1 and the check of ``doc/sizing.md`` fail.
     - CI
     - One margin of bit Q, 18 at ss, for the sizing and the revision.
     - ``tests/test_sizing.py::test_committed_plan_holds_its_margins``
       checks the committed plan on an ngspice operating point of the
       extracted nsw and fails on any lost margin, or when the least bit Q
       of a bank at ss is under ``BIT_Q_MIN`` of ``cahtune/sizing.py``,
       which is 15 times the margin of 1.2, so 18.
       ``test_check_reports_a_lost_margin`` raises it to 30 and expects both
       banks to be named. Both tests hold the sizing only, and no test
       holds the second revision yet.
   * - 24
     - Two of the three planned Cbias attempts could not fail.
     - Compression is 0.21 dB at 20 dBm, so a 1 dB point past 20 dBm passes
       the row. With the gates shorted the admittance barely depends on
       code, and code 7/7 already clamps all 14 branches.
     - an attempt that proves nothing
     - The attempts are runs of the patched copy at tt, ss and ff, at the
       four crossings and over the 40 samples, and the record says plainly
       that none can be expected to fail.
     - The tunebank document (Large-signal figures, Faults) records the
       three runs of the patched copy outside CI on 2026-12-24, at tt, ss
       and ff, at the four crossings (``python3 -m cahtune.crossings
       --benches compress``) and over the 40 samples at tt (``--samples
       40``), with the analysis, and says that none could be expected to
       fail. Every run printed p1db_dbm = 20 as a lower bound, with 0.17 to
       0.21 dB of compression at 20 dBm. The row of cbias_shorted in
       ``signoff/pending`` has the out_of_reach form, and the second entry
       cbias_shorted_codes fails spec:real_codes in ``signoff run``.
   * - 25
     - The named inputs of the datasheet lack its figures.
     - ``report.json`` keeps only the worst value and the range of each
       row, so real_codes (``11 at ss; 3 values from 11 to 15``) loses the
       14 at ff. A CI run holds no crossing, and the compression, Zin(t) and
       the sleep currents exist only in bench output.
     - a hand-over view
     - The generator reads ``spec/values.csv``, the benches' own data files,
       ``cahtune/plan.toml`` and the crossings recorded in ``doc/``.
     - ``cahtune/datasheet.py`` reads exactly those inputs, and ``make
       test`` runs it on its own finished run into ``build/datasheet/``,
       failing when an input is missing or damaged. The crossings come from
       ``python3 -m cahtune.crossings`` into ``doc/crossings.csv``.
       ``tests/test_datasheet.py`` fails a missing row, a garbled value, a
       missing Touchstone file and a missing crossing of a recorded run,
       and holds the margin of bit_q at ss by hand and the Smith chart's
       64 points with its circles on exactly the real codes.
