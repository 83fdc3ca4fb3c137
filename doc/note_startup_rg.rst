Start-up slowed by the larger Cblk
==================================

What failed
-----------

After Cblk grew from 4.2 pF to six 30 um units (about 11 pF) for the capacitive Norton, the
startup bench on the extracted core gave 9.19 us at ss_hot and IREF x0.8 in the full run, and
the first crossing round gave 9.5 us at ff, 85 C, 1.62 V with res and cap high, against the
10 us limit and the 3 us budget. The first landing had settled in 3.0 us.

Cause
-----

M1's gate charges from VB1 through Rg, and RFIN is held near 0 V by its bleed, so the gate's
time constant is Rg times Cblk. With Rg near 100 kohm (the width-named model of 90 um at
0.35 um) and 11 pF that is about 1.1 us at tt, and more with high resistors and hot, and the
supply current needs several time constants to come within 2%.

Fix
---

Rg went to 30 kohm (27 um). At G1 the gate now sees about 24 - j80 ohm, far less than the
43.5 + j244 ohm for which the review asked for 80 kohm, so the noise bench at tt on the
schematic moved only from 2.17 dB to 2.20 dB. The full run on commit 346d104 then gave at most
3.90 us (ss_cold, IREF x0.8), and the second crossing round at most 3.97 us. That is still
above the 3 us budget, and no limit rests on the budget.
