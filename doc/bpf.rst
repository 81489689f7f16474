The filter layout
=================

``bpf`` is drawn whole from its schematic. ``namlay cell bpf`` reads the instances of ``cells/bpf.spice``, builds each one as a primitive in ``build/gds/bpf_parts``, places the parts in three rows and routes them in the two channels between the rows. ``make layout`` builds it into ``build/gds/bpf.gds``, ``make check-layout`` judges its devices, and signoff runs the kit's DRC and LVS on it, extracts it with Magic and runs every bench on the extracted netlist. The cell is 99.26 x 95.52 um (9481 um² against the 10,000 um² of the area row).

.. image:: figures/bpf_layout.png
   :alt: the bpf layout, the RF row at the bottom with the coupling array in the middle, the inductor row above the signal channel, and the bias row at the top

The picture is written by ``namlay cell bpf --picture doc/figures/bpf_layout.png``.

Because the layout follows the netlist, a fault patched into the schematic reaches the layout too. An instance missing from the schematic is left out with a note (the coupling array under ``cc_open``), an instance that the floorplan has no place for is refused, and M1 and M4 of an inductor must be the cross-coupled pair that the pair primitive draws.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - IN
     - Metal2 in both channels
     - gate of MI, biased through RIN from the MB diode
   * - OUT
     - Metal2 in both channels
     - drain of MO, loaded by RO
   * - IB1
     - Metal4, bias channel
     - reference of the frequency mirror (MR_1), which feeds MP_1, MP_2 and MPB
   * - IB2
     - Metal4, bias channel
     - reference of the loss mirror (MR_2), which feeds MQ_1 and MQ_2 through RQG_1 and RQG_2
   * - VD
     - Metal4, bias channel
     - gates of M3_1 and M3_2
   * - VDD
     - Metal4 in both channels, joined by a Metal3 trunk 0.8 um wide
     - ntap rings, mirror degeneration resistors, RO
   * - VSS
     - Metal4 in both channels, joined by a Metal3 trunk 0.8 um wide
     - ptap rings, sources of M1, M4, MI, MO and MB, bottom plates of CP, tap resistors

X1, X2, P1 and P2 are labelled on their Metal2 buses in the signal channel, so that the calibration and the decks can probe them on the extracted netlist.

Floorplan
---------

The rows stand from the bottom. Every part on the right of a row's axis is drawn mirrored, and each row is shifted so that its axis (its middle part, or the gap between its two middle parts) lines up with the others. The coupling array therefore sits on the axis of the inductor row, and P1 and P2 see the same wiring.

