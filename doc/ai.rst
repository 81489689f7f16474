The active inductor cell
========================

``ai`` is one active inductor of the filter with the mirror output that feeds it. Its schematic (``cells/ai.spice``) is generated from the filter's sizing, so it matches inductor 1 of ``cells/bpf.spice`` device for device. The layout is drawn by ``namlay cell ai`` from the primitives, and ``make layout`` builds it into ``build/gds/ai.gds`` with its parts in ``build/gds/ai_parts``.

.. image:: figures/ai_layout.png
   :alt: the ai layout, parts from left to right RP, MP, RG, the M1 and M4 pair, M3 and CP

The picture is written by ``namlay cell ai --picture doc/figures/ai_layout.png``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - X
     - Metal2, under the parts
     - the inductor's port, drains of M3, M4 and MP, one end of RG
   * - P
     - Metal2, under the parts
     - drain of M1, source of M3, gate of M4, top plate of CP
   * - VD
     - Metal2, over the parts
     - gate of M3
   * - G
     - Metal2, over the parts
     - gate of MP, from the mirror reference outside the cell
   * - VDD
     - Metal4, over the parts
     - ntap ring of MP, RP
   * - VSS
     - Metal4, over the parts
     - ptap rings, sources of M1 and M4, bottom plate of CP

Parts
-----

The parts stand in one row, 2 um apart, in this order:

.. list-table::
   :header-rows: 1

   * - part
     - primitive
     - devices
   * - RP
     - rppd PCell, standing
     - 420 Ohm (0.81 um) degeneration of MP, S at the bottom head and VDD at the top
   * - mp
     - ``prim mos`` in an ntap ring
     - MP, five fingers of 1.53/0.255 um
   * - RG
     - rppd PCell, standing
     - 3.6 kOhm from X (bottom head) to the gate of M1 (top head)
   * - pair
     - ``prim pair --style apart --open-gate`` in a ptap ring
     - M1 (6.76/0.13 um) and M4 (0.16/1.18 um), each on its own diffusion, with M1's gate on G1
   * - m3
     - ``prim mos`` in a ptap ring
     - M3 (7.96/0.56 um)
   * - cp
     - ``prim cap --exit bottom``
     - the 1.4 um cmim at P, one unit in a ring of eight dummies

The gate resistor breaks the cross-coupling of M1 and M4, so the pair is drawn with M1's gate on a port of its own and RG closes the loop in the top cell.

M4 is far narrower than the 1.11 um finger that the pair's three Metal2 tracks need. The apart style therefore draws it as a narrow device. At 0.16 um the kit's ``nmos`` PCell draws a dogbone: a 0.16 um channel between two 0.3 x 0.3 um heads of diffusion, each with a single contact under a 0.16 x 0.26 um piece of Metal1, and the poly ends 0.18 um beyond the channel. The source and drain of M4 leave the heads on Metal1 and climb straight up to their tracks. The tracks lie over M1 as low as they would in a 1.11 um finger (D1, S and D2 at 0.145, 0.555 and 0.965 um over the bottom of the diffusion), so the climb is 0.3 um for S and 0.7 um for X. The gate of M4 is contacted below the row, where the strap to D1 sits, and the poly is carried down over the 0.055 um between its end and the contact pad. The dummy at the right end of the row is a dogbone of the same size with its gate, source and drain on the bulk.

Routing
-------

Every labelled port of a part is taken straight up or down on Metal3 to a bus. X, P and S run in a channel under the parts, where most of their pins sit, and the other nets in a channel over them. Buses are packed by the left-edge rule, with 1 um between buses on one level and 1.5 um between levels. Signals run on Metal2 and the supplies on Metal4, above every signal bus. The riser of a pin takes the free x nearest the pin's label, and the pins with the fewest free places are served first. A strap that its part already takes up to Metal2 is met on that Metal2, and every other Metal1 pin gets a Via1 and a 0.39 um Metal2 pad under its Via2.

