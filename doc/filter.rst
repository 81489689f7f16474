The filter and its benches
==========================

The filter is two active inductors joined by a 50 fF MIM array between series taps from their P nodes, with a cross-driven PMOS feed into each P node whose current is the loss knob. The source drives an input transconductor whose drain is X1, and X2 drives an output stage, so neither termination nor the capacitor loads an X node. :doc:`gain_study` gives the schematic (``cells/bpf.spice``), the searches that sized it and their figures, and :doc:`bpf` gives its layout. One inductor with the mirror output that feeds it is the cell ``ai`` (``cells/ai.spice``, generated from the same sizing), which is laid out from the primitives and signed off on its own (:doc:`ai`). The cells below were drawn for parts of the filter before it was laid out, and each is signed off on its own:

.. list-table::
   :header-rows: 1

   * - cell
     - drawn for
   * - ``xpair``
     - M1 and M4 of one inductor, the cross-coupled pair from X to P, sources and bulk on VSS
   * - ``pmirror14``
     - the PMOS mirror that sources four times the control current drawn from IB1 or IB2 into X
   * - ``ccap50f``
     - the coupling capacitor
   * - ``xpair_ai``
     - M1 and M4 of one inductor, each on its own diffusion, with M1's gate on the port G1 for the gate resistor. M4 is drawn at 0.16/1.18 um in the pair's narrow style
   * - ``nmos_m3``
     - M3 of one inductor
   * - ``pmos_mp``
     - MP, the mirror output that feeds X
   * - ``ccap6f_top``
     - the 1.9 x 1.9 um cmim at P of one inductor, with PLUS and MINUS on Metal3 pads so that the signal routing on Metal2 to Metal4 can reach it

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - IN
     - input
     - gate of MI, biased inside the block through 20 kOhm of rppd, AC coupled in the testbench
   * - OUT
     - output
     - drain of MO, 8.8 kOhm rppd load to VDD, AC coupled in the testbench
   * - IB1
     - input
     - centre frequency: control current drawn out of the pin by an external sink, 8 to 52 uA, fed 1:5 into X1, 1:4 into X2 and 1:1 into MI's bias diode
   * - IB2
     - input
     - loss knob: control current drawn out of the pin by an external sink, 6 to 14 uA, fed 1:4 into P1 and 1:2 into P2
   * - VD
     - input
     - gates of both M3, 0.55 to 1.10 V, set per corner by the calibration
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Benches
-------

Every bench of ``signoff/bpf.toml`` uses the testbench in ``benches/bpf_testbench.spi``: a 1 kOhm source and a 1 kOhm load, each behind a 1 pF DC block and both noiseless, a voltage source on VD and ideal sinks on IB1 and IB2. S21 is 2 V(OUT side of the load block) / V(source). The s21, noise, kick and compress benches are signoff command benches (``namlay bench NAME``), because each first runs the calibration, which takes up to 25 ngspice runs (three rounds of a V_D grid, a knob walk, an IB1 sweep and five halvings, and the final point). Each run has a folder of its own under the bench's ``$SIGNOFF_DIR/runs``. The zin bench is a command too (``namlay bench zin``), because it needs the V_D of the corner it runs at, which a plain deck cannot know. The startup, startup_late_vd and mc benches are plain decks (``benches/startup.sp``, ``benches/startup_late_vd.sp``, ``benches/mc.sp``) at the committed typical point, and a post script (``namlay bench post``) reads the files they write.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures it prints
   * - s21
     - calibration, then S21 from 0.5 to 4.5 GHz in 10 MHz steps at the final point
     - f0_ghz, gain_db, bw_mhz, ripple_db, spur_db (when a peak lies outside the edges), idd_ua, and the point (vd_v, ib1_ua, ib2_ua, x1_peak_db, calibration_met, band_measured)
   * - noise
     - calibration, then .noise at the centre, referred to the source, with the source's 4kTR added at 290 K
     - nf_db
   * - kick
     - calibration, then power-up (VDD over 10 ns, VD at 20 to 30 ns, IB1 and IB2 at 40 to 60 ns) with both DC blocks precharged to the s21 operating point, a 1 mV, 100 ps pulse at 300 ns and 100 ns of .tran in 10 ps steps
     - ring_ratio, the peak deviation of OUT from the s21 operating point over 90 to 100 ns after the kick, divided by that over 0 to 10 ns
   * - compress
     - calibration, then .tran at the centre for 12 source amplitudes from 2 to 240 mV, 30 ns to settle and 24 cycles read
     - vin_1db_mv, the fundamental amplitude at IN where the gain from IN to OUT has fallen 1 dB below that of the smallest amplitude
   * - startup
     - VDD over 1 ns, VD from 1 to 2 ns, IB1 and IB2 stepped on at 10 ns, no testbench capacitor on any pin, 500 ns of .tran
     - settle_ns (from 10 ns until I(VDD) and V(X1) stay within 1 % of their final values), started (1 when those final values lie within 1 % of the .op at the same bias)
   * - startup_late_vd
     - VDD over 1 ns, IB1 and IB2 stepped on at 10 ns, VD from 60 to 70 ns, no testbench capacitor on any pin, 560 ns of .tran
     - settle_ns (from 60 ns, as above), started
   * - mc
     - S21 at the committed typical point, no search
     - f0_ghz
   * - zin (cell ``ai``)
     - .ac of Zin at X from 10 MHz to 20 GHz, 100 points a decade, with the filter's mirror reference and V_D at the corner's calibrated point, at 10, 25 and 45 uA of control current
     - vd_v (V(VD) as ngspice saw it), and for each current (low, mid, high): f0 (where the phase of Zin falls through 0), q and l_nh at 2.44 GHz, f_ind_max (the highest frequency with Im(Zin) > 0), and the peak Q below f0

