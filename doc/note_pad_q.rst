RFIN pad raised the gate Q
==========================

What failed
-----------

With the RFIN pad, ESD clamp and bond wire placed between the module and the chip (0.15 pF
on the chip side, 1 nH in series), the first-cut stage 1 (M1 200 um in 40 fingers, Cblk
2.1 pF) gave a fitted Q_BP of about 5 at the board side, against the 4.5 that the match
budget allows. Raising Ls did not help. Q_BP stayed near 4.9 from Ls = 1.2 nH to 2.5 nH.

Cause
-----

The pad capacitance sits across the gate's series R and C. For a series load R - jX
shunted by a reactance Xp the series-equivalent Q rises to about Q + R (1 + Q^2) / Xp, and
Xp is only 435 ohm at 2.44 GHz. A larger Ls raises R together with the gate Q's own
improvement, so the two cancel. Only a lower impedance level helps: more gate capacitance
lowers X and R together at the same intrinsic Q.

Fix
---

M1 went to 300 um (60 fingers of 5 um, still 4.0 mA, replica scaled to keep 1:20) and
Cblk to 4.2 pF (45 x 45 um MIM). The sweep below was run on the schematic at tt in
scratch decks under build/, which were not committed, with a stand-in bias in place of
lna_bias. Q_BP is the fitted value at the board side of the pad.

.. list-table::
   :header-rows: 1

   * - M1 width
     - Cblk
     - Ls 0.8 nH
     - Ls 1.2 nH
     - Ls 1.6 nH
   * - 300 um
     - 2.1 pF
     - 5.17
     - 4.07
     - 3.78
   * - 300 um
     - 4.2 pF
     - 4.58
     - 3.63
     - 3.39
   * - 400 um
     - 2.1 pF
     - 4.56
     - 3.63
     - 3.41
   * - 400 um
     - 4.2 pF
     - 3.94
     - 3.15
     - 2.99

We took 300 um, 4.2 pF and 1.2 nH. The wider 400 um device would lower Q_BP further but
adds gate capacitance that lowers fT at the same current. The gate bench holds Q_BP at
every corner in the own row gate_q.
