# kudlna

kudlna is a trimmed low-noise amplifier hard macro for 2.36-2.5 GHz in SKY130, made for the
receiver of a wearable patient monitor's body-area radio. A cascode stage with inductive source
degeneration drives a resistive shunt-feedback second stage, which is loaded by the mixer input.
A bias mirror sets both stages from a reference current, and a 4-bit DAC on that reference trims
the supply current to 5.5 mA in production. The input match is an off-chip Fano-Chebyshev
band-pass network on the module, synthesised by `kudlna.match` from the gate impedance of the
extracted first stage. A capacitive Norton transformer in that network turns the module's share
of the gate's series C (10 pF in the network that `make match` made for e6f0bdc, with the
package and the gate resistance of M1, M2 and stage 2's gain device) and brings Fano's source level of about 29 ohm to 50 ohm (`doc/note_match_norton.rst`).
The four blocks are drawn in Magic and assembled into one hard macro, kudlna_macro, with its LEF
abstract (see The macro below).

```
 module (off-chip)                   pad   kudlna macro, VDD 1.62-1.98 V
 50 ohm  +-----------------------+  1 nH  +------------------+ LD +------------------+ RFOUT
 source -| Fano-Chebyshev        |--------| lna_cascode      |----| lna_fb           |----> mixer
         | band-pass, capacitive |  RFIN  | Cblk 11 pF, M1,  |    | Cc, shunt-fb amp |      250 fF // 2 kohm
         | Norton, 0402 parts    | ESD,   | M2, Rg, de-Q,    |    | Co               |
         | module/match.sp       | 0.12pF | Rs-Cs, Rdc       |    |                  |
         +-----------------------+        +--LS---------LD---+    +--G==FB---VBP-----+
                                             |Ls 1.2 nH   |Ld 14.5 nH (Q 12, outside the core)
 IREF -> lna_trimdac -- IBIAS --> lna_bias --VB1--> lna_cascode (M1 gate, through Rg)
 TRIM[3:0], EN ^                   EN ^    --VBC--> lna_cascode (cascode gate, load compensation)
                                           --VBP--> lna_fb (p-channel load)
```

## Results

Every figure below comes from one `signoff run signoff/kudlna.toml` (signoff 1.6c) on
2026-12-25, on commit e6f0bdc. Its verdict is SIGNOFF PASS, and `signoff/pending` is empty.
`doc/datasheet.md` is generated from the same run. Every row simulates the extracted layouts of
lna_cascode, lna_bias, lna_trimdac and lna_fb (capacitance only), joined by kudlna_core with
the wire loads that the macro's extraction gives (see The macro below), so the status column
says "extracted core". Every bench holds the amplifier in its package (see Package below), with
the ground return at its nominal 0.1 nH and 0.03 ohm, and every RF bench holds the gate
resistance of M1, M2 and stage 2's gain device (see Gate resistance below). "After trim" rows use the code that the production
trim picks at 27 C and 1.8 V, over the corners tt, ss_hot, ss_cold, ff_cold and ss_hot_low (ss,
1.62 V, 85 C, res and cap low, a crossing kept as a fifth corner) and IREF x0.8, x1.0, x1.2.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| gain_band: S21 over 2.36-2.5 GHz, after trim | >= 10 dB | 11.50 dB | ss_hot_low, IREF x1.2 | met, extracted core |
| gain_2g44_low: S21 at 2.44 GHz, after trim | >= 10 dB | 11.74 dB | ss_hot_low, IREF x1.2 | met, extracted core |
| gain_spread_db: spread of S21 at 2.44 GHz, after trim | <= 3 dB | 1.36 dB | the five corners and IREF | met, extracted core |
| gain_spread_untrimmed_db: the same at reset code 8 (printed) | none | 4.01 dB | the five corners and IREF | printed |
| s11_band: S11 over the band, after trim | <= -8 dB | -12.37 dB | ss_hot, IREF x1.0 | met, extracted core |
| nf_band: noise figure over the band, after trim | <= 4.5 dB | 3.28 dB | ss_hot, IREF x1.2 | met, extracted core |
| mu_stability: mu over 0.1-20 GHz, module and bare core | >= 1 | 1.050 | ss_hot, IREF x1.2 | met, extracted core |
| dac_monotonic: least DAC step, 30 mismatch samples | >= 0 uA | 156 uA | tt, sample 24 | met, extracted core |
| idd_typical: supply current after trim | <= 11 mA | 5.52 mA | tt, IREF x0.8 | met, extracted core |
| trim_cover: trimmed current from 5.5 mA | <= 3 % | 1.48 % | tt, IREF x1.2 | met, extracted core |
| model_gain: model against transistors at 2.44 GHz | <= 0.5 dB | 0.048 dB | ff_cold | met, model against extracted core |
| function_typical: transient gain, -30 dBm tone | >= 10 dB | 11.82 dB | tt, IREF x1.2 | met, extracted core |
| function: the same at every corner | >= 10 dB | 11.01 dB | ss_hot_low, IREF x1.2 | met, extracted core |
| loop_margin: stage-2 loop phase margin | >= 45 deg | 61.0 deg | ss_cold | met, extracted core |
| startup: settling after EN rises | <= 10 us | 3.93 us | ss_cold, IREF x0.8 | met, extracted core |
| s11_band_stretch (stretch) | <= -12 dB | -12.37 dB | ss_hot, IREF x1.0 | met, extracted core |
| nf_typical_stretch (stretch) | <= 3 dB | 2.64 dB | tt, IREF x1.2 | met, extracted core |