The figures come from ``namlay.sim.measure``, the code that the gain study uses. signoff runs s21 and kick on 10 mismatch samples and mc on 40, each with its own seed in signoff's header. A mismatch sample is calibrated on its own, and a calibration runs many ngspice processes, each of which reads the same header and so draws the same sample.

The zin bench has own rows: Zin at X must stay inductive up to 2.44 GHz at each of its three currents. Under signoff, ``namlay bench zin`` reads ``SIGNOFF_CORNER``, looks up that corner's V_D in ``specs/bpf_corners.toml`` (the file that ``namlay bench point`` writes) and runs ``benches/zin.sp`` in ``$SIGNOFF_DIR`` with signoff's header and netlist and ``.param vd_set`` at that value. A corner that the file does not hold, or a file that cannot be parsed, stops the bench with an error, so the rows fail rather than fall back to another V_D. Outside signoff, ``namlay bench zin --corner tt`` runs the same deck on the committed ``cells/ai.spice``.

Note that V_D comes from the filter's calibration at that corner, where IB1 is 10.5 to 21 uA, so at 10 and 45 uA it is not the V_D that a calibration at those currents would choose. The mirror reference of the deck is generated from the sizing (``benches/zin_reference.spi``), so each current feeds X through the filter's 1:5 mirror. On the schematic, at the committed points (``namlay bench zin --corner NAME``):

.. list-table::
   :header-rows: 1

   * - corner
     - V_D (V)
     - f_ind_max at 10 uA (GHz)
     - at 25 uA (GHz)
     - at 45 uA (GHz)
     - q at 2.44 GHz (10, 25, 45 uA)
   * - tt
     - 0.700
     - 2.74
     - 4.10
     - 4.37
     - 0.38, 0.98, 0.69
   * - ss_hot
     - 0.7625
     - 2.46
     - 3.70
     - 3.83
     - 0.04, 1.05, 0.61
   * - ff_cold
     - 0.650
     - 3.03
     - 4.50
     - 4.99
     - 0.54, 0.90, 0.73

On the sized schematic (``namlay bench zin --corner`` at the commit that adopts the sizing search) Zin at X stays inductive past 2.44 GHz at 10 uA at every corner, with 20 MHz to spare at ss_hot. Note that the cell alone has no feed into P, which in the filter adds 52 uA (tt, knob at 13 uA) to the current of M1_1.

signoff runs the bench on the extracted ``ai``, where at 10 uA the inductive range ends at 2.40, 2.15 and 2.68 GHz at tt, ss_hot and ff_cold, and at 25 and 45 uA it passes 3.3 GHz at every corner. :doc:`ai` gives the figures. The inductor's Q at 2.44 GHz is about 0.8 at 25 uA.

