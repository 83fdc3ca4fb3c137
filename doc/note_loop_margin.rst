Stage-2 loop margin
===================

What failed
-----------

After the stage-2 load moved to L = 0.5 um, the loop bench gave 47 degrees of phase margin at
ss_hot, above the 45 degree limit but short of the 55 degree budget.

Cause
-----

The longer load raised the loop's low-frequency gain from about 15 dB to 26 dB. The gate
node's pole is set by Rf (1.7 kohm) and the coupling capacitor Cc, whose far side is held
at AC ground by the load coil below a few hundred MHz. With Cc at 2.1 pF that pole sat near
44 MHz, below the loop's unity-gain frequency.

Fix
---

Cc went to 0.67 pF (18 x 18 um MIM), still about ten times the gate's own capacitance. The
loop bench (schematic, signoff sim) then gave 57.3 degrees at ss_hot, 57.8 at ss_cold and
66.7 at ff_cold, and the sp bench lost about 0.4 dB of S21 at tt.
