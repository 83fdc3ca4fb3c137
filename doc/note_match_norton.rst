Norton transformer in the module network
========================================

What failed
-----------

For the first gate (about 36 ohm and 0.61 pF at tt, Q_BP near 3), Fano's optimum asks for a
source of 47.8 ohm at order 2 and 40 ohm at order 3. The inductive Norton that steps this to
50 ohm has N of only 1.02 to 1.12, and its shunt inductor came out at 319 nH (order 2) and
67 nH (order 3), far beyond 0402 parts. The capacitive Norton could not step up, because the
gate's whole series C was on chip, and its step-up branch in ``apply_norton`` scaled the turned
capacitor the wrong way. The first landing therefore committed a network without a Norton.

Fix
---

The gate is left as it is. The module carries a share of the gate's series C (an 0402 part of
7 to 10 pF), and Cblk is raised on chip to six 30 um units, about 11 pF, so that the two in
series stay near the C that the match was built on. A capacitive Norton turns the module's
share, and its negative shunt C goes into the shunt resonator beside it. ``kudlna.match`` tries
orders 2 and 3 with module shares of 7, 8, 9 and 10 pF, plus the inductive Norton and the plain
network for comparison. It takes the capacitive candidate with the least dissipation loss whose
rounded worst S11 over the tt, ss_hot and ff_cold gates reaches -11 dB, and prints N, N_max and
every part of each. Each module inductor carries 0.1 pF of winding capacitance, and its part
value is chosen so that its effective L at the band centre is the designed one.

Attempts
--------

Each attempt is one ``make match`` on the gate of that time. The S11, NF and S21 columns come
from ``signoff sim signoff/kudlna.toml trimmed --corner tt`` at the trimmed code and nominal
IREF, on the same netlists as the gate.

.. list-table::
   :header-rows: 1

   * - Gate (tt fit)
     - Network
     - N (N_max)
     - Parts from MOD to RFIN
     - Rounded worst S11, loss (match model)
     - S11, NF, S21 min (tt)
   * - Schematic with the pad's diodes: 39.6 ohm, 0.625 pF, Q_BP 2.65
     - order 3, capacitive, 8 pF share
     - 1.075 (10.45)
     - series 0.7 pF and 5.3 nH, shunt 4.7 pF and 0.8 nH, series 7.5 pF, shunt 0.5 pF,
       series 6.3 nH
     - -20.7 dB, 1.17 dB
     - Not measured. The trim search stalled with RFIN held only by the pad's diodes
       (``doc/note_rfin_bleed.rst``).
   * - Extracted lna_cascode with the RFIN bleed: 27.6 ohm, 0.810 pF, Q_BP 2.94
     - order 2, capacitive, 10 pF share
     - 1.156 (6.48)
     - shunt 1.8 pF and 1.4 nH, series 8.6 pF, shunt 1.4 pF, series 5.0 nH
     - -16.2 dB, 0.63 dB
     - -17.9 dB, 2.06 dB, 14.31 dB; mu -1.15 (``doc/note_input_stability.rst``)
   * - Extracted lna_cascode with the bleed and Rs-Cs: 23.7 ohm, 0.871 pF, Q_BP 3.18
     - order 2, capacitive, 10 pF share
     - 1.222 (6.99)
     - shunt 1.6 pF and 1.4 nH, series 8.1 pF, shunt 1.9 pF, series 4.7 nH
     - -15.4 dB, 0.65 dB
     - -16.7 dB, 2.20 dB, 14.14 dB; mu 1.10

   * - Extracted lna_cascode, Rg 30 kohm, Rs 48 ohm, Cs 7 um: 21.1 ohm, 0.925 pF, Q_BP 3.67
       with the share
     - order 2, capacitive, 10 pF share
     - 1.274 (7.34)
     - shunt 1.6 pF and 1.3 nH, series 7.8 pF, shunt 2.2 pF, series 4.3 nH
     - -14.5 dB, 0.67 dB
     - -15.7 dB, 2.34 dB, 13.96 dB; mu 1.11

The fourth network is the one committed in ``module/match.sp``; its S11, NF and S21 come from
the full ``signoff run signoff/kudlna.toml`` on commit 346d104, at tt and nominal IREF. On the
third gate an inductive Norton at order 2 would have had 0.005 dB less loss and a 15.4 nH shunt
inductor, and order 3 costs about 0.6 dB more loss for 3 dB better S11. The capacitive one is
kept, because Cblk is sized for it.