The project adds rows of its own for cases found in design review:

| row | limit | worst value | where | status |
|---|---|---|---|---|
| gate_q: fitted Q_BP at the board side of the RFIN pad | <= 4.5 | 4.42 | ss_hot | met, extracted core |
| load_compensation_drive: Vgs of stage 1's compensation device | >= 1.5 V | 1.62 V | ss_hot | met, extracted core |
| trim_cover_mismatch: trim over 30 mismatch samples | <= 3 % | 2.17 % | tt, IREF x1.2, sample 13 | met, extracted core |
| iref_pin_voltage: IREF pin voltage at IREF x1.2, reset code | <= 0.9 V | 0.748 V | ss_cold | met, extracted core |
| loop_margin_budget: stage-2 loop phase margin against the plan's worst-corner budget, which keeps room for an attenuator at G | >= 55 deg | 61.0 deg | ss_cold | met, extracted core |

At tt with nominal IREF the trim picks code 6, where S21 at 2.44 GHz is 12.71 dB, NF at 2.44
GHz 2.58 dB and S11 over the band -13.59 dB. Drawing lna_fb cost about 0.7 dB of S21 against
its schematic, and it took mu from about 1.13 to 1.05 (`doc/note_lna_fb_layout.rst`).
Redrawing stage 2's gain device with narrow fingers for its gate poly cost another 1.15 dB of
the worst S21 over the band, from 12.65 to 11.50 dB, since narrow fingers carry a higher Vth in
the kit's models, and gave the stage-2 loop 2 to 3 degrees (`doc/note_stage2_gate.rst`).

The least mu over 0.1-20 GHz sits at 20 GHz, the top of the row's range, at every corner.
`make stability` swept the same sp deck to 60 GHz at every corner and IREF (`doc/stability.csv`,
run on 2026-12-25 on the circuits of e6f0bdc). mu and mu' stay above 1 everywhere up to
59.6 GHz. The least mu, 1.009 for the module and for the bare core, and the least mu' of the
module, 1.004, are at 59.6 GHz, where S21 is under -50 dB and |S22| is 0.99, so mu follows
1/|S22| as the output turns reactive. The least mu' of the bare core, 1.008, is at 0.1 GHz, the
bottom of the sweep. In the Touchstone files of `make touchstone` (module input to RFOUT,
nominal IREF, every corner) mu falls under the plan's budget of 1.1 only above 12.6 GHz, where
S21 is under -36 dB.