The startup and kick benches are tied by an own row of ``signoff/bpf.toml``: the kick comes 240 ns after the control currents reach their value, so the filter must settle within 200 ns of them. A bias block can bring up VD and the control currents in either order, so the startup bench runs both. In ``startup`` VD is applied first, as in the kick bench. In ``startup_late_vd`` the currents come first and VD follows 50 ns later, by which time the mirrors have settled, and its own rows (startup_late_vd_settle, startup_late_vd_started) hold the same limits from the VD ramp. Until VD arrives, M3 is off and the mirrors pull X1 up to about 1.02 V, so the second order starts the inductors from the other side. On the schematic both orders end at the operating point (signoff run of the commit that adopts the sizing search):

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns, VD first
     - settle_ns, VD last
     - started (both)
   * - tt
     - 23.2
     - 24.4
     - 1
   * - ss_hot
     - 26.5
     - 25.9
     - 1
   * - ff_cold
     - 20.0
     - 22.6
     - 1

VD is ramped over 10 ns in ``startup_late_vd``. With a 1 ns ramp ngspice stops at tt with a time step too small on P1 at the end of the ramp, and with the step held to 50 ps it stops at 88 ns on S1 instead, so the slower ramp is used, as in the kick bench.

Calibration
-----------

The calibration lives in ``namlay/bench/calibrate.py`` and its settings in ``specs/bpf_calibration.toml``. It starts with IB1 at the middle of its range and repeats three rounds of three steps.

