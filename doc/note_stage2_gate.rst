Stage 2's gate poly
===================

Stage 2's gain device Mn (``xmn`` in ``cells/lna_fb.sp``) is 40 um at L 0.15 um and runs at
1.2 mA from the current-source load. Its gate G is biased from the drain through Rf and driven
from stage 1 through Cc, so the capacitance at G sets the pole of the shunt-feedback loop.

What failed
-----------

Mn was drawn as 8 fingers of 5 um, and its gate poly was in no netlist. The kit's nfet_01v8 has
no gate resistance (rgatemod 0 in every bin) and the extraction is capacitance only, so every
run drove the fingers straight from G. By ``kudlna.gate_resistance``'s formula the poly was
86 ohm at typical, 109 ohm at res high and 65 ohm at res low.

Cause
-----

The kit's device generator contacts the fingers of a gate shorter than 0.26 um at the top and
the bottom in turn, so each finger is fed from one end. A finger is then the sheet resistance
times W/L over three, plus one poly contact. With the figures of the kit's Magic technology file
(48.2 ohm/sq and 152 ohm a contact at typical) a 5 um finger is 48.2 x 33.3 / 3 + 152 = 688 ohm,
and eight in parallel give 86 ohm.

Fix
---

Mn is redrawn at the same W and L, so that G keeps its capacitance and the loop its pole, as 25
fingers of 1.6 um. That brings the poly under 15 ohm at typical and 20 ohm at res high.

.. list-table::
   :header-rows: 1

   * - Mn
     - typical (ohm)
     - res high (ohm)
     - res low (ohm)
   * - 8 fingers of 5 um (before)
     - 85.9
     - 109.0
     - 65.1
   * - 32 fingers of 1.25 um
     - 8.9
     - 12.7
     - 5.3
   * - 25 fingers of 1.6 um (drawn)
     - 12.9
     - 18.0
     - 8.1

We first drew 32 fingers of 1.25 um. Narrow fingers have a higher Vth in the kit's models, and
so less gm at the same current. In a scratch deck (schematic, tt, the device diode-connected at
1.2 mA) Vth was 0.708 V with 5 um fingers, 0.747 V with 1.6 um and 0.757 V with 1.25 um, and gm
11.6, 10.9 and 10.7 mS. The loss is largest at ss and 85 C. In a scratch copy of
``benches/fb_alone.sp`` at ss_hot_low (schematic) stage 2 gave -8.72 dB with 8 fingers, -9.89 dB
with 25 and -10.13 dB with 32. We therefore take the widest fingers that meet the poly limits
with W exactly 40 um. 24 fingers would need 1.6667 um, which is off Magic's 5 nm grid.

In ``layout/lna_fb.tcl`` Mn stays one row (12.29 um wide) with its lower and upper gate bars
joined by end bars onto G. Each stripe has one via of 0.4 um, the sources near the bottom of the
stripe to a met2 plate that runs to VSS, and the drains near the top to a met2 plate that runs
to the D column. Rf moved from beside Mn to above its right end. The outline (118.38 x 50.0 um)
and every port are as before, so ``layout/kudlna_macro.tcl`` is unchanged. The extraction has
25 fingers of 1.6 um, each with D on its drain or source and its gate on G. G's wiring grew from
8.8 to 11.7 fF to VSS and from 2.0 to 3.1 fF to D, beside about 31 fF of gate.

Measured figures
----------------

"Before" runs were made on commit f2e6033 (8 fingers of 5 um) and "after" runs on 8b3d2e1
(25 fingers of 1.6 um), each after ``make``. Every figure in the table comes from the extracted
layout of the drawn blocks. None of them holds stage 2's gate poly, since the gate-resistance
rewrite did not cover it yet on these commits, and the network in ``module/match.sp`` is the one
committed before the redraw in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Corner
     - Before
     - After
   * - stage2_gain (dB)
     - ``signoff sim signoff/lna_fb.toml fb_alone --corner tt,ss_cold,ff_cold``
     - tt, ss_cold, ff_cold
     - -8.19, -7.73, -6.85
     - -8.86, -8.55, -7.82
   * - loop pm_deg (deg)
     - ``signoff sim signoff/kudlna.toml loop --corner tt,ss_cold,ss_hot,ff_cold -j 2``
     - tt, ss_cold, ss_hot, ff_cold
     - 62.4, 59.0, 58.6, 67.7
     - 63.3, 61.0, 61.3, 66.0
   * - loop pm_deg with 2.7 pF from G to VSS (deg)
     - the same, on a scratch copy of ``benches/loop.sp`` with the capacitor on g1 and g2
     - ss_cold, ss_hot
     - 47.0, 46.4
     - 50.0, 50.3
   * - macro_gain_db (dB)
     - ``signoff run signoff/kudlna_macro.toml`` (before: ``--only spec``)
     - tt, ss_cold, ff_cold
     - 13.40, 13.97, 13.61
     - 12.73, 13.14, 12.63
   * - trimmed S21 at 2.44 GHz, tran gain, NF max (dB)
     - ``signoff sim signoff/kudlna.toml trimmed --corner ss_hot_low --at iref_scale=1.2``
     - ss_hot_low, IREF x1.2, code 3
     - 12.94, 11.91, 3.09
     - 11.73, 11.01, 3.19

