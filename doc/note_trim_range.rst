Trim range at the bottom code with the drawn lna_fb
==================================================

What failed
-----------

The first CI run with lna_fb simulated from its layout (commit 4d5708b) failed in two places.
trim_cover_mismatch read 3.121% against its 3% limit (tt, IREF x1.2, sample 29, code 0), where
it had read 2.95% on the same sample with lna_fb as a schematic. Every trimmed row also gave no
value, because benches/noise.sp named stage 2's devices (xfb.xmn, xfb.xmp, xfb.xrf) to print
their share of the output noise, and the extracted block has none of those names.

Cause
-----

At tt and IREF x1.2 the trim already sat on code 0 for several samples, and sample 29 wanted a
code below 0. The extracted lna_fb has its 48 load fingers as separate devices, each with a
mismatch draw of its own, so the same seed now gives a slightly different sample, and its
current at code 0 rose by about 10 uA (5.662 to 5.672 mA). The range had no room to absorb
that. The 30 samples at tt spanned codes 8 to 13 at IREF x0.8 and 0 to 3 at IREF x1.2
(`signoff sim signoff/kudlna.toml trim_mm --samples 30` on 4d5708b), so there were two codes
to spare at the top and none at the bottom.

Fix
---

The DAC's base leg went from 18 to 17 units, so IBIAS = IREF (17 + code) / 24 and the whole
range moves down by one code without getting narrower. The 57th unit of the array stays in
place as a spare, with its source and drain on the ref line, so the array and its dummy ring
are drawn as before. The base switch went from 9 to 8.5 um to keep 0.5 um per unit. The same
30 samples then span codes 9 to 14 at IREF x0.8 and 0 to 4 at IREF x1.2, and
trim_cover_mismatch reads 2.263% (tt, IREF x1.2, sample 13). The row's limit is unchanged.

Without mismatch the ends now sit about one code higher at every corner. The stage-2 load
row of lna_bias (load2_current_ratio) takes its bounds from the range's smaller margin, which
is now the top (32/24 against the 1.25 that IREF x0.8 needs, 6.7%), so its bounds tightened
from 20.7-27.3 to 21.6-26.4. The extracted block reads 22.16 to 24.16.

The noise bench now names only the source, the pad and the coils, and prints the rest as one
share.
