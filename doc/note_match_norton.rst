Match network without a Norton
==============================

What failed
-----------

For the real gate (about 36 ohm and 0.61 pF at tt, Q_BP near 3), Fano's optimum asks for a
source of 47.8 ohm at order 2 and 40 ohm at order 3. The inductive Norton that steps this to
50 ohm has N of only 1.02 to 1.12, and its shunt inductor came out at 319 nH (order 2) and
67 nH (order 3). A 0402 inductor of that size self-resonates near the band, and the ladder
model has no self-resonance, so the network that ``make match`` wrote would not have been the
one on the module. The capacitive Norton cannot step up here, because the gate's series C is
on chip.

Fix
---

``kudlna.fano`` now refuses any part above the 0402 range (27 nH, 100 pF) and also builds
each order without a Norton, with the source left at 50 ohm. A network without a Norton is
only taken when no Norton candidate fits, and its worst S11 includes the mismatch it leaves.
For this gate the order-2 network without a Norton has a rounded worst S11 of -15.4 dB over
the three gate models and 0.56 dB of dissipation loss (``make match``, schematic gate).
A lower gate resistance would make the Norton practical again, at some cost in noise.
