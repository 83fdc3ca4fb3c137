RFIN held only by the pad diodes
================================

What failed
-----------

Once the module network carried a series capacitor next to the chip (the capacitive
Norton), the bond wire, the RFIN pad and Cblk's bottom plates were reached at DC only
through the pad's ESD diodes. Every bench still ran, but the trim search at tt did not finish
its first code after 15 minutes. A copy of the trim deck cut to one code and 30 ns of
transient ran past two minutes, while the same deck ran in 1.7 s with the diodes replaced by
1 Gohm resistors, and in 1.6 s with the earlier network, whose series inductor held RFIN.

Cause
-----

With both diodes reverse biased the node sits where their leakages balance, some 10^11 ohm
from either rail. ngspice then takes femtosecond steps through the start of the transient.
A chip team would not want that node floating either, since its voltage then depends on the
pad frame's leakage.

Fix
---

lna_cascode holds a 20 kohm res_high_po (0.35 x 18 um) from RFIN to VSS. The cut trim deck
then ran in 2.2 s. The resistor sits across the gate's series RC (about 28 - j80 ohm at
2.44 GHz on the extracted cell), so it adds a noise factor of |Z|^2 / (R_bleed R_gate), about
0.013 or 0.06 dB. It is drawn beside the top Cblk unit, and
``signoff run signoff/lna_cascode.toml`` passed drc and lvs with it.
