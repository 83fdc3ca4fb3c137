IIP3 taken from products that the transient does not resolve
==============================================================

What failed
-----------

The first ``make linearity`` read IIP3 from two tones at -50, -45 and -40 dBm, and took the
lowest level whose step to the next showed slopes of 1 and 3 with the third-order products
20 dB over the floor, which it read at 2.44 GHz. At tt into the port and the mixer no step
passed (IM3 slopes 3.47 and 3.32). Two lower levels, -60 and -55 dBm, were added, and the
next run gave IM3 slopes of -0.04 and 5.46 between them at tt, and at ss_hot_low took an
intercept at -60 dBm (slope 2.86) 1.2 dB above the -45 dBm figure.

Cause
-----

Copies of the tt decks of that run (benches/iip3.sp at code 7, the run's header and extracted
netlists, signoff's .spiceinit) were run again with a smaller time step, and read with
``kudlna.linearity.two_tone_levels``. IM3 into the port and the mixer, in dB of 1 V:

========  ============  =========  =========  =========
level     below tones   4 ps       2 ps       1 ps
========  ============  =========  =========  =========
-55 dBm   about 87 dB   -138.2     -129.5     not run
-50 dBm   about 65 dB   -110.1     -112.8     -111.3
-45 dBm   about 52 dB   -92.6      -92.7      -92.8
========  ============  =========  =========  =========

Into the mixer alone the same levels gave -99.5, -100.2 and -100.4 at -50 dBm and -82.4,
-82.9 and -82.5 at -45 dBm. Copies at -50 and -45 dBm with ``.options reltol=1e-5`` and the
4 ps step gave the same IM3 as the run, to 0.1 dB. So products more than about 60 dB below
the tones move by dB with the time step, while the floor at 2.44 GHz, which is no product of
the tones, lay 34 dB and more below IM3 in every -50 and -45 dBm copy and does not show it.
Why the error does not shrink steadily with the step was not found.

Fix
---

``kudlna.linearity.clean_intercept`` refuses a step whose IM3 lies more than 60 dB below the
tones at either level (``RESOLVED_DB``), with the reason in the record, and the levels are
-50, -45 and -40 dBm again. When no step passes, the failure lists each level's slopes and the
intercept that the level alone would give. ``tests/test_linearity.py`` holds a cubic with a
hundredth of the distortion, which every level refuses.
