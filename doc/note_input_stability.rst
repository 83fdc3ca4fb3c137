Input stability of the extracted first stage
============================================

What failed
-----------

The first run of the sp bench on the extracted lna_cascode at tt gave mu = -1.15 at 13-18 GHz,
for both the core alone and the amplifier on its module, where the schematic had given 1.13.
|S11| at the core's RFIN port rose to +0.1 dB, and the module's to +1.2 dB at 18.8 GHz. The
real part of the core's input impedance fell from +1.3 ohm at 10 GHz to -0.56 ohm at 18 GHz.

Cause
-----

The extracted netlist holds M1 as 60 single-finger devices, while the schematic holds one
device with nf = 60. A schematic with M1 (and M2) written as single fingers gave the same
-1.15 (sp bench, tt, ``--schematic``), while the added wiring capacitances alone (LS to CAS
60 fF, LD to CAS 40 fF, CAS to G1 11 fF, LS to G1 13 fF, each tried on the schematic) left mu
at 1.13. The kit's model has rbodymod = 1, so each device carries its own body resistance
network, and one nf = 60 device has far more loss in it than 60 single fingers. Above the
resonance of Ls with M1's source capacitance (about 14 GHz) the source looks capacitive, which
makes the input's real part negative once that loss is gone.

Fix
---

A series Rs-Cs from RFIN to VSS damps the input above the band. The first cut (one
res_high_po 5.73 x 0.51 um, about 96 ohm, and a 5 x 5 um MIM) gave mu 1.129 at tt on the
single-finger schematic and moved the noise bench at tt from 1.98 dB to 2.01 dB, but the
crossing runs left mu at -1.07 and -1.11 with res and cap low (``doc/crossings.rst``). Cs then
went to 7 x 7 um (about 105 fF), which cost about 0.3 dB of NF in the full run, because with
Rs of 96 ohm the damping already conducts 0.24 mS at 2.44 GHz. Below 1/(w Rs Cs) the
conductance follows Rs, so Rs is now two such resistors in parallel (48 ohm). That keeps about
4 mS near 17 GHz and 0.12 mS in band. This is the shunt-resistor stabilisation of "Microwave
Amplifiers" (encyclopedia article), section Stability.

In the full run on commit 346d104, mu was at least 1.106 at every corner and reference current,
and the worst NF was 2.85 dB (ss_hot); in the crossing runs mu was at least 1.104. The damping
is drawn beside the RFIN bleed, and ``signoff run signoff/lna_cascode.toml`` passes drc and
lvs with it.
