M1's gate resistance
====================

What failed
-----------

The figures left out the gate poly. The kit's nfet_01v8 has no gate resistance (rgatemod 0 in
every bin), and the extraction is capacitance only, so the extracted lna_cascode drove every
finger of M1 straight from G1. M1 was 60 fingers of 5 um at L 0.15 um. The kit's device generator
contacts the fingers of a multi-finger gate shorter than 0.26 um at the top and the bottom in turn
(``min_allc`` in the kit's ``sky130A.tcl``), so each finger is fed from one end. With the sheet
and contact figures of the kit's Magic technology file (48.2 ohm/sq, 152 ohm a poly contact) a
finger is 48.2 x 33.3 / 3 + 152 = 688 ohm, and 60 in parallel 11.5 ohm.

Cause
-----

At the gate of an inductively degenerated stage the gate resistance sits in series with the
source, where it adds its own thermal noise and takes signal from the gate's C. With M1's 11.5
ohm put in front of the fingers of the extracted cell, a trimmed run at tt and IREF x1.0 (code 7)
gave the figures below. The two lower rows are ``signoff sim signoff/kudlna.toml trimmed --corner
tt`` on the layouts of 9c14924 with the rewrite of 6cfa4b2, once for M1 alone and once for both.

.. list-table::
   :header-rows: 1

   * - netlist
     - NF at 2.44 GHz (dB)
     - S21 at 2.44 GHz (dB)
     - S11 over the band (dB)
   * - extracted, no gate resistance (run on 9c14924)
     - 2.32
     - 14.42
     - -14.16
   * - M1's 11.5 ohm
     - 2.75
     - 13.99
     - -15.90
   * - M1's 11.5 ohm and M2's 17.2 ohm
     - 2.76
     - 14.05
     - -15.51

M2's 40 fingers of 5 um give 17.2 ohm behind the 1 pF VBC decap. They moved S21 by 0.07 dB and
S11 by 0.4 dB, more than the 0.05 dB that we would leave out, so M2 gets its gate resistance too.

Fix
---

M1 is drawn as 120 fingers of 2.5 um in two rows of 60 (``layout/lna_cascode.tcl``), which cuts
the poly's squares a finger by two and doubles the fingers: 420 ohm a finger, 3.5 ohm in all.
Its bias replica in lna_bias takes the same finger width, since the kit's model bins change
between 5 and 2.5 um fingers. It is four single 2.5 um fingers (1:30), as drawn and extracted.

``kudlna.gate_resistance`` computes a device's gate resistance from the drawn fingers and the
kit's technology file, at the corner's resistor setting (typical, or the file's hrhc and lrlc
variants for res high and low). It then rewrites the netlist that signoff hands a command bench:
the fingers of lna_cascode with a source or drain on LS (M1) or on LD (M2) get their gates moved to
a new net behind one resistor of that value, and the rewritten netlist is read back and checked
before it is used. Every RF bench is a command that goes through it (sp, noise, rf_tran, the gate
fit, trimmed, trim_mm, model, and the block's own cascode_alone), so the gate fit, the network
and every RF figure hold with it.

With the redrawn M1 (3.5 ohm), M2 (17.2 ohm) and the network regenerated, the same trimmed run at
tt (on the redrawn cells with the feed still at 11 fingers, a state that was not committed) gave NF 2.51 dB, S21 14.13 dB and S11 -13.51 dB at code 7. The narrower fingers recover 0.25 of
the 0.43 dB of NF that the gate poly costs.

The narrow M1 runs below its replica at a given code, so the trim's ends moved from codes 0 and 14
to 1 and 14 (ff_cold at IREF x1.2, ss_hot at IREF x0.8). With the mismatch samples at tt, one
sample (20, IREF x0.8) then needed a code above 15 and trim_cover_mismatch read 3.90%, over its
3% limit. The feed xprep went from 11 to 12 fingers of 8 um, which moves the ends to codes 0 and
12 and brought trim_cover_mismatch to 2.95% (tt, IREF x1.2, sample 29, now at the bottom rail).
The twelfth finger gives M1 a larger share of the trimmed 5.5 mA and stage 2 a smaller one: at tt
the trim picks code 5, and S21 at 2.44 GHz is 13.78 dB (NF 2.52 dB, S11 -13.53 dB) in ``signoff run
signoff/kudlna.toml`` on 46123ef. The trim
range itself is now the limit on mismatch at both ends.