1. V_D is set from the headroom of M1 and M3. The grid of 23 steps from 0.55 to 1.10 V (25 mV apart) runs in one ngspice run at the present control current, and at each step the least V_DS - V_DSsat of M1 and of M3 over both inductors is read from the devices (PSP's vdss). The walk goes up the grid and ends at the first step whose phase slope at the peak of \|V(X1) / V(IN)\| shows a negative node conductance, so no window reaches past an unstable root (R4). The window is the first run of steps in which both devices keep 50 mV, and V_D is set at its middle. V_D is never moved for gain. Where no step keeps both margins, the step with the largest least margin is kept and the outcome says so.
2. With V_D held, the loss knob IB2 is stepped up from 6 uA in 9 steps of 1 uA, in one ngspice run, and stops at the first step where S21 at the centre reaches the gain target of 14 dB. A step whose first resonator or S21 shows a negative conductance by its phase slope ends the walk, and the knob stays on the step before it; a negative conductance already at 6 uA is a miss. A walk that reaches the top of the range short of the target keeps the top. The target is set by the NF row at ss_hot (:doc:`gain_study`, section "Loss knob").
3. With V_D and IB2 held, IB1 is swept from 8 to 52 uA in 12 steps, and the lowest-current pair of neighbouring stable steps whose centres lie on either side of 2.44 GHz is halved five times (0.125 uA). The centre is the one of the s21 bench, the midpoint of the -3 dB edges around every peak within 3 dB of the maximum, so a passband whose taller hump changes sides does not throw the search across the band (R11). Where no pair brackets 2.44 GHz, the step whose centre lies nearest is kept.

Every round ends on the centre placement, since IB2 moves f0 by about 51 MHz per 10 % (design review R23), and every figure is then measured at the final point, in one more run. That point is checked for 50 mV on M1 and M3, for a centre within 10 MHz of 2.44 GHz, and for a gain no more than 2 dB under the target (the 12 dB that design review R19 asks of the sizing). A miss, a search that ends at a bound, or a window that is empty leaves the figures as measured there, and the bench prints calibration_met = 0, so a row fails instead of being rescued. Where S21 has no pair of -3 dB edges in the sweep, the bench prints the largest value of S21 as gain_db and its frequency as f0_ghz with band_measured = 0, so the rows fail on a number. A dead output is floored at -240 dB. The s21 bench also prints the window (vd_low_v, vd_high_v) and the two margins at the final point.

The calibration holds at the temperature at which it was made. At fixed IB1 and V_D the centre leaves the band after a small change of temperature, so in use IB1 must be placed again, or made to follow temperature.

The headroom is read from the devices by their schematic names (``xdut.xm1_1`` and so on), so the calibration runs on the schematic. An extracted netlist renumbers its devices, and the calibration then fails with the missing figure named, rather than running without the headroom.

Calibrated points
-----------------

``namlay bench point`` calibrates the schematic at tt, ss_hot and ff_cold and writes ``specs/bpf_corners.toml`` (V_D, its window, IB1, IB2, the centre and the gain of each corner, from its run at the commit that adopts the sizing search). It calibrates the extracted filter (``build/extracted/bpf.spice``, which ``make extract`` writes) at tt and writes ``specs/bpf_point.spi``, the point that the mc and both startup decks read at every corner, because signoff runs those decks on the extracted netlist. With the wiring in, the typical point moves from IB1 14.6 uA and V_D 0.70 V to 24.5 uA and 0.75 V. Tests calibrate again and compare both files. The zin bench takes its V_D from the corner's entry.

.. list-table::
   :header-rows: 1

   * - corner
     - V_D (V)
     - window (V)
     - IB1, IB2 (uA)
   * - tt
     - 0.700
     - 0.675 to 0.725
     - 14.625, 13.0
   * - ss_hot
     - 0.7625
     - 0.750 to 0.775
     - 20.75, 10.0
   * - ff_cold
     - 0.650
     - 0.600 to 0.700
     - 10.5, 14.0

On the sized filter the knob stops at 13 and 10 uA at tt and ss_hot, where S21 reaches its 14 dB target, and ends at its top at ff_cold. The points give 14.74, 14.29 and 13.29 dB at 2.4376, 2.4390 and 2.4431 GHz.

Circuit faults
--------------

``tests/faults/circuit_faults.py`` writes the three patches from the committed sizing and measures them on patched copies (``check``), with the whole calibration free, the loss knob included. cc_open is judged with the knob at the top of its range (design review R24), since a knob stepped to its target could buy back the opened array. Each patch changes the sizing file and the generated schematic, and its header gives what check measured.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - at the calibrated point (tt, ss_hot, ff_cold)
     - row
   * - m4_upsized
     - M4 from 0.16/1.18 to 40/0.13 um (8 fingers)
     - centre 2.441 GHz at tt with S21 at -52 dB (g_m4 / g_m3 3.63), 2.070 GHz at ss_hot, no passband at ff_cold (0.500 GHz, g_m4 / g_m3 37.2), no V_D window at any corner
     - f0_band
   * - cc_open
     - the coupling array between T1 and T2 removed
     - gain 8.7, 11.6 and 6.5 dB with IB2 at 14 uA
     - gain
   * - mirror_shrunk
     - mirrors into X1 and X2 from 1:5 and 1:4 to 1:1
     - 1.584, 1.486 and 1.569 GHz
     - f0_band

On the sized filter some steps of the calibration find no operating point for the m4_upsized copy at tt. Such a step is run again on its own and, where it still has none, read as a failed point that the calibration does not use (design review G25), so the bench ends on a number. The fault is caught on f0_band at ss_hot and ff_cold. ``tests/test_circuit_faults.py`` checks that g_m4 / g_m3 reaches 1 at tt and ff_cold. cc_open misses the gain row at tt and ff_cold and passes it at ss_hot (11.6 dB, design review G23). ``tests/test_dc_state.py`` shows the same patch latching from the second state at ff_cold.

Rules from the second review
----------------------------

The centre frequency is the midpoint of the two -3 dB edges nearest the S21 maximum, and the gain is S21 at that centre. Where another S21 peak lies within 3 dB of the maximum, the passband is split, and gain_db is the lowest S21 between the two peaks (case C3). For example, with b = 0.77 mS and G = 0.16 mS each hump shows 15.9 dB while the true centre shows 7.9 dB, and the bench prints 7.9 dB.

The kick bench starts from power-up rather than from .op, and measures from the operating point that the s21 bench found (case C2). A filter latched in another state then shows a ratio near 1. ``tests/test_benches.py`` builds such a latch with the filter's pins (``tests/cases/latch_bpf.spice``, a cross-coupled pair whose .op is the symmetric state while power-up tips it over) and gets a ratio of 1.0, against about 2e-5 for the filter at its typical point (the tt kick of the signoff run of the commit that adopts the sizing search).