The first floorplan put every bus over the parts, 0.8 um apart, with the resistors lying down. Magic then found 15.8 fF of wiring at X and 13 fF at P, and Zin at X turned capacitive below 2 GHz at 10 uA (design review G10). With X, P and S under the parts and the resistors standing, the wiring of the attempt-2 sizing was 8.1 fF at X and 9.4 fF at P, of which about 2 fF at P is the cap's exit route over its own Metal5 plate.

The sizing of the search (:doc:`gain_study`, section "Sizing search") makes the cell 48.23 x 19.09 um (920.4 um2), against 48.62 x 20.48 um before it. Magic's extraction of the present layout (``build/signoff/bpf/netlists/ai.spice`` from ``signoff run signoff/bpf.toml`` at the commit that adopts the sizing) gives the wiring below, in fF:

.. list-table::
   :header-rows: 1

   * - net
     - VSS
     - X
     - P
     - S
     - VDD
     - G
     - VD
     - XG
     - floating
     - total
   * - X
     - 3.35
     -
     - 1.61
     - 1.79
     - 0.45
     - 0.25
     - 0.20
     - 0.01
     - 0.04
     - 7.70
   * - P
     - 6.95
     - 1.61
     -
     -
     -
     -
     - 0.19
     - 0.05
     - < 0.01
     - 8.80

Before the search the same floorplan gave 8.32 fF at X (1.98 fF to P, 1.94 fF to S) and 9.17 fF at P, and that extraction is the one in ``specs/bpf_wiring.toml``, on which the search ran. The floating net is a piece that Magic finds at the bottom head of RG.

Sign-off
--------

signoff runs the kit's DRC and LVS on ``ai``, and ``make check-layout`` finds its four transistor devices each in a closed guard ring with dummies at both row ends. The zin bench (``benches/zin.sp``) runs on the extracted netlist at the three corners. signoff keeps ``rfmode=1`` on the extracted M1, M3 and M4, so the figures use the same NQS model as the schematic.

Zin at X on the extracted netlist of the sized layout, with each corner's calibrated V_D from ``specs/bpf_corners.toml`` (``namlay bench zin`` under ``signoff run signoff/bpf.toml``):

.. list-table::
   :header-rows: 1

   * - corner
     - V_D (V)
     - highest inductive frequency (GHz) at 10, 25, 45 uA
     - L at 2.44 GHz (nH) at 25 uA
     - Q at 2.44 GHz at 25 uA
   * - tt
     - 0.700
     - 2.40, 3.74, 4.05
     - 82
     - 0.83
   * - ss_hot
     - 0.7625
     - 2.15, 3.37, 3.53
     - 113
     - 0.87
   * - ff_cold
     - 0.650
     - 2.68, 4.15, 4.66
     - 62
     - 0.78

ai_inductive_mid and ai_inductive_high are met at every corner. At 10 uA the inductive range ends below 2.44 GHz at tt and ss_hot, while on the schematic it passes 2.44 GHz at every corner (2.74, 2.46 and 3.03 GHz), so ai_inductive_low stays on ``signoff/pending``.

The analysis below was made on the attempt-2 layout (V_D at 0.60 V) and was not repeated on this one.

Which wiring set the figures of that layout was found by deleting the wiring capacitors of one net at a time from the extracted netlist of the tt run and rerunning its deck in ngspice. At 10 uA the inductive range then reaches 2.90 GHz without the wiring of X, 2.48 GHz without that of P and 2.45 GHz without that of XG, against 2.26 GHz with all of it and 3.44 GHz with none. The 8.1 fF at X is therefore the first thing to cut. Of it, 3.3 fF is to VSS, 2.4 fF to P and 1.7 fF to S, the source net of MP.

On that layout the inductive range at the middle current reached 2.44 GHz at every corner, and the wiring at X was the first thing to cut.
