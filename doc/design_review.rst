Design review
=============

Each row is one finding against the plan of the filter or against what has been built of it. A finding is checked against the circuit equations or a run before anything is changed, and no limit of the specification is eased to close one. Where the test or run that covers a finding is not built yet, the row names the ``signoff/pending`` key that keeps it open.

Severity is *serious* where the finding would let a failing design pass or make a row unreachable, and *minor* where it costs time or margin only.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - In the rebuilt inductor V_X = V_GS1 and V_P = V_GS4, so the letter's headroom condition on V_D holds by construction and checks nothing. M3 needs V_DS3 = V_GS1 - V_GS4 above V_DSsat3, and with M1 and M4 at equal current density that margin is about 50 mV at tt and gone at ss, -40 C.
     - serious
     - M1 runs at 5 to 20 times the current density of M4, and the sizing holds V_GS1 - V_GS4 - V_DSsat3 of at least 50 mV at tt, ss_hot, ff_cold, ss at -40 C and ff at 85 C as an .op constraint.
     - The calibration holds 50 mV of V_DS - V_DSsat on M1 and M3 of both inductors at its final point, and ``tests/test_benches.py`` checks it at tt, ss_hot and ff_cold (107 to 123 mV). ``tests/test_ai.py`` looks for a V_D window of ``ai`` at 10, 25 and 45 uA at the five corners and finds none at ff and 85 C (best 28 to 34 mV), a strict xfail. Pending ``study:headroom:ff_hot``.
   * - R2
     - With 1:2 mirrors the reference currents add half the core current, so the supply reaches about 550 uA at tt and 620 uA at ss_hot after calibration, against 500 uA.
     - serious
     - Mirrors of 1:4 or more. The signed-off mirror ``pmirror14`` is 1:4 (one reference unit, four output units). The top of the IB range keeps the VDD current at or below 475 uA at ss_hot.
     - ``pmirror14`` in ``signoff/bpf.toml`` (drc, lvs). The current itself: pending ``bpf:spec:supply_current``.
   * - R3
     - The 50 fF capacitor gives b = 0.77 mS at 2.44 GHz against a node conductance of at most 0.32 mS, so the pair is over-coupled. The centre gain is capped at 8.3 dB and the S21 maximum jumps between two humps under 1 % detuning.
     - serious
     - The centre is the midpoint of the -3 dB edges nearest the maximum, and the gain is taken there (the locked limits say so). The capacitor couples between capacitive taps or lower-admittance nodes so that one passband forms. The s21 bench prints ripple and the largest other peak.
     - Not built. Pending ``bpf:spec:gain``, ``bpf:spec:f0_band``. Where the capacitor connects is part of the gain study.
   * - R4
     - .ac shows the same \|S21\| for a node conductance of +G and -G, so a calibration that bisects on the gain can land on an oscillating point, and one pass over V_D and IB leaves the gain up to 1.6 dB off on a mismatch sample.
     - serious
     - V_D is set at the middle of its headroom window, and the walk up the V_D grid ends at the first step whose phase slope at the peak of \|V(X1) / V(IN)\| shows a negative node conductance, so no window reaches past the unstable root. Both steps alternate three times, each round ends on the centre placement, and every figure is measured last (``namlay/bench/calibrate.py``).
     - ``tests/test_calibration.py``: a resonator whose node conductance crosses zero as V_D rises, at two slopes, where the window ends below the zero crossing and the mirror point at -G shows the same peak with a reversed slope, and made-up readings that turn unstable inside the window. The kick and kick_mismatch rows run on the schematic in signoff.
   * - R5
     - The calibration undoes small planted faults (a mirror at 1:1.8, M4 three times wider, an open capacitor through a 0.1 fF stray), and a dead output voids the run through db() of zero.
     - serious
     - V_D is calibrated on the first resonator (X1), not on S21. Each circuit fault is sized beyond the calibration ranges, with the margin that ``tests/faults/circuit_faults.py check`` measured written in its patch, and magnitudes are floored at 1e-12 before dB. Where S21 has no -3 dB edges the s21 bench prints its largest value and that frequency, so a dead filter fails on a number. Each fault entry names one row.
     - The m4_upsized, cc_open and mirror_shrunk entries of ``signoff/bpf.toml``, judged on the schematic.
   * - R6
     - A capacitively degenerated follower needs 400 to 550 uA a node for -2 mS, and an inverter with a feedback device about 185 uA, so either breaks the supply row at the loss the plan first assumed.
     - serious
     - The study bounds the admittance a candidate gives per uA before it is drawn, lowers the inductor's own loss first, and budgets the chosen path at its real current. If 10 dB within 500 uA is out of reach, three recorded attempts keep the gain row open with its best figure.
     - Not built. The gain study. Pending ``bpf:spec:gain``.
   * - R7
     - The CI time of the benches (about 44 calibration searches, 16 kick transients and 4 extractions) was estimated at 20 to 50 minutes on 2 cores, against 35 minutes for signoff.
     - minor
     - Sample and step counts are set from measured wall times, never by seconds. With every bench at three corners, 10 mismatch samples of s21 and kick, 40 mc samples and six faults, signoff took 3 min 32 s on 8 cores (spec 142 s, faults 68 s). A clean clone of main at 2cdd841 ran .ci/run under taskset on two cores in 15 min 44 s: install 30 s, layouts 53 s, pytest 6 min 4 s, signoff 8 min 15 s (spec 380 s, faults 114 s). That leaves the 60 minutes with room, so the counts of the plan stand (11 V_D steps and 5 halvings, 12 IB steps and 5 halvings, 3 rounds).
     - The CI log of each landing, which prints the signoff wall time.
   * - R8
     - The plan took P as the port. Solving the circuit at X gives the letter's equation (1) with the g_m3 term of the numerator dropped, and at P the loss is the whole of g_m3.
     - serious
     - IN and OUT are the X nodes, with a large capacitance at P and a small one at X.
     - ``tests/test_model.py`` (Z at X is equation (1) plus g_m3 over its denominator, Z at P does not match) and ``tests/test_equation.py`` (hand and simulated ω0 and Q side by side). The ``ai`` cell has X as its port, and signoff runs its zin bench at X on the extracted netlist at the three corners (:doc:`ai`).

   * - R9
     - Case C1. With the terminations and the capacitor at X, X cannot resonate at 2.44 GHz within the budget.
     - serious
     - The terminations and the capacitor leave X: MI drives X1, the capacitor joins P1 and P2, MO takes X2. The gain study's admittance table puts Fig. 4 as drawn at 897 uA at tt and 1016 uA at ss_hot just to resonate X, and the chosen topology at 406 to 475 uA.
     - ``tests/test_c1.py`` (Fig. 4 as drawn fails within 500 uA, the lead resonates, cases 1 % on each side of the bound), the admittance table in :doc:`gain_study`.
   * - R10
     - At the best workshop point M4 carried 40 nA, so the inductor was a plain gyrator.
     - serious
     - M4 stays a part of the inductor and runs weak, as at the letter's own operating point. The study prints g_m4 / g_m3 at every calibrated point (0.009 to 0.02 at the three corners in attempt 2).
     - The per-corner tables of :doc:`gain_study`, which print g_m4 / g_m3 (0.005 to 0.015 with M4 at 0.15/1.0 um). The m4_upsized fault latches the inductor at tt and ss_hot, where g_m4 / g_m3 reaches 12.1 and 8.1, and fails f0_band in signoff.
   * - R11
     - An alternating bisection of IB and V_D ran to its bounds on a split passband.
     - serious
     - The control current is swept over its range in 12 steps, and only the lowest-current pair of stable steps whose centres lie on either side of 2.44 GHz is halved, five times. The centre is the split-passband rule of the s21 bench.
     - ``tests/test_calibration.py``: a passive two-hump network whose taller hump changes sides as the knob moves. A plain bisection on the largest peak ends more than 50 MHz from 2.44 GHz, the calibration within 5 MHz. The f0_band and gain rows at every corner in signoff.
   * - R12
     - The noise of real 1:4 mirrors would take NF over 15 dB at ss_hot.
     - serious
     - The mirrors have rppd source degeneration (5.6 kOhm at the reference, 1.4 kOhm at the output) and an RC filter on the output gate (40 kOhm rppd, 5 x 5 um cmim). NF with them is 12.5 to 13.8 dB at the three corners in the quasi-static model, and 13.8 dB at tt and 11.0 dB at ff_cold with NQS.
     - The noise runs of :doc:`gain_study` (``namlay sim bpf``). The nf row is still pending, because signoff has no noise bench.
   * - R13
     - M1 has no drain headroom at the points that show gain.
     - serious
     - The calibration of every bench sets V_D at the middle of the window in which M1 and M3 of both inductors keep 50 mV of V_DS - V_DSsat (PSP's vdss), and checks the margin again at its final point. At tt, ss_hot and ff_cold the calibrated points keep 107 mV or more. At ff and 85 C the ``ai`` cell alone has no window.
     - ``tests/test_calibration.py``, ``tests/test_benches.py`` and the window test of ``tests/test_ai.py`` (strict xfail at ff and 85 C). Pending ``study:headroom:ff_hot``.
   * - R14
     - The M4 fault cannot be planted at the lowest V_D.
     - serious
     - The patch was to be sized at each corner's calibrated V_D with the calibration free to run. In attempt 2 V_P sat near 0.2 V and g_m4 / g_m3 stayed at most 0.01 at 40 um. With the feed into P of attempt 3 the same 40 um M4 latches the inductor at tt and ss_hot, where g_m4 / g_m3 reaches 12.1 and 8.1, and the centre leaves the band at all three corners.
     - The m4_upsized entry of ``signoff/bpf.toml``, and ``tests/test_circuit_faults.py``, which checks g_m4 / g_m3 of at least 1 at tt on the patched copy.
   * - R15
     - The kick bench fails a healthy filter through its own DC blocks.
     - serious
     - The kick bench precharges both 1 pF blocks to the s21 operating point, ramps VDD, then V_D, then the control currents, and kicks at 300 ns, 240 ns after the currents reach their value. An own row holds the startup figure under 200 ns, so the wait stays longer than the block's own start-up (13.8 to 16.0 ns on the schematic).
     - The kick row in signoff (0.0004 to 0.0006 at the three corners, at most 0.0008 over 10 samples), the startup_settle row, and the planted latch of ``tests/test_benches.py`` (ratio 1.0 against 0.0006 for the healthy filter).
   * - R16
     - The ss_hot budget ignored the growth of the calibrated current from tt.
     - serious
     - The study measures the growth at calibrated points: 1.14 for the total from tt to ss_hot and 1.28 to ff at 85 C (quasi-static), against 1.85 in the plan. At IB1 = 52 uA, the top of the range, the supply is 437 to 451 uA at ss_hot.
     - The current growth table of :doc:`gain_study`. The supply row is pending until the s21 bench exists.
   * - R17
     - The ss_hot column of the plan's budget was added wrongly.
     - minor
     - Nothing further. The study measures the currents.
     - The supply row, pending.
   * - R18
     - The taps candidate drew 460 uA at ss_hot with MP in the default model, and MP's RF model and the wiring of the extracted ``ai`` (8.1 fF at X, 9.4 fF at P) push it past the 475 uA cap of the control-current range.
     - serious
     - Every transistor at a signal node runs in the RF model, MP and MQ included (``namlay/size/filter.py``). The wiring stands in the schematic while it is sized, from ``specs/bpf_wiring.toml``. The sizing search (``namlay size ai``) holds 475 uA at ss_hot with the whole ``ai`` wiring in as a constraint, and the committed sizing (its trial 172) draws 474.0 uA there with the wiring and 343 uA on the schematic without it. Before the search, with the loss knob, it was 423 uA without wiring and 562 uA with it.
     - The search's table (``doc/size/trials.csv``) and the sized tables of :doc:`gain_study`, and the supply_current row on the schematic in signoff. Pending ``study:wiring:supply`` and ``bpf:spec:supply_current``.
   * - R19
     - ff_cold had 0.7 dB of gain margin at a fixed V_D of 0.75 V, with M3 at 48 mV of headroom, and the headroom rule would move V_D where nothing was measured.
     - serious
     - V_D is set per corner at the middle of its headroom window on a fixed 25 mV grid, never to buy gain (``namlay/bench/calibrate.py``), and the calibrated points of the three corners are committed in ``specs/bpf_corners.toml``. The sizing search holds 12 dB at every corner as a constraint. The committed sizing gives 13.3 dB at ff_cold on the schematic, 1.3 dB over the 12 dB asked, and 8.9 dB with the ``ai`` wiring, so the margin is met on the schematic only (G20). The knob's step reports a final gain more than 2 dB under its 14 dB target as a miss.
     - ``tests/test_calibration.py`` (the window's middle, 49 and 51 mV on each device, each device bounding the window in both orders, an empty window, a missing or garbled reading), ``tests/test_benches.py`` (each corner's V_D inside its window with 50 mV on M1 and M3, and M1 at -67 mV on the old 0.60 V floor at ss_hot), the gain row on the schematic in signoff. Pending ``study:margin:gain``.
   * - R20
     - The cross drive of MQ couples the resonators as well as the 50 fF does, so an open capacitor could still pass the gain row.
     - serious
     - cc_open was run on the schematic at the three corners with the calibration free: 6.5, 8.5 and 4.6 dB against 12.8, 14.9 and 10.3 dB healthy. The row fails by 3.5 dB at tt and 5.4 dB at ff_cold, which meets the 2 dB asked, but by only 1.5 dB at ss_hot. The drive is kept. With the loss knob at the top of its range (R24) the fault gave 7.6, 8.5 and 7.1 dB against 13.2, 14.1 and 12.1 dB healthy on the loss-knob sizing. On the sized filter it gives 8.7, 11.6 and 6.5 dB against 14.7, 14.3 and 13.3 dB, so it fails the row by 1.3 and 3.5 dB at tt and ff_cold and passes it at ss_hot (G23).
     - The ``cc_open`` fault of ``signoff/bpf.toml`` on the schematic (caught in the run of the commit that adds the knob), and the fault tables of :doc:`gain_study`.
   * - R21
     - With the P feed, a large M4 holds the inductor in a second DC state (P high, M4 on, M1 off), and the kick bench powered up in one order only.
     - serious
     - M4 was 0.15/1.0 um (W/L of 0.15) until the sizing search, which holds M4's triode current at V_GS = VDD - 0.1 V and V_DS at the normal V_P under half the surplus current at its X node at every corner it runs, and chose 0.16/1.18 um (greatest ratio to that bound 0.385, at tt with the wiring). The schematic is held with P at 1.1 V and X at 0.25 V and then released in a transient. Released so, the committed M4 ends at the operating point at all three corners, with the loss knob at its calibrated point and at its top. One twice as wide (0.3/1.0 um) did so too before the knob, and now latches at ff_cold (G19). 0.5/1.0 um stays latched at ff_cold, and 1.11/0.295 um (the M4 of attempt 2) stays latched at every corner. An .op started from a nodeset in the second state found the normal point for 1.11/0.295 um at every corner in a probe, so it cannot see this latch, and the test releases a hold instead. The m4_upsized patch (40/0.13 um) is latched at tt and ss_hot even at the plain .op. The startup bench runs with VD applied before and after the control currents. On the sized filter the release stopped at ss_hot and ff_cold with a time step too small on P at the end of the release ramp, so it runs with Gear integration.
     - ``tests/test_dc_state.py`` (``namlay/bench/dcstate.py``): held in the second state and released, the filter must end within 5 mV of its operating point at each corner's calibrated point and at the top of the IB range. It also runs the latch bound above, an M4 of 1.11/0.295 um that a plain .op finds normal at ss_hot and the release shows latched (2/0.295 um did so before the search, and a plain .op now finds it latched, a strict xfail), the m4_upsized copy, and the check's own limits on each side. The startup rows of both orders in signoff.
   * - R22
     - At 85 C ss needs V_D of at least 0.725 V for M1 while ff needs at most 0.65 V for M3, so no V_D that tracks temperature alone serves both.
     - minor
     - None in the filter. VD stays a pin and the calibration sets it per corner. The windows of the three corners are in ``specs/bpf_corners.toml`` (0.675 to 0.725, 0.750 to 0.775 and 0.600 to 0.700 V on the sized filter). In ``ai`` alone at ff and 85 C no V_D keeps 50 mV on both M1 and M3 (best 18, 12 and -4 mV at 10, 25 and 45 uA), and the filter there has no window either (29 and 15 mV).
     - ``tests/test_ai.py`` (a V_D window at five corners, a strict xfail for ff and 85 C). Pending ``study:headroom:ff_hot``.
   * - R23
     - IB2 on the MQ feeds moves f0 by about 51 MHz per 10 %, and a trim that lowers IB1 takes MI's bias and the NF with it.
     - serious
     - The loss-knob study (:doc:`gain_study`, section "Loss knob") chose candidate (a): IB2 feeds the two MQ feeds alone, 6 to 14 uA, and IB1 feeds both X mirrors and MI's bias, so the knob does not move MI's bias. The calibration steps the knob to a 14 dB target after V_D and before IB1 in every round, so every round ends on the centre, and f0 stayed within 3 MHz of 2.44 GHz at every knob value of the study.
     - ``tests/test_calibration.py`` (a knob that moves f0 ends in band, a conductance that crosses zero as the knob rises, a missing or garbled reading), ``tests/test_knob.py``, and the s21 bench's printed point (ib2_ua) in every signoff run.
   * - R24
     - A trim on the X1 peak buys back an opened coupling capacitor through the cross drive.
     - serious
     - cc_open is judged with the knob at the top of its range, where it must stay at most 8 dB. It gave 7.6, 8.5 and 7.1 dB at tt, ss_hot and ff_cold on the loss-knob sizing, so ss_hot missed by 0.5 dB, and a lower top left NF at ss_hot over its row (G15). The sizing search refuses a finalist over 8 dB with the wiring in. The committed sizing gives 5.78, 7.71 and 3.84 dB with the wiring, and 8.7, 11.6 and 6.5 dB on the schematic, so the bound holds with the wiring and is missed at tt and ss_hot on the schematic (G23).
     - The cc_open fault in signoff, ``python tests/faults/circuit_faults.py check``. Pending ``study:knob:cc_open``.
   * - R25
     - MI copies MB at unequal length and a small area, so resonator 1 detunes against resonator 2 under mismatch.
     - serious
     - Tried on the schematic and not adopted. Equal lengths cost 2 to 4.6 dB of gain and take NF over 15 dB at every corner, and a three-finger MI of MB's own unit takes ss_hot to 510 uA (table in :doc:`gain_study`), so MI and MB keep their sizes here and the matching goes to the sizing step. ``namlay sim mismatch`` prints the X1 and X2 resonance of each sample: with the wiring in, 10 samples at tt put X1 30 to 170 MHz below X2 (G18), against 60 MHz or less on the paired control. The sizing search does not vary MI and MB. On the sized filter with the wiring, X1 lies 10 to 90 MHz below X2, and sample 2 (2.31 against 2.40 GHz) gives 9.54 dB, under the row. On the schematic the samples give 12.53 to 15.06 dB.
     - The gain_mismatch row on 10 samples of the schematic in signoff, and the sample tables of :doc:`gain_study`. Pending ``study:mismatch:mi_mb``.
   * - R26
     - The wiring budget had no floorplan behind it, and X to P coupling loads X about 1.6 times its value.
     - serious
     - ``specs/bpf_wiring.toml`` holds per-net capacitances to VSS and between nets (X to P, X to S) for X1, X2, P1, P2, T1 and T2, taken from the extracted ``ai`` and estimated for the taps, and ``namlay sim bpf --wiring`` writes them into the sizing netlist. ``cells/bpf.spice`` carries none. The file is rewritten from the extracted ``bpf`` once it exists.
     - ``tests/test_wiring.py``, and the wired tables of :doc:`gain_study`.
   * - R27
     - 12 dB at ss_hot costs about 499 uA under the sizing's own conditions, so the supply and gain rows may conflict inside that corner.
     - serious
     - Settled for the wiring of the extracted ``ai`` by the sizing search (G20): ss_hot sits on the frontier of supply, NF and gain (12.67 dB, 474.0 uA and 14.99 dB on the committed trial 172), and no trial of 200 held 12 dB at tt and ff_cold as well. Before it, the budget table of :doc:`gain_study` (section "Loss knob") quantified each saving at ss_hot: the wiring costs 139 uA and 4.9 dB, a quarter of it 35 uA and 0.7 dB, halving MO saves 77 uA for 6.6 dB, and the references and MB could give about 14, 7 and 13.5 uA (worked by hand, not run). No saving that was run keeps the gain and NF rows with the wiring in.
     - The search's table, section "Sizing search" of :doc:`gain_study`, ``namlay sim bpf --corners ss_hot`` with the wiring scales and ``specs/probes/budget_mo_half.toml``. Pending ``study:budget:ss_hot``.
   * - G1
     - The sizing that meets the gain, f0, NF, supply and kick rows in the kit's default model gets its Q from the quasi-static transcapacitance of a long M3 (C_dg - C_gd of 26 fF). That M3 has an f_T of 1.08 GHz and works at 2.44 GHz. With the kit's RF model, which adds NQS channel charge, the gain falls to 4.1 dB at tt and the centre cannot reach the band at ss_hot.
     - serious
     - The signal-path NMOS of ``cells/bpf.spice`` run with ``rfmode=1``, so every bench sees the NQS model. Attempt 1 of 3 on the gain row gave 4.1 dB at tt. Attempt 2 (a gate resistor on M1, a short M3 and a cmim at P, about 400 sizings under NQS) gives 10.2, 6.5 and 10.4 dB on the benches.
     - ``tests/test_enhancement.py`` on the attempt-1 sizing, :doc:`gain_study`, and the gain row in signoff. Pending ``bpf:spec:gain``, ``bpf:spec:gain/schematic``.
   * - G2
     - The per-corner point of the study's calibration could land on a false operating point: ngspice returned I_VDD of -0.64 A at ff and 85 C, V_D 1.02 V, IB1 52 uA, with no error.
     - serious
     - A point whose supply current lies outside 0 to 10 mA is marked as failed and never chosen.
     - ``namlay/size/study.py``. No test holds the case, because it was seen in one quasi-static sweep and depends on the operating points that came before it in that run.
   * - G3
     - The letter's D in equation (4) does not follow from its equation (2). The derivation gives a D that is 2 (K3 / K1)^(1/4) times the printed one.
     - minor
     - None. We use equation (2) with the model's own values.
     - ``tests/test_model.py``, where the printed D is held as a strict xfail.
   * - G4
     - The hand value of 3.01 dB for a 1 kOhm shunt at the input holds only with the shunt at 290 K. Simulated at 27 C the shunt gives 3.086 dB.
     - minor
     - The NF code adds the source's noise at 290 K and leaves the circuit at its own temperature, and the tests compare with the hand value at each temperature.
     - ``tests/test_measure.py``, where the 3.01 dB case at 27 C is held as a strict xfail.
   * - G5
     - Under the NQS model V_D no longer Q-enhanced the inductors of attempt 2. The peak at X1 and the gain were highest at the 0.60 V floor of V_D and fell as it rose (at tt, 14.1 dB at X1 and 10.6 dB of S21 at 0.60 V, 0.1 dB and -11.9 dB at 1.00 V). A calibration that steps V_D up from the floor then stays at the floor or never reaches its target.
     - serious
     - The calibration no longer moves V_D for gain. It sets V_D by headroom (R19), and the Q of attempt 3 comes from the feed into P. A loss knob is the subject of its own study (R23).
     - The s21 bench's printed point in every signoff run, and the gain row on the schematic.
   * - G6
     - The m4_upsized fault cannot bring g_m4 to g_m3. V_P sits near 0.2 V in the committed sizing, so M4 works in weak inversion, and widening it starves M3 before g_m4 catches up (g_m4 / g_m3 of 0.01 at 40 um, 0.38 at 1.6 mm with the calibration at V_D 0.60 V).
     - minor
     - Attempt 2 sized the patch to move the centre out of band instead. On the attempt-3 schematic the patch latches the inductor at tt and ss_hot and g_m4 passes g_m3 there (R14).
     - The m4_upsized entry (caught by signoff), and ``tests/test_circuit_faults.py``, whose g_m4 / g_m3 test now passes.
   * - G7
     - The committed sizing is not a resonant filter. Its passband is 1.16 to 1.36 GHz wide with one peak near 2.2 GHz, and f0_band passes because the midpoint of its -3 dB edges falls at 2.44 GHz. The f0 definition of the specification cannot tell a narrow band from a wide one, so only the bandwidth row (stretch) sees it.
     - serious
     - None in the benches, because the definition is the specification's. The bandwidth row is printed as missed, and the third attempt at the gain row must also bring the bandwidth down.
     - The bandwidth stretch row in signoff. Pending ``stretch:bandwidth``.
   * - G8
     - 10 dB of gain at tt and ff_cold is reached only at V_D = 0.60 V, where M1 keeps -36 mV (tt) and 18 mV (ff_cold) of V_DS - V_DSsat against the 50 mV of R13. The headroom windows of V_D differ by corner (0.70 to 0.72 V at tt, 0.76 to 0.78 V at ss_hot, 0.64 to 0.70 V at ff_cold), so no one floor of the VD range serves them all.
     - serious
     - V_D is set by headroom in the benches' calibration (R19).
     - ``tests/test_calibration.py`` and ``tests/test_benches.py``.
   * - G9
     - The pair's row carries three Metal2 tracks over every finger, which needs 1.11 um, and the sizing had M4 at 0.94 um. The gate resistor also breaks the cross-coupling of M1 and M4.
     - minor
     - M4 is 1.11/0.295 um in the sizing, the schematics and the fault patches. S21 on the schematic moved by at most 0.1 dB and 7 MHz at the three corners (10.13, 6.44 and 10.40 dB, ``signoff sim signoff/bpf.toml s21 --schematic``), and the fault margins are unchanged to 0.4 dB. The pair primitive takes unequal devices in the apart style and puts M1's gate on a port of its own (``--open-gate``), and RG closes the loop in the ``ai`` top cell.
     - ``xpair_ai`` and ``ai`` in ``signoff/bpf.toml`` (drc, lvs), ``tests/test_prims.py``.
   * - G10
     - The first ``ai`` floorplan ran every bus over the parts, 0.8 um apart, with the resistors lying down. Magic found 15.8 fF of wiring at X and 13 fF at P, and Zin at X of the extracted cell turned capacitive at 1.6 to 2.0 GHz at 10 uA and at 2.1 GHz at 25 uA and ss_hot.
     - serious
     - X, P and S run under the parts, where their pins sit, the resistors stand so that each head is met from its own side, and buses are packed 1 um apart on a level and 1.5 um between levels. The wiring fell to 8.1 fF at X and 9.4 fF at P, and Zin stays inductive up to 2.67 GHz or more at 25 uA at every corner. At 10 uA it is still capacitive at 2.26 GHz (tt) and 2.04 GHz (ss_hot). Deleting the wiring of X alone from the extracted tt netlist moves this to 2.90 GHz, of P alone to 2.48 GHz, so a shorter X is the next step.
     - The zin bench on the extracted ``ai`` in every signoff run (:doc:`ai`). Pending ``bpf:spec:ai_inductive_low``.
   * - G11
     - The cap primitive closes its ring of dummy top plates around the PLUS route, so PLUS can only be reached on TopMetal2.
     - minor
     - ``--exit`` leaves out the dummies on one side, runs the route out on TopMetal1 and brings PLUS and MINUS down to Metal3 pads. The exit route over the Metal5 plate adds about 1.2 fF from PLUS to MINUS (2.14 fF against 0.93 fF for the closed array), so P sees about 7.9 fF where 5.7 fF was sized.
     - ``ccap6f_top`` and ``ai`` in ``signoff/bpf.toml`` (drc, lvs), ``tests/test_cap.py``. The extra capacitance is in the extracted netlist that the zin bench runs on.
   * - G12
     - The layout check judged only cross-coupled pairs and mirrors, so a lone device in ``ai`` would have gone unchecked.
     - minor
     - Every device that is not a dummy is judged by the same ring and end-dummy rules. The ``ai`` layout shows four such devices, each in its own ring.
     - ``tests/test_layout_check.py``, ``make check-layout`` on ``ai``, ``xpair_ai``, ``nmos_m3`` and ``pmos_mp``.
   * - G13
     - ngspice goes on after a transient that stops with a time step too small, and prints what the following lines compute from the partial vectors. The runner failed a run only on an ``Error`` line together with "simulation(s) aborted", so such a run was read as a result. It was found when a transient of the filter from uic initial conditions stopped at about 5 ps and its "final" voltages looked like a latched state.
     - serious
     - A run whose output says "simulation(s) aborted" fails, with the cause named (``namlay/sim/ngspice.py``). The kick and compress benches gave the same figures at the three corners after the change.
     - ``tests/test_measure.py``: that transient of the filter fails its run, and a transient that ends passes.
   * - G14
     - An .op started from a nodeset in the second DC state ends at the normal point even where the filter latches, so a DC test built on it passes a latching M4 (1.11/0.295 um at every corner).
     - serious
     - The DC-state test holds P and X with 10 mS to their second-state voltages inside its own copy of the cell, releases the hold from 20 to 60 ns and reads the state after 1 us (``namlay/bench/dcstate.py``).
     - ``tests/test_dc_state.py`` (R21).
   * - G15
     - No range of the loss knob keeps cc_open at most 8 dB at its top (R24) and reaches the gain the NF row needs at ss_hot and 12 dB at ff_cold. With the array open the cross drive of the MQ feeds still couples the resonators, and the opened filter gives about the healthy gain less 5 to 6 dB at every corner and every IB2.
     - serious
     - The top is 14 uA, where cc_open at ss_hot was 8.5 dB, as it was untrimmed on the paired control. On the sized filter it is 11.6 dB there on the schematic (G23). Before the layout the negative conductance is to be made local to each P node, so that it no longer couples the resonators.
     - The loss-knob tables of :doc:`gain_study`. Pending ``study:knob:cc_open``.
   * - G16
     - The knob's target is set by the NF row at ss_hot, which needs about 14 dB of gain there, and with the wiring of the extracted ``ai`` the knob ends at its top short of it at every corner (11.5, 9.2 and 10.5 dB), so every calibration with that wiring reports a miss.
     - minor
     - None in the calibration, which reports the miss rather than hiding it. The wiring is to be cut by the ``bpf`` floorplan (R26). The sizing search ran with the wiring in, and the knob still ends at its top at every corner with it (11.1, 12.7 and 8.9 dB on the sized filter).
     - ``tests/test_calibration.py`` (a final gain under target less tolerance is a miss). Pending ``study:wiring:supply``.
   * - G17
     - With the knob free the m4_upsized patch no longer latches at tt and ss_hot. The centre ends at 2.414 GHz at tt (IB1 at its top, IB2 at 7 uA, no V_D window) and 2.470 GHz at ff_cold, both inside the band, and 2.016 GHz at ss_hot, so f0_band catches it at ss_hot only, and g_m4 / g_m3 reaches 1 at ff_cold (2.90) but not at tt (0.04).
     - minor
     - None: the fault is still caught, with its margin in the patch's header. The g_m4 / g_m3 test at tt is kept as a strict xfail.
     - The m4_upsized fault in signoff, ``tests/test_circuit_faults.py``.
   * - G18
     - With the split control IB1 feeds MP_1 and MP_2 at a fixed 5:3, so X1 and X2 cannot be placed apart. With the wiring in, X1 (which also carries MI's drain) resonates 30 to 170 MHz below X2 in each of 10 mismatch samples at tt, and the samples' gain is 10.1 to 11.8 dB against 11.0 to 13.7 dB on the paired control.
     - serious
     - The ratio of MP_2 to MP_1 is in the space of the sizing search, which chose 4:5. With the wiring X1 still lies 10 to 90 MHz below X2, and one sample of ten misses the row (R25).
     - ``namlay sim mismatch --wiring specs/bpf_wiring.toml``, the gain_mismatch row in signoff. Pending ``study:mismatch:mi_mb``.
   * - G19
     - With the knob at 14 uA at ff_cold (10.1 uA of IB2 there before the knob), an M4 of 0.3/1.0 um, twice the committed width, stays in the second DC state when released at ff_cold. The committed 0.15/1.0 um still releases at every corner.
     - minor
     - None then. The sizing search holds M4's latch bound (R21) and chose 0.16/1.18 um, which ``tests/test_dc_state.py`` releases at every corner.
     - ``tests/test_dc_state.py`` (the 0.3/1.0 um case at ff_cold is a strict xfail). Pending ``study:dc_state:m4_margin``.
   * - G20
     - With the whole wiring of the extracted ``ai`` in, no trial of the 200 of ``namlay size ai`` holds every constraint. One (trial 172) holds every ss_hot constraint (12.67 dB, 474.0 uA, NF 14.99 dB), and it gives 11.05 dB at tt and 8.9 dB at ff_cold, with the loss knob at its top at every corner.
     - serious
     - None in this topology with that wiring. Trial 172 is committed as the best sizing, and it meets every row on the schematic (gain 13.3 dB at ff_cold). With the ``ai`` wiring the gain row is out of reach after attempt 3. The wiring is to be cut in the ``bpf`` floorplan (R26), and the search run again on the wiring of the extracted ``bpf``.
     - ``doc/size/trials.csv`` and section "Sizing search" of :doc:`gain_study`. Pending ``bpf:spec:gain`` and ``study:wiring:supply``.
   * - G21
     - The model of the first sizing puts f0 29 % high (2.611 against 2.030 GHz at the start sizing) and the node Q at about a third of the .ac peak's (1.68 against 4.42). It leaves out the lag of RG, the NQS charge and the cross drive of MQ, and its square law puts the most node Q at 22.6 um of M1.
     - minor
     - The first sizing aims the model 1/0.777 higher, as the .ac of the start shows, and is clamped into the space. It is a start only, and the .ac check is printed beside it.
     - ``tests/test_optimize.py`` (the model's omega0, node Q and width of most Q against hand values), the printed check of every run.
   * - G22
     - The same 200 trials on a wider space (``specs/probes/wur_2g45_wide.yaml``) found no sizing that holds at ss_hot, and the best that kept the supply and NF there gave 8.1 dB. The chosen trial sits near the edges of the narrower space (M3 at 0.56 of 0.6 um, the mirror unit at 1.53/0.255 of 1.5/0.25 um, MP_2 and MQ_1 at their 4 units).
     - minor
     - The spec keeps the narrower space. A second search, on the wiring of the extracted ``bpf``, should widen one edge at a time.
     - Section "Sizing search" of :doc:`gain_study`.
   * - G23
     - On the sized schematic cc_open gives 11.6 dB at ss_hot, so the opened filter passes the gain row there, and 8.7 dB at tt, over the 8 dB of R24. With the wiring it stays under 8 dB (7.71 dB at ss_hot). The search judges R24 with the wiring in, as its trials run, so a finalist that holds R24 there can miss it on the schematic.
     - serious
     - None in the sizing. The fault is still caught at tt and ff_cold (8.7 and 6.5 dB). The negative conductance is to be made local to each P node (G15).
     - The cc_open fault in signoff. Pending ``study:knob:cc_open``.
   * - G24
     - The cc_open patch holds the committed netlist's lines as context, so it does not apply to another sizing. The first run of the finalists refused two of three because the patch failed.
     - minor
     - The finalists open the array by removing its XCC line, and a test holds that equal to the patch on the committed cell.
     - ``tests/test_optimize.py``.
   * - G25
     - On the sized filter ngspice finds no operating point for some steps of the calibration of the m4_upsized copy at tt (the op ends with a time step too small). The run of all the steps then stopped, the s21 bench exited with that error, and signoff could not count the fault as caught on f0_band, since one of its three runs gave no value.
     - serious
     - A run that stops without an operating point is run again a point at a time (``namlay/bench/ac.py``). A point that still has none is a failed reading, which the calibration does not use, and where the final point is one the s21 bench prints the floor of S21 and a centre at 0 Hz, so the rows fail on a number. At tt the copy now ends at 2.441 GHz with S21 at -52 dB, and the fault is caught at ss_hot (2.070 GHz) and ff_cold (no passband).
     - ``tests/test_benches.py`` (a run that stops at one of three points, the failures that count as no operating point and those that do not, a final point without S21), the m4_upsized fault in signoff.
   * - G26
     - At ff_cold on the schematic the sized filter centres with IB1 at 10.5 uA, 2.5 uA above the bottom of its range, so a part that needs less current than that cannot be placed.
     - minor
     - None now. The range is the datasheet's and is not widened. The wiring of the laid-out filter raises the current that ff_cold needs (16.1 uA with the ``ai`` wiring).
     - The calibrated points in ``specs/bpf_corners.toml``.
   * - G27
     - After calibration, a small change of temperature at fixed IB1 and V_D moves the centre out of the band.
     - minor
     - None in the circuit, since tuning reaches the band. Stated in :doc:`filter`, section "Calibration".
     - None, a document change.

Findings on the filter layout
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - The sizing added the wiring of an extraction to schematic devices that still ran the kit's pre_layout=1 estimate, which adds the contact and overlap capacitance a layout holds. The extraction already holds it, and Magic's netlist runs its devices with pre_layout=0, so the wiring was counted twice. At one fixed tt point (V_D 0.75 V, IB1 23.25 uA, IB2 14 uA) V(X1) peaks at 2.14 GHz on the schematic with the lumped wiring of the bpf extraction, at 2.42 GHz on the extracted netlist, and at 2.50 GHz on the schematic with the lumped wiring and pre_layout=0. The search of the first sizing run judged the wiring of ``ai`` the same way, so its conclusion that the gain row is out of reach with that wiring (G20) was drawn on a model that was too heavy.
     - serious
     - Where the sizing netlist carries wiring capacitors, every MOS line gets pre_layout=0 (``namlay/size/filter.py``). With that the lumped model lands within 3 % of the extraction in the centre at the fixed point, and 1.6 to 1.9 dB under it in gain after calibration (8.0, 9.65 and 5.9 dB against 9.9, 11.3 and 7.5 dB at tt, ss_hot and ff_cold, on the first floorplan).
     - ``tests/test_wiring.py`` (every MOS line under wiring, none without). The second sizing run, gain study section "Sizing on the extracted wiring".
   * - L2
     - The first floorplan of ``bpf`` extracts more wiring on the resonator nodes than the ``ai`` cell that the sizing assumed: 13.6 and 13.7 fF on X1 and X2 (8.3 fF in ``ai``) and 17.7 and 16.8 fF on P1 and P2 (9.2 fF), of which 3.2 and 3.3 fF is X to P in antiphase. The buses of X and P span the MP, RG, pair and M3 parts of one inductor (about 34 and 28 um), and each device row brings its own straps. On the extracted netlist the gain row is missed at tt and ff_cold (9.26 and 6.62 dB) and the supply row at ss_hot (510 uA).
     - serious
     - None yet. The three-row floorplan keeps every part of an inductor on one side of the signal channel, but the row primitives and the 1.5 um part pitch set a floor. A denser inductor (M3 and the pair in one diffusion, MP folded beside them) is the next step, and the sizing was run once more on this wiring (L1).
     - The wiring report in :doc:`bpf`. Pending ``study:wiring:bpf``.
   * - L3
     - The long resistors stand in segments, and the Metal1 joins between segments carry 74 fF to VSS on nets the schematic does not name (about 2.6 fF a join). The wiring file can only hold capacitance between named nets, so the lumped model of the sizing leaves it out. On RT1 and RT2 the first join sits one segment (about 10 kOhm) from the tap, where 2.6 fF at 2.44 GHz adds roughly 14 uS of loss to T.
     - minor
     - None. The extracted netlist holds the joins, so every signoff bench sees them. ``namlay size wiring`` prints the sum it leaves out and writes it in the file's header.
     - ``tests/test_wiring.py`` (the sum of unnamed pieces), the figures on the extracted netlist.
   * - L4
     - Each loss feed joins one inductor's P to the other inductor's MQ gate through CQ, so with the coupling array on the axis one net of each feed must cross the middle of the RF row. On QG the crossing (about 50 um of Metal2) gives QG1 and QG2 14.7 and 12.8 fF, against a CQ of about 15 fF, so it divides the drive into MQ's gate.
     - minor
     - The crossing is put on QG, and the P nodes stay on their own side, because wiring at P loads the resonator directly. The second sizing run reads the QG wiring from the extraction.
     - The wiring file and the figures on the extracted netlist.
   * - L5
     - Every riser is 0.2 um wide, which is over the 0.195 um at which M3.e asks 0.24 um of space along more than 1 um. The router kept 0.21 um (M3.b), and the first ``bpf`` failed M3.e once where a trunk and a riser ran side by side.
     - serious
     - Risers and trunks keep 0.24 um from other Metal3, and 0.30 um beside the 0.8 um supply trunks. ``ai`` is drawn identically under the new rule.
     - drc of ``bpf`` and ``ai`` in signoff.
   * - L6
     - In a channel between two rows a riser up from the lower row and a riser down from the upper row collide where their buses lie in the wrong order, and a capacitor pad or a resistor head leaves too little room to move along the pin.
     - serious
     - The levels of a channel are ordered by the rows that use them (near row, both, far row), a riser may stand up to 2 um aside on a jog, and the trunks between the channels are placed first in columns of the inductor row that no part takes. Where a pin still finds no slot, every riser is taken up again with that pin first, at most eight times (the floorplan with CP beside CC needed one such retry).
     - ``make layout`` builds ``bpf`` and the three fault layouts. ``tests/test_bpf_layout.py`` (a net in two channels gets one trunk, resistor segments add up to the schematic's length in both parities).
   * - L7
     - The mirrors cannot stand as one centroid array if every output must sit beside its own inductor (R26).
     - minor
     - Each mirror is split into arrays on one filtered gate line: the reference with its degeneration and gate filter in the bias row, each output beside its inductor, each array with its dummies and ring. The layout check judges every array as a device row, so the primitive and the check are unchanged. The split costs the matching of a common centroid, and the degeneration resistors (RR, RP, RQ) carry the ratio instead.
     - ``make check-layout`` on ``bpf``. The mismatch samples on the extracted netlist.
   * - L8
     - On the extracted filter the compression bench stopped on every other amplitude at its first time step (time step too small at the join between two segments of RQG_2, a node of 10 kOhm and 0.3 fF), so the bench exited and signoff had no p1db at tt.
     - serious
     - The compression deck sets rshunt to 1 TOhm on every node, after which all twelve amplitudes run.
     - The compress bench at three corners in signoff (12.6 to 14.3 mV on the extracted ``bpf``), ``tests/test_benches.py`` on the schematic.

Cases of the second review
--------------------------

These three cases came from reading the plan. Their figures were worked from the equations quoted in each row, and that working is not committed. C1 is now recomputed by the model of the gain study, and C2 and C3 are run by the benches and their tests. The rule each one sets is written into :doc:`filter`.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - From Z_X the inductive susceptance at X is g_m1 (g_m3 - g_m4) ω C_34 / (g_m3² + ω² C_34²), which peaks at g_m1 (g_m3 - g_m4) / (2 g_m3) when ω C_34 = g_m3, so it never exceeds g_m1 / 2 (0.64 mS with 100 uA in M1). An inverter path that gives -0.8 mS at its bound puts about +0.8 mS of capacitive susceptance on X, and the coupling adds at least 0.32 mS, so X cannot resonate at 2.44 GHz. Bounding Re(Y) per uA alone would not show it.
     - serious
     - The study bounds the whole admittance at X (real and imaginary parts, coupling and device capacitance included) for each candidate at 2.44 GHz, and chooses a topology and current split that closes within 500 uA before ``ai`` is drawn.
     - ``tests/test_c1.py`` evaluates the bound with the model, with cases 1 % on each side of it, and the admittance table of :doc:`gain_study` gives every candidate's real and imaginary admittance at X.
   * - C2
     - With an inverting negative-conductance stage, X can start at 0 V while the feedback device, driven from a high Y, sinks more than the current fed to X. The filter then stays dead. The s21, noise and kick benches start from .op, which can find the wanted state, and the startup bench compares the circuit with its own final values, so no row sees the latch.
     - serious
     - The kick bench starts from power-up (VDD, then VD, then IB1 and IB2 from zero), settles, then kicks, and measures the deviation of OUT from the operating point of the s21 bench, so a latched state gives a ratio near 1 and fails.
     - ``tests/test_benches.py`` builds a latch with the filter's pins (``tests/cases/latch_bpf.spice``) and runs the kick bench's own code on it: ratio 1.0. The kick row of signoff runs the bench on the filter.
   * - C3
     - With b = 0.77 mS and a target node resistance of 3.1 kOhm, each hump of the over-coupled pair shows \|Zin\| near 1/(2G), so calibration stops at G = 0.16 mS. S21 is then 15.9 dB at both humps and 7.9 dB at the true centre, and the -3 dB edges nearest the maximum enclose one hump. The bench would print f0 = 2.44 GHz and 15.9 dB, and both rows would pass.
     - serious
     - Where another S21 peak lies within 3 dB of the maximum, the s21 bench prints gain_db as the lowest S21 between the two peaks, and the calibration takes its centre by the same rule.
     - ``namlay.sim.measure.passband`` with its tests in ``tests/test_measure.py``, used by the s21 bench and the calibration, and the two-hump calibration test of ``tests/test_calibration.py``.

Findings on the primitives
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - P1
     - A dummy that shares diffusion with the row end puts the end device's outer source or drain on the bulk, which is only right where that terminal is the bulk.
     - serious
     - Each dummy is a separate PCell with its own diffusion, 0.3 um beyond the row end, and its gate, source and drain are joined on the bulk tab.
     - The layout check (``namlay check layout``) and lvs of ``xpair`` and ``pmirror14``.
   * - P2
     - Port labels in the enclosed cell are not in the top cell of the ringed cell, and signoff's lvs refused them ("the port D1 has no label on a drawn shape of the top cell").
     - serious
     - The ring generator flattens the enclosed cell one level into the ringed cell, so the labels and their metal are in the top cell. The PCells stay instances.
     - lvs of ``xpair`` and ``pmirror14``.
   * - P3
     - Three Metal2 tracks (two drains and the source) run over the row, and each via needs 0.05 um of Metal1 beyond it along the column, so a finger narrower than 1.11 um has no room for them.
     - minor
     - The generator refuses a narrower finger with a clear error. A narrow device takes fewer, wider fingers.
     - ``tests/test_prims.py`` (a width of 1.105 um is refused).
   * - P4
     - A planted fault runs in a copy of the project. An editable install in the venv would still import the unpatched package from the original tree, so a patch to a generator would change nothing and the fault would look uncaught (or, worse, caught for another reason).
     - serious
     - The Makefile runs the generators as ``python -m namlay`` with ``PYTHONPATH`` at the tree beside the Makefile. In a copied tree, the copied venv imported ``namlay`` from the original tree without ``PYTHONPATH`` and from the copy with it.
     - The ``ring_deleted`` fault of ``signoff/bpf.toml``.
   * - P5
     - An ntap ring drawn around an NMOS cell covers the NMOS with the ring's NWell, and the layout check then took them for PMOS and passed the cell.
     - serious
     - The ring generator refuses an ntap ring around a cell with NMOS and a ptap ring around a cell with transistors in NWell. The layout check fails a gate in NWell without pSD, or under pSD outside NWell.
     - ``tests/test_layout_check.py`` (NWell over NMOS, pSD over NMOS), and ``tests/test_ring_kind.py`` (an ntap ring around the NMOS pair and a ptap ring around the PMOS mirror are refused and leave no file, the right kinds build).
   * - P6
     - The layout check judged a ring on its tap diffusion. A ring whose Metal1 is cut while the tap stays closed passed, and so did a missing Metal1 ring as long as the dummies still reached the tap. A test held the Metal1 cut as a passing case.
     - serious
     - A ring now counts only where its tap and the Metal1 over the tap are both closed around the row, and every point of the tap lies within 1.0 um of a contact between the two. The generated rings need 0.26 to 0.33 um (worst at the corners of ``pmirror44_w3965``, where the side PCells stop short). A gate only partly in NWell fails too. Where two closed rings enclose a row, the one its dummies are tied to is judged and an untied one is left alone.
     - ``tests/test_layout_check.py``: Metal1 halves that overlap by 5 nm pass and a 5 nm cut fails, a worst contact distance of 0.995 um passes and 1.005 um fails, unequal contact gaps in both orders, no Metal1 and no contacts, NWell and pSD 5 nm clear of, over and short of NMOS and PMOS gates, nested rings tied inside or outside in both shape orders. ``make check-layout`` on the eleven ringed cells and ``ai`` in CI.
   * - P7
     - Neighbouring TopMetal1 plates must be 1.64 um apart (TM1.b), so the 50 fF array with a ring of dummies takes 17.46 x 17.46 um, not the 12 x 12 um of the area budget.
     - minor
     - None. The array is 305 um², about 3 % of the filter's 10,000 um² row.
     - ``ccap50f.area_um2`` in signoff's figures. Pending ``bpf:spec:area``.
   * - P8
     - The kit's PCell library writes its preprocessed modules to the temp folder under fixed names and deletes them after loading. Two klayout runs that start together race on those files, and one of them comes up without the SG13_dev library ("the kit has no PCell nmos"). This was seen in the first CI run, where a test builds two cells side by side, and reproduced with four and six runs at once.
     - serious
     - Every generator run gets its own scratch folder as TMPDIR.
     - ``tests/test_tmpdir.py``. The kit's loader writes ``MODULE_pre.py`` for twelve modules (``via_stack_code_pre.py`` first). The test takes each of those names in the caller's temp folder with a directory, which stops the kit from registering SG13_dev in any run that uses that folder, and a generator run must still succeed. A second test applies ``tests/faults/tmpdir_shared.patch`` (the fix removed) to a copy of the tree and expects the first to fail. In ten runs each way the first test caught the removed fix 10 times out of 10, where the side-by-side test of four generators caught it 2 times out of 10.
   * - P9
     - A gate length that is an odd multiple of 5 nm puts the gate centre on 2.5 nm. The gate contact and its poly pad were centred there and each edge was snapped on its own, so the contact came out 0.165 um wide and the kit's DRC failed it (CntB.a1, CntB.d, CntB.h1, Cnt.d). Found by a random draw of 20 primitive sizes at lengths 0.135, 0.295, 0.515, 0.545 and 0.675 um.
     - serious
     - The centre of every gate contact and column via is snapped down to the grid first, and the shapes are drawn from it with half-widths that are on the grid.
     - drc of ``xpair_l135``, ``pmirror62_l545``, ``xpair31_l675``, ``nmirror14_l515`` and ``pxpair11_l295`` in ``signoff/bpf.toml``, and ``tests/test_prims.py`` (every contact a 0.16 um square on the grid).
   * - P10
     - The Metal2 tracks were placed at snap(w/2 + k x 0.41) with each track rounded on its own, so at w = 3.965 um two tracks came 0.205 um apart against the 0.21 um of M2.b.
     - serious
     - The middle track is snapped once and the others sit a whole pitch from it.
     - drc of ``pmirror44_w3965``, and ``tests/test_prims.py`` (no Metal2 space under 0.21 um).
   * - P11
     - A pair device of one or three fingers was refused in both styles, and both devices had the same count. The inductor needs devices of unequal size, often of a single finger.
     - serious
     - The interdig style takes any count for each device (``--fingers 3:1``). Fingers pair up around their own drain column, and a device with an odd count takes a lone finger at a row end. The cross style stays common-centroid, so it takes the same even count on both devices and refuses anything else with a message that names the interdig style.
     - drc and lvs of ``xpair31_l675`` and ``pxpair11_l295``, and ``tests/test_prims.py`` (finger plans for eleven count pairs in both orders, garbled counts refused).
   * - P12
     - With a lone gate on one side of the row (found while mending P11) the gate strap was 0.26 x 0.26 um, which fails M1.d (0.09 um²) and the Via1 end cover of V1.c1.
     - serious
     - A strap is drawn at least 0.35 um long.
     - drc of ``xpair31_l675`` and ``pxpair11_l295``.
   * - P13
     - The capacitor's upper limit was not one figure. A request above the largest total could still build where the nearest grid side rounded down to one that fits (81.05 fF built an 80.9 fF array), while the refusal said about 80.9 fF. Values just above what a 2 x 2 core holds also got a 2 x 2 core that fell short of the request.
     - minor
     - The largest accepted value is exactly the largest total any core holds within 20 x 20 um (80.885 fF, a 3 x 3 core of 2.395 um units), and the smallest is one minimum unit (2.150 fF). Both are printed rounded inward, so the printed figure is itself accepted. A core is used only where it holds the value, so the switch from 2 x 2 to 3 x 3 sits at 74.466 fF.
     - ``tests/test_cap.py``: each limit exactly and 0.01 fF past it, the old 81.05 fF case, both core switches on each side, the nearer of two unit sides in both directions, and the plate-model guard of the generator 2 nm off (builds) and 4 and 5 nm off in both senses (refused).
