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
     - Not built. The headroom test of the inductor issue. Pending: ``unbuilt:cell:ai``.
   * - R2
     - With 1:2 mirrors the reference currents add half the core current, so the supply reaches about 550 uA at tt and 620 uA at ss_hot after calibration, against 500 uA.
     - serious
     - Mirrors of 1:4 or more. The signed-off mirror ``pmirror14`` is 1:4 (one reference unit, four output units). The top of the IB range keeps the VDD current at or below 475 uA at ss_hot.
     - ``pmirror14`` in ``signoff/bpf.toml`` (drc, lvs). The current itself: pending ``bpf:spec:supply_current``.
   * - R3
     - The 50 fF capacitor gives b = 0.77 mS at 2.44 GHz against a node conductance of at most 0.32 mS, so the pair is over-coupled. The centre gain is capped at 8.3 dB and the S21 maximum jumps between two humps under 1 % detuning.
     - serious
     - The centre is the midpoint of the -3 dB edges nearest the maximum, and the gain is taken there (the locked limits say so). The capacitor couples between capacitive taps or lower-admittance nodes so that one passband forms. The s21 bench prints ripple and the largest other peak.
     - Not built. Pending ``bpf:spec:gain``, ``bpf:spec:f0_band``. The tap choice is part of the gain study of the inductor issue.
   * - R4
     - .ac shows the same \|S21\| for a node conductance of +G and -G, so a calibration that bisects on the gain can land on an oscillating point, and one pass over V_D and IB leaves the gain up to 1.6 dB off on a mismatch sample.
     - serious
     - V_D is stepped up from the stable bound, points with negative group delay at the peak are rejected, the V_D and IB searches alternate three times, and every figure is measured last.
     - Not built. Pending ``bpf:spec:kick``, ``bpf:spec:kick_mismatch``.
   * - R5
     - The calibration undoes small planted faults (a mirror at 1:1.8, M4 three times wider, an open capacitor through a 0.1 fF stray), and a dead output voids the run through db() of zero.
     - serious
     - V_D is calibrated on Zin at IN. Each circuit fault is sized beyond the calibration ranges, with the margin written in its patch, and magnitudes are floored at 1e-12 before dB. Each fault entry names one row.
     - Not built. Pending ``unbuilt:fault:m4_upsized``, ``unbuilt:fault:cc_open``, ``unbuilt:fault:mirror_shrunk``.
   * - R6
     - A capacitively degenerated follower needs 400 to 550 uA a node for -2 mS, and an inverter with a feedback device about 185 uA, so either breaks the supply row at the loss the plan first assumed.
     - serious
     - The study bounds the admittance a candidate gives per uA before it is drawn, lowers the inductor's own loss first, and budgets the chosen path at its real current. If 10 dB within 500 uA is out of reach, three recorded attempts keep the gain row open with its best figure.
     - Not built. The gain study of the inductor issue. Pending ``bpf:spec:gain``.
   * - R7
     - The CI time of the benches (about 44 calibration searches, 16 kick transients and 4 extractions) was estimated at 20 to 50 minutes on 2 cores, against 35 minutes for signoff.
     - minor
     - Sample and step counts are set from a measured wall time, never by seconds. The signoff step now takes about 10 s without benches (the CI log prints its wall time). The figure that matters comes with the first bench.
     - The CI log of each landing. The bench timing stays open until the s21 bench exists.
   * - R8
     - The plan took P as the port. Solving the circuit at X gives the letter's equation (1) with the g_m3 term of the numerator dropped, and at P the loss is the whole of g_m3.
     - serious
     - IN and OUT are the X nodes, with a large capacitance at P and a small one at X.
     - Not built. The sympy model and the .ac comparison of the inductor issue. Pending ``unbuilt:cell:ai``.

Cases of the second review
--------------------------

These three cases came from reading the plan. Each was checked by hand against the equations below, and none could be simulated yet because the parts they touch are not built. The rule each one sets is written into the description of the part in :doc:`filter`, and each case stays on the pending list.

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
     - Not built. Pending ``unbuilt:case:x_susceptance``.
   * - C2
     - With an inverting negative-conductance stage, X can start at 0 V while the feedback device, driven from a high Y, sinks more than the current fed to X. The filter then stays dead. The s21, noise and kick benches start from .op, which can find the wanted state, and the startup bench compares the circuit with its own final values, so no row sees the latch.
     - serious
     - The kick bench starts from power-up (VDD, then VD, then IB1 and IB2 from zero), settles, then kicks, and measures the deviation of OUT from the operating point of the s21 bench, so a latched state gives a ratio near 1 and fails.
     - Not built. Pending ``unbuilt:case:power_up_latch`` and ``bpf:spec:kick``.
   * - C3
     - With b = 0.77 mS and a target node resistance of 3.1 kOhm, each hump of the over-coupled pair shows \|Zin\| near 1/(2G), so calibration stops at G = 0.16 mS. S21 is then 15.9 dB at both humps and 7.9 dB at the true centre, and the -3 dB edges nearest the maximum enclose one hump. The bench would print f0 = 2.44 GHz and 15.9 dB, and both rows would pass.
     - serious
     - Where another S21 peak lies within 3 dB of the maximum, the s21 bench prints gain_db as the lowest S21 between the two peaks, and the calibration uses the same rule.
     - Not built. Pending ``unbuilt:case:split_passband`` and ``bpf:spec:gain``.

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
     - ``tests/test_layout_check.py`` (NWell over NMOS, pSD over NMOS).
   * - P6
     - The layout check judges a ring on its tap diffusion. A ring whose Metal1 is cut while the tap stays closed passes, and so does a missing Metal1 ring as long as the dummies still reach the tap.
     - minor
     - None yet. The tap diffusion itself ties the ring, so such a cut raises its resistance but leaves it closed. lvs still sees the dummies tied through the tap.
     - ``tests/test_layout_check.py`` holds the Metal1-only cut as a passing case, so a change of this rule shows.
   * - P7
     - Neighbouring TopMetal1 plates must be 1.64 um apart (TM1.b), so the 50 fF array with a ring of dummies takes 17.46 x 17.46 um, not the 12 x 12 um of the area budget.
     - minor
     - None. The array is 305 um², about 3 % of the filter's 10,000 um² row.
     - ``ccap50f.area_um2`` in signoff's figures. Pending ``bpf:spec:area``.
   * - P8
     - The kit's PCell library writes its preprocessed modules to the temp folder under fixed names and deletes them after loading. Two klayout runs that start together race on those files, and one of them comes up without the SG13_dev library ("the kit has no PCell nmos"). This was seen in the first CI run, where a test builds two cells side by side, and reproduced with four and six runs at once.
     - serious
     - Every generator run gets its own scratch folder as TMPDIR.
     - ``tests/test_prims.py`` (four pair generators side by side), and the CI run.
