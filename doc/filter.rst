The filter and its benches
==========================

The filter is two active inductors joined by a 50 fF MIM capacitor between their P nodes. The source drives an input transconductor whose drain is X1, and X2 drives an output stage, so neither termination nor the capacitor loads an X node. :doc:`gain_study` gives the schematic (``cells/bpf.spice``) and its figures. It is not laid out yet, and ``ai`` is not a cell of its own yet. What is built of the layout are the cells it will be drawn from:

.. list-table::
   :header-rows: 1

   * - cell
     - role in the filter
   * - ``xpair``
     - M1 and M4 of one inductor, the cross-coupled pair from X to P, sources and bulk on VSS
   * - ``pmirror14``
     - the PMOS mirror that sources four times the control current drawn from IB1 or IB2 into X
   * - ``ccap50f``
     - the coupling capacitor

This page holds the rules that the parts not yet built must follow. Each came from a case found against the plan (see :doc:`design_review`, C1 to C3), and each stays on ``signoff/pending`` until the part exists and the case has been run.

Gain study
----------

The negative-conductance candidates are compared on the whole admittance they put on X at 2.44 GHz, real and imaginary, with the coupling capacitor and the device capacitances included. The inductive susceptance of the inductor at X is at most g_m1 (g_m3 - g_m4) / (2 g_m3), and so at most g_m1 / 2, which is about 0.64 mS with all of 100 uA in M1. A candidate whose capacitive susceptance on X, with the coupling, exceeds what the inductor can cancel leaves X without a resonance at 2.44 GHz, however much negative conductance it gives. The topology and current split are chosen only when they close within 500 uA at tt, ss_hot and ff_cold.

s21 bench and calibration
-------------------------

The centre frequency is the midpoint of the two -3 dB edges nearest the S21 maximum, and the gain is S21 at that centre. Where another S21 peak lies within 3 dB of the maximum, the passband is split, and gain_db is printed as the lowest S21 between the two peaks. The calibration script uses the same rule, so it cannot settle on one hump of a split passband. For example, with b = 0.77 mS and G = 0.16 mS each hump shows 15.9 dB while the true centre shows 7.9 dB, and the bench must print 7.9 dB.

Kick bench
----------

The kick bench starts from power-up rather than from .op: VDD first, then VD, then IB1 and IB2 ramped from zero. It lets the filter settle, applies the 1 mV, 100 ps kick, and measures the deviation of OUT from the operating point that the s21 bench found. A filter latched in a dead state (X near 0 V with M1 off) then shows a ratio near 1 and fails the kick row, while .op-based benches could have found the live state and passed.