The same trimmed run with 32 fingers of 1.25 um (commit b6c1482) gave 11.46, 10.79 and 3.22 dB.
The loop gains margin because its low-frequency gain fell with the gm, from 26.3 to 24.2 dB at
ss_cold and from 26.5 to 23.9 dB at ss_hot. The price is stage-2 gain. S21 at ss_hot_low and
IREF x1.2 is now 1.7 dB above its 10 dB limit, and the tran gain 1.0 dB above its own.
``signoff run signoff/lna_fb.toml`` and ``signoff run signoff/kudlna_macro.toml`` pass on
8b3d2e1. The whole ``signoff run signoff/kudlna.toml`` and the crossings were not run.

In the whole amplifier
----------------------

With the redrawn device, its gate poly in every RF bench and the network regenerated from the
new gate fit (``make match``, a 10 pF module share in place of 9 pF), ``signoff run
signoff/kudlna.toml`` on the extracted core gave the figures below. The "8 x 5 um" column is the
same run on commit c41ae39, where the rewrite already put the old device's 86 ohm in front of
its fingers. Each figure is the worst over the five corners and three IREF, after trim.

.. list-table::
   :header-rows: 1

   * - Row
     - 8 x 5 um, 86 ohm
     - 25 x 1.6 um, 13 ohm
   * - gain_band (dB)
     - 12.65 (ss_hot_low, x1.2)
     - 11.50 (ss_hot_low, x1.2)
   * - function, transient gain (dB)
     - 11.87 (ss_hot_low, x1.2)
     - 11.01 (ss_hot_low, x1.2)
   * - nf_band (dB)
     - 3.32 (ss_hot, x1.2)
     - 3.28 (ss_hot, x1.2)
   * - nf_typical_stretch (dB)
     - 2.65 (tt, x1.2)
     - 2.64 (tt, x1.2)
   * - s11_band (dB)
     - -12.10 (ss_hot, x1.0)
     - -12.37 (ss_hot, x1.0)
   * - mu_stability
     - 1.052
     - 1.050
   * - loop_margin (deg)
     - 58.6 (ss_hot)
     - 61.0 (ss_cold)

Every locked row is met, but the worst S21 over the band is now 11.50 dB against the plan's
12 dB worst-corner budget. The redraw trades stage-2 gain for loop margin at the same current.
More width at 1.6 um would buy the gm back, since Cc (0.67 pF) and not the gate (about 31 fF)
sets G's capacitance, but it would also give back the loop margin that the low-gain setting's
attenuator at G will spend. We keep W at 40 um until that setting is designed.

The planted fault
-----------------

The stage2_rf_narrow fault (``tests/faults/stage2_rf_narrow.patch``, Rf drawn 0.35 um wide) was
regenerated for the new script. With the lower loop gain the locked 45 deg row no longer catches
it: with the patch applied and lna_fb rebuilt in a scratch copy of the tree, the loop bench gave
48.1, 46.2, 46.3, 50.6 and 48.4 deg at tt, ss_hot, ss_cold, ff_cold and ss_hot_low. Without it
the same bench gives 61.0 deg and more. The fault is now aimed at the project's own row
loop_margin_budget, which holds the plan's 55 deg worst-corner budget for the stage-2 loop. An
ideal 2.7 pF from G to VSS, the size of the low-gain attenuator's first estimate, gave 50.0 deg
at ss_cold and 50.3 deg at ss_hot in a scratch copy of the loop bench on these circuits.
