Stage-2 current followed the supply
===================================

What failed
-----------

With the stage-2 load and the VBP diode at L = 0.15 um, stage 2 drew 0.85 mA at ss_cold and
1.83 mA at ff_cold for the same code (8) and nominal IREF, where 1.2 mA was planned. Its gain
follows gm, so this alone would have spent most of the 3 dB spread.

Cause
-----

The load's drain sits at stage 2's own gate-source voltage, because Rf ties gate and drain
at DC. Its Vsd is therefore VDD less an nfet Vgs, which moves by about 0.45 V between ss at
1.62 V and ff at 1.98 V, while the diode's Vsd is its own Vgs. At L = 0.15 um the pfet's
output conductance turns that difference into current.

Fix
---

Load and diode went to L = 0.5 um with 13 um fingers (load 48 fingers, diode 2), and the
diode now carries all of IBIAS. In the op bench of a scratch configuration (schematic,
code 8, nominal IREF) stage 2 then ran 1.15 mA at ss_cold, 1.26 mA at tt and 1.30 mA at
ff_cold. The larger load adds some drain capacitance at RFOUT, which the sp bench shows
as a few tenths of a dB.
