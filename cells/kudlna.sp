* kudlna: 2.4 GHz trimmed LNA macro, top level

* Coils are lumped models outside the drawn core, Q 12 at 2.44 GHz
* (series R = 2 pi 2.44 GHz L / 12). The degeneration coil sits off the die at
* the LS pin and returns to the module ground (MGND) on its own path. VSSRF is
* the chip's second ground pin, beside LS, for what RFIN and M1 share with ground.

.subckt kudlna_core VDD VSS VSSRF MGND RFIN RFOUT IREF EN TRIM3 TRIM2 TRIM1 TRIM0 GAIN FB G

xdac IREF TRIM3 TRIM2 TRIM1 TRIM0 EN IBIAS VDD VSS lna_trimdac
xbias IBIAS EN VB1 VBC VBP VDD VSS lna_bias
xcas RFIN VB1 VBC LS LD VDD VSS VSSRF GAIN lna_cascode
xfb LD G FB RFOUT VBP VDD VSS GAIN lna_fb

* degeneration coil
lls LS LS_R 1.2n
rls LS_R MGND 1.53

* load coil, tuned with M2's drain, Mq and stage 2's input near 2.44 GHz
lld VDD LD_R 14.5n
rld LD_R LD 18.52

* wiring between blocks, as the macro's extraction gives it (make wireload),
* and estimates of the wiring to the pad and to the mixer outside the macro
cw_ibias IBIAS VSS 30.7f
cw_vb1 VB1 VSS 30.9f
cw_vbc VBC VSS 13.7f
cw_vbp VBP VSS 1.5f
cw_ld LD VSS 18.3f
cw_en EN VSS 25.0f
cw_rfin RFIN VSSRF 20f
cw_rfout RFOUT VSS 20f

.ends kudlna_core

.subckt kudlna VDD VSS VSSRF MGND RFIN RFOUT IREF EN TRIM3 TRIM2 TRIM1 TRIM0 GAIN
xcore VDD VSS VSSRF MGND RFIN RFOUT IREF EN TRIM3 TRIM2 TRIM1 TRIM0 GAIN G G kudlna_core
.ends kudlna

* The drawn macro with the same coils in kudlna's place, for the macro's own bench.
* GAIN is a pin here for the benches and goes nowhere, since the drawn
* macro has no GAIN pin yet.
.subckt kudlna_macro_top VDD VSS VSSRF MGND RFIN RFOUT IREF EN TRIM3 TRIM2 TRIM1 TRIM0 GAIN
xmacro VDD VSS VSSRF RFIN RFOUT LS LD IREF EN TRIM3 TRIM2 TRIM1 TRIM0 kudlna_macro
lls LS LS_R 1.2n
rls LS_R MGND 1.53
lld VDD LD_R 14.5n
rld LD_R LD 18.52
.ends kudlna_macro_top
