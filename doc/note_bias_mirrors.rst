Bias mirror and trim DAC first drafts
=====================================

What failed
-----------

The first drafts of lna_bias and lna_trimdac were run in a scratch bench with M1 and the
stage-2 load as their loads, at tt, ss and ff, -20 C and 85 C, 1.62 V to 1.98 V. Three
faults showed:

- The DAC's leg switches sat between the legs and IBIAS. At up to 1.16 V on IBIAS their
  gate drive was small and body effect raised their threshold, so they dropped 30 mV to
  212 mV against the 50 mV allowed.
- The p-channel mirrors at L = 0.15 um ran in weak inversion. M1's current per unit of
  IBIAS moved from -15% to +75% of nominal over the corners, because the copy's Vsd differs
  from the diode's.
- The trim could not reach 5.5 mA within 3% at ff and IREF x1.2 (38% off) or at tt and
  IREF x1.2 (9.5% off).

Fix
---

The switches moved to the units' sources, where their gates see the whole supply, with an
always-on switch of the same drop under the reference diode. Switch width is 0.5 um a unit,
and the drop is now 1.6 mV to 7.2 mV. The p-channel mirrors went to L = 1 um, and the replica
of M1 is fed through its own L = 1 um copy. In the scratch bench every code step was at
least 146 uA at every corner, and five tt_mm samples were monotonic with least steps of
183 uA to 192 uA.
