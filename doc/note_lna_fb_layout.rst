Stage 2's drain wiring in the first layout
==========================================

What failed
-----------

The first drawing of lna_fb put about 100 fF of wiring between the drain D and VDD. Its own
bench (benches/fb_alone.sp, extracted, tt) read a stage-2 gain of -8.30 dB. The schematic with
its estimated 20 fF on D gave about -7.6 dB.

Cause
-----

D is the largest net in the block. It joins 48 load fingers of 13 um, the gain device, Rf and
the three Co units. In the first drawing the load's drain and source strips ran side by side
on met1 over the whole load, so each drain strip sat next to a VDD strip for its full length.

Fix
---

The load's drains go down on met1 into the D bus under the load, and its sources go up on
met2 to the VDD plate above it, so the two nets no longer run side by side. The wiring
between D and VDD fell to 65 fF, and the gain at tt rose to -8.19 dB (-7.73 dB at ss_cold,
-6.85 dB at ff_cold). The extracted block still gives about 0.6 dB less than the schematic.
Its own row (stage2_gain, at least -9.2 dB) leaves about 1 dB at tt. The stage-2 loop with
the extracted block keeps 58.5 degrees at ss_hot and 59.0 at ss_cold (loop bench of
signoff/kudlna.toml, run with `signoff sim` while drawing).

In the whole amplifier the drawn block costs about 0.7 dB of S21 and lowers mu. The sp bench
at tt, code 8, IREF x0.8 to x1.2 (`signoff sim` on commit 20a1e9f, once as configured and once
with a scratch copy of signoff/kudlna.toml that leaves lna_fb a schematic) gave S21 at 2.44 GHz
12.44 to 14.92 dB against 13.13 to 15.60 dB, and mu 1.053 to 1.056 against 1.129 to 1.136. In
``signoff run signoff/kudlna.toml`` on the same commit the least mu is 1.050 (ss_hot, IREF x1.2).
At every corner and IREF it sits at 19.95 GHz, the last point of the sweep, and mu is still
falling there. The limit of 1 holds over its 0.1-20 GHz range, and the plan's budget of 1.1 is
missed. Nothing above 20 GHz was run.

Two slips were found by Magic's DRC and LVS on the way and fixed in the script. The D bus's
met2 touched the FB pad beside Rf, and the D bus's met3 ran too close to Co's capm
(capm.11, capm.2b_a), so it was moved to y 30.6-32.2.

The network file
----------------

The gate fit runs the whole amplifier, so drawing lna_fb moved the fitted gate by a little
(tt: 17.69 to 17.73 ohm, Q_BP 4.469 to 4.458). `make match` picked the same parts, but the
network's header line, which prints the fit, changed. The first CI run of the commit stopped
on signoff's rebuilt check. The regenerated module/match.sp went into the same commit.