.. list-table::
   :header-rows: 1

   * - row
     - parts, left to right
     - faces
   * - 0
     - MI, CP_1, RQ_1, MQ_1, CQ_2, CT1, CC, CT2, CQ_1, MQ_2, RQ_2, CP_2, MO
     - the signal channel above it (the parts hang from the row's top edge)
   * - 1
     - RP_1, MP_1, RG_1, M1_1 with M4_1, M3_1, RT1, RT2, M3_2, M1_2 with M4_2, RG_2, MP_2, RP_2
     - the signal channel below it for X, P, XG and T, and the bias channel above it for the rest
   * - 2
     - RR_1, MR_1, RF_1, CF_1, RIN, MB, MPB, RQG_1, RQG_2, RPB, RO, CF_2, RF_2, MR_2, RR_2
     - the bias channel below it

Each MOS device is a ``prim mos`` row with a dummy at both ends in its own guard ring, and M1 and M4 of an inductor share a ``prim pair --style apart --open-gate`` row, as in ``ai``. The mirrors are split into arrays on one filtered gate line. The reference of IB1 (MR_1 with RR_1, RF_1 and CF_1) stands in the bias row, and each output (MP_1 with five units, MP_2 with four) stands beside its own inductor with its own dummies and ring. ``make check-layout`` judges each array as a device row, so neither the mirror primitive nor the check needed a change. The capacitors outside the coupling array are single cmims without dummies (``namlay prim mim``), with both plates brought down to Metal3 pads on the side that faces the channel. The coupling array is ``namlay prim cap --value 50f``, opened on the side of the channel.

A resistor stands in segments of at most 19.5 um, joined head to head on Metal1. Where both of its ends go to one channel it takes an even count, so that both ends face that channel, and where a single segment is too short to split, its far head leaves on a Metal1 ear beside the body. signoff's LVS merges the segments back into the schematic's one resistor.

Routing
-------

Every pin rises on Metal3 to a bus in the channel beside its row. Signal buses run on Metal2 (0.3 um), and VDD, VSS, VD, IB1 and IB2 run on Metal4 (0.8 um). A channel between two rows keeps the nets of the row it grows from nearest that row, then the nets of both rows, then the nets of the far row, so that a riser up from one row seldom has to pass a riser down from the other. Where a pin has no free riser position, its riser stands up to 2 um aside on a jog (Metal2 from a Metal1 or Metal2 pin, Metal3 from a capacitor pad), and where it still has none, every riser is taken up again with that pin first, at most eight times. A net in both channels (IN, OUT, QG1, QG2, VDD and VSS) is joined by one Metal3 trunk, placed before the risers in a column where the inductor row has no part. Risers and trunks keep 0.24 um from other Metal3 (M3.e, because every riser is wider than 0.195 um).

The coupling of the two inductors through CQ crosses the coupling array, so one net of each feed must cross the middle of row 0. The crossing is put on QG (the gate of MQ), and the P nodes stay on their own side.

Wiring report
-------------

The table gives the wiring capacitance that Magic extracts on each net (every capacitor that touches it, coupling included), and what that net's wiring costs at tt. For each net a copy of the extracted netlist without that net's capacitors is run at the calibrated point of the whole netlist (trim held), and then calibrated again. It is written by ``namlay bench wiring --csv doc/bpf_wiring.csv`` on the extraction of the committed layout.

.. list-table::
   :header-rows: 1

   * - net deleted
     - wiring fF
     - to VSS fF
     - largest coupling (fF)
     - f0 GHz, trim held
     - gain dB, trim held
     - f0 GHz, calibrated again
     - gain dB, calibrated again
     - IB1 uA, calibrated again
   * - none (whole extraction)
     - -
     - -
     - -
     - 2.4388
     - 9.26
     - 2.4388
     - 9.26
     - 24.625
   * - X1
     - 13.63
     - 5.61
     - P1 (3.19)
     - 2.6968
     - 9.96
     - 2.4382
     - 7.48
     - 18.000
   * - X2
     - 13.74
     - 6.31
     - P2 (3.32)
     - 3.1006
     - 7.10
     - 2.4383
     - 2.52
     - 15.500
   * - P1
     - 17.70
     - 7.40
     - X1 (3.19)
     - 2.5571
     - 10.41
     - 2.4383
     - 9.31
     - 21.500
   * - P2
     - 16.83
     - 7.44
     - X2 (3.32)
     - 2.6099
     - 6.23
     - 2.4382
     - 5.14
     - 20.500
   * - T1
     - 14.79
     - 3.47
     - T2 (7.38)
     - 2.4499
     - 9.49
     - 2.4408
     - 9.40
     - 24.375
   * - T2
     - 20.83
     - 10.45
     - T1 (7.38)
     - 2.4558
     - 9.23
     - 2.4421
     - 9.10
     - 24.250
   * - IN
     - 9.58
     - 4.90
     - X1 (1.76)
     - 2.4729
     - 11.23
     - 2.4405
     - 10.87
     - 23.750
   * - OUT
     - 9.27
     - 5.51
     - X2 (1.57)
     - 2.5055
     - 9.39
     - 2.4417
     - 8.84
     - 23.000
   * - every net
     - 291.7
     - 204.1
     - -
     - 3.5394
     - 39.16
     - 2.4390
     - 15.68
     - 9.625

The trim held is the calibrated tt point of the whole extraction (V_D 0.75 V, IB1 24.625 uA, IB2 14 uA). The run took 444 s with two runs side by side. On the first floorplan, whose rows were centred instead of aligned on their axes, the whole extraction gave 9.65 dB at the same corner.

The wiring at X and P sets the centre. Without the wiring of X1 alone the held point moves up by 258 MHz, and without that of X2 by 662 MHz, where MO's gate and the output stage add to X2. The coupling between X and P of the same inductor (3.2 and 3.3 fF) is the largest single pair. Deleting the wiring of one inductor and calibrating again lowers the gain (7.5 dB without X1's, 2.5 dB without X2's), because IB1 feeds both X mirrors at a fixed 5:4 and cannot place two resonators that the wiring no longer loads alike. The taps, IN and OUT move the centre by 11 to 67 MHz. With every capacitor deleted the held point sits at 3.54 GHz on the edge of oscillation, and calibrated again the filter gives 15.7 dB at IB1 9.6 uA. The schematic gives 14.7 dB at 14.6 uA, because its devices carry the kit's pre_layout estimate of contacts and overlaps, which the extracted devices leave to the wiring (design review L1).

Figures on the extracted netlist
--------------------------------

From the signoff run of the commit that lays out ``bpf``, every bench on the extracted netlist, each corner calibrated on it. The per-corner figures of s21, noise, kick and compress are tabled in :doc:`gain_study`, section "The laid-out filter".

.. list-table::
   :header-rows: 1

   * - row
     - worst on the extracted bpf
     - limit
     - status
   * - f0_band
     - 2.4388 GHz at tt (2.4388 to 2.4393)
     - 2.40 to 2.48 GHz
     - met
   * - supply_current
     - 510.5 uA at ss_hot (337.0 to 510.5)
     - at most 500 uA
     - missed
   * - gain
     - 6.62 dB at ff_cold (6.62 to 10.36)
     - at least 10 dB
     - missed, out of reach after three attempts
   * - nf
     - 15.91 dB at ss_hot (15.71 to 15.91)
     - at most 15 dB
     - missed
   * - kick
     - 0.0025 at ff_cold
     - at most 0.1
     - met
   * - area
     - 9481 um²
     - at most 10,000 um²
     - met
   * - f0_band, 10 mismatch samples
     - 2.4380 to 2.4421 GHz
     - 2.40 to 2.48 GHz
     - met
   * - gain, 10 mismatch samples
     - 7.55 to 9.86 dB
     - at least 10 dB
     - missed
   * - kick, 10 mismatch samples
     - at most 0.0022
     - at most 0.1
     - met
   * - startup_settle, startup_late_vd_settle
     - 30.3 and 22.8 ns
     - at most 200 ns
     - met
   * - bandwidth (stretch)
     - 329 to 346 MHz
     - 100 to 400 MHz
     - met
   * - f0_sigma (stretch)
     - 0.0166 over 40 samples
     - at most 0.03
     - met
   * - p1db (stretch)
     - 12.6 mV at ss_hot
     - at least 20 mV
     - missed
   * - nf_stretch (stretch)
     - 15.91 dB
     - at most 10 dB
     - missed

The kit's DRC finds no error on ``bpf`` (density and antenna rules are not run), and LVS matches its schematic with pins and sizes, the resistor segments merged back into one device each. The compression bench first stopped at its first time step on every other amplitude of the extracted filter (time step too small at a join between resistor segments), so it now sets rshunt to 1 TOhm on every node.