The transient gain sits about 1 dB under the small-signal S21, because the function rows'
-30 dBm tone is close to the input 1 dB compression point (finding L2 in `doc/design_review.rst`).
`make linearity` recorded an input P1dB of -29.31 dBm at tt into the port and the mixer, and
-30.08 dBm at worst (ss_cold into the mixer alone), on the extracted core in its package with
the gate resistance, at the trimmed code (`doc/linearity.csv`, run on 2026-12-25 on the
circuits of e6f0bdc). IIP3 into the mixer alone is -18.90 dBm at tt. The other three IIP3
readings (tt into the port, ss_hot_low into the port and into the mixer alone) failed and stand
in the record as failed: at -50 dBm a tone the IM3 products lie 66 to 67 dB below the tones,
past the 60 dB that the transient resolves, and from -45 dBm to the next level the IM3 slope
reads 3.34 to 3.43, outside the 2.7 to 3.3 that a clean intercept needs
(`doc/note_iip3_accuracy.rst`). On the
circuits of 20a1e9f the same target had measured all four. Five budgets of the plan
are not met, though no limit rests on them. The worst S21 over the band is 11.50 dB against
the 12 dB worst-corner budget, since the stage-2 redraw. The bias block draws about 0.28 mA
against 0.2 mA (lna_bias's own bench, extracted, at tt). Settling after EN takes up to 3.93 us
against the 3 us budget. mu reads 1.050 at worst against the 1.1 budget, as above. The trim range is tight
at its ends: without mismatch ff_cold at IREF x1.2 trims to code 1 and ss_hot at IREF x0.8 to
code 13, and the 30 mismatch samples at tt use codes 0 to 14 (trim_cover_mismatch,
`doc/note_trim_range.rst`).

## Drawn blocks

Each drawn block has a Magic script in `layout/`, its own configuration of kind analog in
`signoff/`, and a bench that holds the block alone, loaded by a model of its next stage. The
figures come from one `signoff run` of each configuration on 2026-12-25, on commit e6f0bdc, at
tt, ss_cold (1.62 V, -20 C, res and cap high) and ff_cold (1.98 V, -20 C, res and cap low), on
the extracted netlist. The pictures are made by `make pictures`.

| block | size (um) | drc, lvs, pex | own row | worst value |
|---|---|---|---|---|
| lna_cascode | 182.9 x 194.4 | pass | gate_q: Q_BP of the stage alone at the board side of the pad, with M1's and M2's gate resistance, <= 4.5 | 4.24 (ss_cold) |
| lna_fb | 118.4 x 50.0 | pass | stage2_gain: V(OUT)/V(IN) at 2.44 GHz into the port and the mixer, fed from a model of stage 1's load, >= -9.2 dB | -8.86 dB (tt) |
| lna_bias | 79.0 x 64.7 | pass | load2_current_ratio: stage-2 load current per IBIAS, 21.6-26.4 | 22.16 (ss_cold) |
| lna_trimdac | 71.1 x 41.5 | pass | dac_step: least IBIAS step between codes, >= 1.04 uA | 1.93 uA (ss_cold) |

| lna_cascode | lna_fb | lna_bias | lna_trimdac |
|---|---|---|---|
| ![lna_cascode](doc/layout_lna_cascode.png) | ![lna_fb](doc/layout_lna_fb.png) | ![lna_bias](doc/layout_lna_bias.png) | ![lna_trimdac](doc/layout_lna_trimdac.png) |

lna_cascode holds M1 (two rows of 60 fingers of 2.5 um, their sources on one LS bus between
the rows) in a VSSRF guard ring over the substrate-cut marker, M2 above it in a VSS ring of
its own, the six Cblk units in a column on the RFIN edge, Rg, the load's de-Q and its triode
compensation device, the supply decap, and two parts added on the extracted cell: a 20 kohm
bleed that gives RFIN a DC level behind the module's series C
(`doc/note_rfin_bleed.rst`), and a 48 ohm, 105 fF damping from RFIN to VSSRF that keeps the
input's real part positive up to 20 GHz (`doc/note_input_stability.rst`). The bleed, the
damping and M1's ring return on VSSRF rather than VSS, so that the load current's bounce on the
package's downbonds stays out of the gate loop (`doc/note_package_return.rst`). lna_fb holds Cc
on its left edge with its bottom plate on IN, the gain device (25 fingers of 1.6 um, for its
gate poly, `doc/note_stage2_gate.rst`) with Rf above its right end, the p-channel
load in its n-well over the drain bus that joins Co's three units, and OUT on Co's bottom plates
at the right edge (`doc/note_lna_fb_layout.rst`). lna_trimdac holds its 57 units in one
common-centroid array with a ring of dummies: 24 reference units, 17 base units, the 15 leg
units and one spare (`doc/note_trim_range.rst`). lna_bias holds the p-channel mirror interdigitated in one row with end
dummies. The extraction is capacitance only, so wiring resistance is not simulated. The gate poly's
resistance of M1 and M2 is put in by `kudlna.gate_resistance` (see Gate resistance below).

## The macro

`layout/kudlna_macro.tcl` reads the four blocks' GDS and places them in a macro of 325.38 x
198.40 um (64,555 um2). lna_cascode is placed on the left with its coil pins on the bottom edge.
lna_fb, lna_bias (upside down, so that VBP and EN face lna_fb) and lna_trimdac are stacked on
the right. Two met5 stripes in the channel between the columns carry VSS and VDD. The nets
between blocks run on met3 risers and met2 stubs beside them, LD reaches lna_fb over
lna_cascode on met5, and FB is tied to G over lna_fb's top edge. The macro keeps lna_cascode's
two grounds: VSSRF ties the substrate inside M1's ring, which the substrate-cut marker sets
apart, and every other substrate tap is on VSS. Magic writes the LEF abstract beside the GDS
(`lef write -hide`), with each pin's direction and use. The pins, as `python3 -m kudlna.lef build/layout/kudlna_macro.lef`
reads them from that LEF:

| pin | direction | use | layer | x1, y1 - x2, y2 (um) | edge |
|---|---|---|---|---|---|
| VDD | inout | power | met5 | 191.00, 0.00 - 195.00, 36.91 | bottom |
| VSS | inout | ground | met5 | 185.00, 0.00 - 189.00, 10.41 | bottom |
| VSSRF | inout | ground | met2 | 36.00, 0.00 - 39.00, 4.69 | bottom |
| RFIN | input | analog | met3 | 0.00, 10.00 - 1.00, 20.00 | left |
| RFOUT | output | analog | met3 | 324.38, 10.00 - 325.38, 20.00 | right |
| LS | inout | analog | met3 | 40.00, 0.00 - 69.09, 10.85 | bottom |
| LD | inout | analog | met3 | 76.00, 0.00 - 84.00, 25.74 | bottom |
| IREF | input | analog | met1 | 277.74, 174.22 - 278.06, 198.40 | top |
| EN | input | signal | met3 | 199.40, 151.16 - 199.80, 198.40 | top |
| TRIM3 | input | signal | met3 | 200.40, 150.56 - 200.80, 198.40 | top |
| TRIM2 | input | signal | met3 | 201.40, 149.97 - 201.80, 198.40 | top |
| TRIM1 | input | signal | met3 | 202.40, 149.37 - 202.80, 198.40 | top |
| TRIM0 | input | signal | met3 | 203.40, 148.76 - 203.80, 198.40 | top |

![kudlna_macro](doc/layout_kudlna_macro.png)

`signoff/kudlna_macro.toml` judges the macro on its own. Its schematic, `cells/kudlna_macro.sp`,
holds the four leaves with FB tied to G. drc, lvs, pex and lef pass on the flat macro, and its
one row, macro_gain_db, is S21 at 2.44 GHz of the extracted macro with the coils, the module
network and the package, at the code that the production trim picks on the macro itself, with
the gate resistance of M1, M2 and stage 2's gain device (`kudlna.macrobench`). It runs at tt,
ss_cold, ff_cold and ss_hot_low, the leaves' worst corner, at IREF x0.8, x1.0 and x1.2. The
planted fault macro_vbc_stub draws lna_bias's VBC stub at the VB1 pin's height, and lvs
catches it.

From one `signoff run signoff/kudlna_macro.toml` on 2026-12-25, on commit e6f0bdc (SIGNOFF
PASS), on the flat extracted macro, beside the least S21 at 2.44 GHz of the leaves, each
extracted on its own and joined by kudlna_core, from `signoff run signoff/kudlna.toml` on the
same commit (trim codes in brackets):

| corner | IREF x0.8 | IREF x1.0 | IREF x1.2 | leaves, least over IREF |
|---|---|---|---|---|
| tt | 12.79 (12) | 12.73 (6) | 12.67 (2) | 12.65 |
| ss_cold | 13.14 (13) | 13.14 (7) | 13.14 (3) | 13.10 |
| ff_cold | 12.51 (10) | 12.61 (5) | 12.49 (1) | 12.50 |
| ss_hot_low | 11.77 (13) | 11.75 (7) | 11.75 (3) | 11.74 |

The limit is 10 dB. The macro's least, 11.75 dB at ss_hot_low and IREF x1.2, lies 0.02 dB
above the leaves' 11.74 dB there.

`signoff/kudlna.toml` still lists the four leaves with their layouts, so that the loop bench can
open the FB-G tie. The wire loads that kudlna_core puts on the nets between blocks now take the
values that the macro's extraction adds to its leaves' own (`make wireload`, which runs `signoff
extract` on the macro and on each leaf and `kudlna.wireload`). Before the macro was drawn they
were estimates:

| net | estimate before (fF) | macro's extraction (fF), now in kudlna_core |
|---|---|---|
| IBIAS | 30 | 30.7 |
| VB1 | 40 | 30.9 |
| VBC | 40 | 13.7 |
| VBP | 40 | 1.5 |
| LD | 25 | 18.3 |
| EN | none | 25.0 |
| G (the FB-G strap) | 15, inside the schematic lna_fb | 0 (-0.1) |

VB1 runs along lna_cascode's top edge and IBIAS over lna_trimdac, EN runs the length of the channel, and
VBP is a short drop from lna_bias to lna_fb. The extraction is capacitance only. RFIN and RFOUT
keep their estimates of 20 fF for the wiring to the pad and to the mixer outside the macro.

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V; VSS is the ground of the load, the bias and stage 2, bonded down to the exposed pad |
| VSSRF | ground | ground of the input (the pad's ESD, the bleed, the damping and M1's substrate ring), bonded on its own beside LS |
| RFIN | RF input | DC-blocked on chip and held at 0 V by 20 kohm; to the module network through the pad |
| RFOUT | RF output | DC-blocked on chip; to the mixer input |
| IREF | current input | 50 uA into the pin. The +-20 % is the spread between parts that the trim at 27 C and 1.8 V takes out, and IREF must then hold its trimmed value over supply and temperature, because the gain follows it. The pin sits at 0.748 V at most (iref_pin_voltage, ss_cold at IREF x1.2), under the 0.9 V that the reference source is given |
| EN | digital input | 1 turns the amplifier on; CMOS levels at VDD |
| TRIM3..TRIM0 | digital inputs | trim code, TRIM3 the MSB; reset code 8; 5.5 mA falls near code 6 at nominal IREF (tt) |
| LS, LD | coil pins | the degeneration coil from LS to the module ground, and the load coil from LD to VDD, both off the macro |

The RFIN pad in the benches holds the pad's ESD diodes (kit diodes to VDD and VSSRF) beside
0.12 pF of metal, behind a 1 nH bond wire. The pins' places on the macro's edges are in the
LEF table under The macro. The IP has no logic. EN and TRIM are static pins
decoded by transistor switches inside lna_trimdac and lna_bias, so the logic parts of the
specification (the self-checking bench, the Icarus reset test, the OpenROAD flow and the logic
fault) do not apply.

## Package

Every figure here and in the datasheet holds with the amplifier in the package that
`benches/fixture.sp` models, and every bench holds it. The 50 ohm source, the module network and
the degeneration coil return to the module ground, and the chip's VSS reaches that ground only
through the downbonds.

| part | model |
|---|---|
| RFIN bond wire | 1 nH, 0.1 ohm |
| RFIN pad | 0.12 pF of metal and the kit's ESD diodes of 20 um^2 to VDD and to VSSRF |
| VDD bond wire | 1 nH, 0.1 ohm from the board's supply |
| VSS return | the exposed pad's downbonds in parallel, 0.1 nH and 0.03 ohm (`l_return`, `r_return`) |
| VSSRF return | one downbond of its own beside LS, four times that (0.4 nH, 0.12 ohm) |
| degeneration coil | 1.2 nH, Q 12, from LS to the module ground |
| mixer input | 250 fF // 2 kohm on the chip's VSS, where port 2 of the S-parameter benches sits |

The return's figure is a nominal one for several downbonds in parallel. `make crossings` runs
the sp and trimmed benches at every corner and IREF with the return at zero and at twice that
figure, and `doc/crossings.rst` records the worst S11 over the band after trim as -14.97 dB with
no return and -10.31 dB with twice the return (ss_hot), against the -10 dB budget, in its sixth
round (run on 2026-12-25 on commit e6f0bdc).

## Gate resistance

The kit's nfet_01v8 has no gate resistance and the extraction is capacitance only, so the gate
poly of M1 and M2 would be missing from every figure. `kudlna.gate_resistance` computes it from
the drawing. At L 0.15 um the kit's generator contacts the fingers of a multi-finger gate at the
top and the bottom in turn, so each finger is a poly line fed from one end and adds Rsh W / 3L
and one poly contact. The sheet and contact figures come from the extract section of the kit's
Magic technology file at the corner's resistor setting (48.2 ohm/sq and 152 ohm at typical).

| device | drawn | typical | res high | res low |
|---|---|---|---|---|
| M1 | 120 fingers of 2.5 um, L 0.15 um | 3.50 ohm | 4.68 ohm | 2.39 ohm |
| M2 | 40 fingers of 5 um, L 0.15 um | 17.19 ohm | 21.80 ohm | 13.02 ohm |
| stage 2's gain device (xmn in lna_fb) | 25 fingers of 1.6 um, L 0.15 um | 12.94 ohm | 18.02 ohm | 8.08 ohm |

The same module rewrites the netlist that signoff hands a command bench. Each configuration
names the devices that its netlist must hold in `[vars] gates`, each by the cell that holds
its fingers and a net on their source or drain, and its command benches take that list as
`--gates $gates`:

| configuration | gates |
|---|---|
| `signoff/kudlna.toml` (and the records of the Makefile) | M1 by LS and M2 by LD in lna_cascode, stage 2 by its drain D in lna_fb |
| `signoff/lna_cascode.toml` | M1 and M2, since its netlist holds lna_cascode alone |
| `signoff/kudlna_macro.toml` | all three in the flat macro, stage 2 by its flat drain net xfb_d |

The fingers found have their gates moved to a new net behind one resistor of the drawing's
value. A device not found is an error, never a skip. The result is read back before use:
the count and width of the fingers must equal the nf and w of the device in its schematic
(xm1, xm2, xmn), and no finger of that size may stay on the old gate net. The RF benches all
run as commands through it (sp, noise, rf_tran, gate, trimmed, trim_mm and model in
`signoff/kudlna.toml`, cascode_alone in `signoff/lna_cascode.toml`, macro in
`signoff/kudlna_macro.toml`, and the touchstone, linearity and stability records), so S21, S11,
NF, mu, the transient gain, the gate fit and the network, and model_gain all hold with it. The start-up, DAC and loop benches, and lna_bias's and
lna_trimdac's and lna_fb's own benches, are plain decks and run without it. M1 was 60 fingers of 5 um until
the gate resistance was counted, 11.5 ohm at typical, which cost 0.43 dB of NF at tt
(`doc/note_gate_resistance.rst`). Stage 2's gain device was 8 fingers of 5 um, 86 ohm at
typical. Its narrower fingers carry a higher Vth in the kit's models, and the redraw cost
1.15 dB of the worst S21 over the band (`doc/note_stage2_gate.rst`).

## Noise by block

The noise and trimmed benches print the share of the output noise at 2.44 GHz that each block
gives (`kudlna.noise_shares`). The noise deck writes ngspice's noise plot to a raw file, and the
device totals in it (each MOSFET's, resistor's and diode's total beside its own sources) are
sorted by explicit rules on their place in the netlist, in order, with no remainder. A vector
that no rule takes, a bucket left empty or a sum more than 1 away from 100% fails the bench.
From the trimmed bench of the same run on e6f0bdc, on the extracted core:

| block | tt, IREF x1.0 (%) | ss_hot, IREF x1.2, greatest NF (%) |
|---|---|---|
| 50 ohm source | 56.05 | 53.05 |
| module network, inductors | 8.33 | 7.88 |
| module network, capacitors | 0.84 | 0.80 |
| RFIN bond wire and ESD diodes | 0.24 | 0.22 |
| ground returns and VDD feed | 0.07 | 0.08 |
| IREF source and pin drivers | 0.00 | 0.00 |
| stage 1, MOSFETs | 13.40 | 17.44 |
| M1's gate poly | 2.06 | 2.46 |
| M2's gate poly | 0.58 | 0.81 |
| stage 2's gate poly | 0.40 | 0.38 |
| stage 1, resistors | 5.18 | 6.02 |
| LS coil | 0.84 | 0.82 |
| LD coil | 0.22 | 0.26 |
| stage 2, MOSFETs | 10.46 | 8.66 |
| Rf | 1.22 | 1.03 |
| bias and DAC | 0.11 | 0.09 |

The shares take the source at the corner's temperature, as ngspice's output noise does. The
noise figure swaps the source's own noise for that at 290 K.

## Using it

Two commands do everything on a fresh machine with the SKY130 PDK, ngspice, Magic, netgen,
KLayout and signoff:

```
make            # main job: the Python packages if one is missing, the four layouts and the
                # macro with its LEF, gate simulations at tt, ss_hot, ff_cold on the extracted
                # blocks, then the match synthesis into build/match/
make test       # pytest, then signoff run on each configuration in signoff/, then the pending list
```

When the packages of `pyproject.toml` all import with the `python3` found on PATH, both use
it. Otherwise make installs them from PyPI into a virtual environment of the project's own,
`.venv`, which `make clean` keeps, and runs every Python step and every signoff call with
`.venv/bin` first on PATH. This is the case on Debian's own python3, which refuses `pip install`. The command
benches call a bare `python3`, so signoff run by hand needs that PATH too:

```
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/kudlna.toml sp --corner tt
```

`.ci/run` passed that way on a clean clone of 644f72e, with
`PATH=/usr/local/bin:/bin:/usr/bin` (where python3 is Debian's 3.13), an empty HOME and CI=true:
make built `.venv`, pytest passed 530 tests and all six configurations ended SIGNOFF PASS, in
13 min 41 s on 8 cores. Debian's python3 makes a venv only with the python3-venv package. The build needs `PDK_ROOT`
for Magic's rc file, and `make pictures` and `make datasheet` need `PYTHON_EXE` (below).
`.ci/run` checks for the system tools first, installs python3-venv where `python3` has no
ensurepip, then runs both. `make match`
copies the synthesised network to `module/match.sp`, which must be done and committed whenever
anything that the gate bench simulates changes (the gate bench holds the whole amplifier),
since a [[rebuilt]] entry holds the committed file to the built one.
`make pictures` renders the layout pictures in `doc/` with `$PYTHON_EXE` (a Python with the
klayout module), `make crossings` reruns the crossing record of `doc/crossings.rst`, and `make
wireload` prints the wiring that the macro adds between blocks beside kudlna_core's loads.

Four more targets run outside CI, each on the extracted netlists at the trimmed code:

| target | what it writes |
|---|---|
| `make touchstone` | `build/touchstone/kudlna_CORNER.s2p` for every corner (not committed) |
| `make linearity` | input P1dB and IIP3 at 2.44 GHz into `doc/linearity.csv` (committed, with its command and date) |
| `make stability` | the least mu and mu' of the module and of the bare core from 0.1 to 60 GHz at every corner and IREF, each with its frequency, S21 and \|S22\|, into `doc/stability.csv` (committed, with its command and date) |
| `make datasheet` | `doc/datasheet.md` and its plots, from the last `signoff run signoff/kudlna.toml` and the model's parameters in that run |

`make touchstone` ran on 2026-12-25 on the circuits of e6f0bdc, with the package at its nominal
return and the gate resistance of M1, M2 and stage 2's gain device, and wrote the five files,
each of 150 points (0.1-19.95 GHz at 40 a decade, and 2.36-2.5 GHz in 2.5 MHz steps), with S21
at 2.44 GHz from 11.74 dB (ss_hot_low) to 13.10 dB (ss_cold) on the extracted core.

## The model and the production trim

`kudlna.model` gives S21, S11 and the noise figure against frequency, supply, temperature and
trim code as a chain of two-ports: the module network, the bond wire, stage 1, stage 2 with the
coupling through the shared VDD node beside it, and the mixer model. Its parameters are fitted at
every corner by the command bench `model` to block runs on the extracted netlists
(`benches/model_blocks.sp`), and each gets a law in bias current, temperature and supply from three
more runs a step away. The bench then compares the model's S21 at 2.44 GHz with the whole amplifier
at the trimmed code, which is the row model_gain. `doc/model.rst` gives the equations, and
`doc/note_model_supply.rst` the coupling that the first cut missed.

The production trim (`kudlna.trim`) is a binary search for the first code whose supply current
reaches 5.5 mA, which has then measured both neighbours of the crossing and takes the nearer. It
needs at most 5 supply-current measurements for the 16 codes, where the first cut measured all
16. It relies on the DAC being monotonic (dac_monotonic) and stops with an error when the codes
that it measured are not.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench
at every corner, holds each figure to the locked limits in `signoff/kudlna.limits.toml`, checks
each drawn block's DRC, LVS and extraction in its own configuration, and plants the faults in
`tests/faults/`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Until
then, every row or part that is not done stands in `signoff/pending`, which `make test` prints.

| fault | slip | caught by |
|---|---|---|
| dac_msb_row | the DAC array's last row typed with its leg-2 and leg-3 units swapped | dac_monotonic |
| stage2_rf_narrow | the stage-2 feedback resistor drawn at 0.35 um instead of 1.41 um in lna_fb's script | loop_margin_budget (46.2 deg at ss_hot with it; the locked 45 deg row no longer catches it since the stage-2 redraw, `doc/note_stage2_gate.rst`) |
| load_coil_loss | the load coil's series R typed as 185.2 ohm instead of 18.52 ohm (Q 1.2), which the model keeps at Q 12 | model_gain |
| trimdac_msb_unit | one MSB unit of the DAC array typed as a leg-2 unit | lvs of lna_trimdac |
| macro_vbc_stub | lna_bias's VBC stub drawn at the VB1 pin's height in the macro's script | lvs of kudlna_macro |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `kudlna.sp` is the top (kudlna_core, kudlna, and kudlna_macro_top for the macro's bench), `kudlna_macro.sp` the macro's schematic |
| layout/ | one Magic script a drawn block and one for the macro, run by `make layout` into build/layout/ |
| module/ | the off-chip match network, generated by `kudlna.match` |
| benches/ | ngspice decks: sp, noise, rf_tran, startup, dac, loop, gate, trim, the model's block runs, P1dB and IIP3, the macro's S-parameters, the fixture, and one deck a drawn block; the RF decks run through `kudlna.deck` |
| kudlna/ | Python: Fano-Chebyshev equations and Norton (fano), module parts, rounding and netlist (match), gate fit (gate), gate poly resistance and the netlist rewrite (gate_resistance), plain decks as command benches (deck), S-parameters and mu (rf), trim search (trim), trimmed bench (trimmed), small-signal model (model) and its bench (modelbench), the macro's bench (macrobench), its wiring between blocks (wireload) and its LEF (lef), Touchstone files (touchstone), P1dB and IIP3 (linearity), mu and mu' to 60 GHz (stability), the noise's shares by block (noise_shares), datasheet (the page in datasheet, with datasheet_inputs, datasheet_tables, datasheet_plots and layout_size), layout pictures (layout_png) |
| signoff/ | configurations, locked limits copy, pending list |
| tests/ | pytest, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet and its plots, the model, design review table, crossing, linearity and stability records, notes on each design failure, layout pictures |

The match synthesis follows T. R. Apel, "GaAs FET Amplifier and MMIC Design Techniques",
sections 8.3 and 8.4, and the stability factors and the input damping follow "Microwave
Amplifiers" (encyclopedia article), section Stability.
