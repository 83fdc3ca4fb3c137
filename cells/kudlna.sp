* kudlna: 2.4 GHz trimmed LNA macro, top level

* Coils are lumped models outside the drawn core, Q 12 at 2.44 GHz
* (series R = 2 pi 2.44 GHz L / 12). The degeneration coil sits off the die at
* the LS pin and returns to the module ground (MGND) on its own path. VSSRF is
* the chip's second ground pin, beside LS, for what RFIN and M1 share with ground.

.subckt kudlna_core VDD VSS VSSRF MGND RFIN RFOUT IREF EN TRIM3 TRIM2 TRIM1 TRIM0 FB G

xdac IREF TRIM3 TRIM2 TRIM1 TRIM0 EN IBIAS VDD VSS lna_trimdac
xbias IBIAS EN VB1 VBC VBP VDD VSS lna_bias
xcas RFIN VB1 VBC LS LD VDD VSS VSSRF lna_cascode
xfb LD G FB RFOUT VBP VDD VSS lna_fb

* degeneration coil
lls LS LS_R 1.2n
rls LS_R MGND 1.53

* load coil, tuned with M2's drain, Mq and stage 2's input near 2.44 GHz
lld VDD LD_R 14.5n
rld LD_R LD 18.52

* wire loads between blocks and to the pads
cw_rfin RFIN VSSRF 20f
cw_ibias IBIAS VSS 30f
cw_vb1 VB1 VSS 40f
cw_vbc VBC VSS 40f
cw_vbp VBP VSS 40f
cw_ld LD VSS 25f
cw_rfout RFOUT VSS 20f

.ends kudlna_core

.subckt kudlna VDD VSS VSSRF MGND RFIN RFOUT IREF EN TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS VSSRF MGND RFIN RFOUT IREF EN TRIM3 TRIM2 TRIM1 TRIM0 G G kudlna_core
.ends kudlna
