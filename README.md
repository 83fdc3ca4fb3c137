# kudlna

kudlna is a trimmed low-noise amplifier hard macro for 2.36-2.5 GHz in SKY130, made for the
receiver of a wearable patient monitor's body-area radio. A cascode stage with inductive source
degeneration drives a resistive shunt-feedback second stage, which is loaded by the mixer input.
A bias mirror sets both stages from a reference current, and a 4-bit DAC on that reference trims
the supply current to 5.5 mA in production. The input match is an off-chip Fano-Chebyshev
band-pass network on the module, synthesised by `kudlna.match` from the gate impedance of the
extracted first stage. A capacitive Norton transformer in that network turns the module's share
of the gate's series C (9 pF in the network that `make match` made on 46123ef, with the
package and M1's gate resistance) and brings Fano's source level of about 29 ohm to 50 ohm (`doc/note_match_norton.rst`).
The first stage, the bias mirror and the trim DAC are drawn in Magic; the second stage is still
a schematic.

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
2026-12-24, on commit 46123ef. Its verdict is SIGNOFF PASS; the one row open in
`signoff/pending` is the project's own, lna_fb's layout, under which signoff judges nothing.
`doc/datasheet.md` is generated from the same run. Every row
simulates the extracted layouts of lna_cascode, lna_bias and lna_trimdac (capacitance only)
and the schematic of lna_fb with its estimated wire loads, so the status column says
"extracted core". Every bench holds the amplifier in its package (see Package below), with the
ground return at its nominal 0.1 nH and 0.03 ohm, and every RF bench holds M1's and M2's gate
resistance (see Gate resistance below). "After trim" rows use the code that the production trim picks at 27 C and
1.8 V, over the corners tt, ss_hot, ss_cold, ff_cold and ss_hot_low (ss, 1.62 V, 85 C, res and
cap low, a crossing kept as a fifth corner) and IREF x0.8, x1.0, x1.2.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| gain_band: S21 over 2.36-2.5 GHz, after trim | >= 10 dB | 13.16 dB | ss_hot_low, IREF x1.2 | met, extracted core |
| gain_2g44_low: S21 at 2.44 GHz, after trim | >= 10 dB | 13.38 dB | ss_hot_low, IREF x1.2 | met, extracted core |
| gain_spread_db: spread of S21 at 2.44 GHz, after trim | <= 3 dB | 1.18 dB | over all | met, extracted core |
| gain_spread_untrimmed_db: the same at reset code 8 (printed) | none | 3.76 dB | over all | printed |
| s11_band: S11 over the band, after trim | <= -8 dB | -12.12 dB | ss_hot, IREF x1.0 | met, extracted core |
| nf_band: noise figure over the band, after trim | <= 4.5 dB | 3.20 dB | ss_hot, IREF x1.0 | met, extracted core |
| mu_stability: mu over 0.1-20 GHz, module and bare core | >= 1 | 1.106 | tt, IREF x1.0 | met, extracted core |
| dac_monotonic: least DAC step, 30 mismatch samples | >= 0 uA | 171 uA | tt, sample 24 | met, extracted core |
| idd_typical: supply current after trim | <= 11 mA | 5.52 mA | tt, IREF x0.8 | met, extracted core |
| trim_cover: trimmed current from 5.5 mA | <= 3 % | 1.47 % | tt, IREF x1.2 | met, extracted core |
| model_gain: model against transistors at 2.44 GHz | <= 0.5 dB | 0.048 dB | ff_cold | met, model against extracted core |
| function_typical: transient gain, -30 dBm tone | >= 10 dB | 12.72 dB | tt, IREF x1.2 | met, extracted core |
| function: the same at every corner | >= 10 dB | 12.37 dB | ss_hot_low, IREF x1.0 | met, extracted core |
| loop_margin: stage-2 loop phase margin | >= 45 deg | 57.5 deg | ss_hot | met, extracted core |
| startup: settling after EN rises | <= 10 us | 3.83 us | ss_cold, IREF x0.8 | met, extracted core |
| s11_band_stretch (stretch) | <= -12 dB | -12.12 dB | ss_hot, IREF x1.0 | met, extracted core |
| nf_typical_stretch (stretch) | <= 3 dB | 2.58 dB | tt, IREF x1.2 | met, extracted core |

The project adds rows of its own for cases found in design review:

| row | limit | worst value | where | status |
|---|---|---|---|---|
| gate_q: fitted Q_BP at the board side of the RFIN pad | <= 4.5 | 4.42 | ss_hot | met, extracted core |
| load_compensation_drive: Vgs of stage 1's compensation device | >= 1.5 V | 1.62 V | ss_hot | met, extracted core |
| trim_cover_mismatch: trim over 30 mismatch samples | <= 3 % | 2.95 % | tt, IREF x1.2, sample 29 | met, extracted core |

The transient gain sits about 1 dB under the small-signal S21, because the function rows'
-30 dBm tone is at the input 1 dB compression point (finding L2 in `doc/design_review.rst`).
`make linearity` recorded an input P1dB of -30.03 dBm at tt into the port and the mixer, and
-30.82 dBm at worst (ss_hot into the port, and ss_cold into the mixer alone), on the extracted
core in its package with the gate resistance, at the trimmed code (`doc/linearity.csv`, commit
46123ef). IIP3 is -19.70 dBm at tt into the port, -20.00 dBm at tt into the mixer alone, and
-20.29 dBm at worst (ss_hot_low into the mixer alone). Every figure of that record was measured
(the intercept is taken as `doc/note_iip3_accuracy.rst` describes). Three budgets of the plan
are not met, though no limit rests on them. The bias block draws about 0.28 mA against 0.2 mA
(lna_bias's own bench, extracted, at tt). Settling after EN takes up to 3.8 us against the
3 us budget. The trim range is tight at its ends, since ff_cold at IREF x1.2 trims to code 0
and ss_hot at IREF x0.8 to code 12, and with mismatch one sample at tt and IREF x1.2 sits on
the bottom code (trim_cover_mismatch, `doc/note_gate_resistance.rst`).

## Drawn blocks

Each drawn block has a Magic script in `layout/`, its own configuration of kind analog in
`signoff/`, and a bench that holds the block alone, loaded by a model of its next stage. The
figures come from one `signoff run` of each configuration on 2026-12-24, on commit 46123ef, at
tt, ss_cold (1.62 V, -20 C, res and cap high) and ff_cold (1.98 V, -20 C, res and cap low), on
the extracted netlist. The pictures are made by `make pictures`.

| block | size (um) | drc, lvs, pex | own row | worst value |
|---|---|---|---|---|
| lna_cascode | 182.9 x 194.4 | pass | gate_q: Q_BP of the stage alone at the board side of the pad, with M1's and M2's gate resistance, <= 4.5 | 4.21 (ss_cold) |
| lna_bias | 79.0 x 64.7 | pass | load2_current_ratio: stage-2 load current per IBIAS, 20.7-27.3 | 22.16 (ss_cold) |
| lna_trimdac | 71.1 x 41.5 | pass | dac_step: least IBIAS step between codes, >= 1.04 uA | 1.93 uA (ss_cold) |

| lna_cascode | lna_bias | lna_trimdac |
|---|---|---|
| ![lna_cascode](doc/layout_lna_cascode.png) | ![lna_bias](doc/layout_lna_bias.png) | ![lna_trimdac](doc/layout_lna_trimdac.png) |

lna_cascode holds M1 (two rows of 60 fingers of 2.5 um, their sources on one LS bus between
the rows) in a VSSRF guard ring over the substrate-cut marker, M2 above it in a VSS ring of
its own, the six Cblk units in a column on the RFIN edge, Rg, the load's de-Q and its triode
compensation device, the supply decap, and two parts added on the extracted cell: a 20 kohm
bleed that gives RFIN a DC level behind the module's series C
(`doc/note_rfin_bleed.rst`), and a 48 ohm, 105 fF damping from RFIN to VSSRF that keeps the
input's real part positive up to 20 GHz (`doc/note_input_stability.rst`). The bleed, the
damping and M1's ring return on VSSRF rather than VSS, so that the load current's bounce on the
package's downbonds stays out of the gate loop (`doc/note_package_return.rst`). lna_trimdac holds its 57 units in one common-centroid array
with a ring of dummies. lna_bias holds the p-channel mirror interdigitated in one row with end
dummies. The extraction is capacitance only, so wiring resistance is not simulated. The gate poly's
resistance of M1 and M2 is put in by `kudlna.gate_resistance` (see Gate resistance below).

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V; VSS is the ground of the load, the bias and stage 2, bonded down to the exposed pad |
| VSSRF | ground | ground of the input (the pad's ESD, the bleed, the damping and M1's substrate ring), bonded on its own beside LS |
| RFIN | RF input | DC-blocked on chip and held at 0 V by 20 kohm; to the module network through the pad |
| RFOUT | RF output | DC-blocked on chip; to the mixer input |
| IREF | current input | 50 uA into the pin, +-20 %; the pin stays below 0.9 V |
| EN | digital input | 1 turns the amplifier on; CMOS levels at VDD |
| TRIM3..TRIM0 | digital inputs | trim code, TRIM3 the MSB; reset code 8; 5.5 mA falls near code 5 at nominal IREF (tt) |

The RFIN pad in the benches holds the pad's ESD diodes (kit diodes to VDD and VSSRF) beside
0.12 pF of metal, behind a 1 nH bond wire. The IP has no logic. EN and TRIM are static pins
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
figure, and `doc/crossings.rst` records the worst S11 over the band after trim as -14.70 dB with
no return and -10.08 dB with twice the return (ss_hot), on commit 46123ef.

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

The same module rewrites the netlist that signoff hands a command bench. The fingers of
lna_cascode with a source or drain on LS (M1) or on LD (M2) have their gates moved to a new net
behind one resistor of that value, and the result is read back before use. The RF benches all
run as commands through it (sp, noise, rf_tran, gate, trimmed, trim_mm and model in
`signoff/kudlna.toml`, cascode_alone in `signoff/lna_cascode.toml`, and the touchstone and
linearity records), so S21, S11, NF, mu, the transient gain, the gate fit and the network, and
model_gain all hold with it. The start-up, DAC and loop benches, and lna_bias's and
lna_trimdac's own benches, are plain decks and run without it. M1 was 60 fingers of 5 um until
the gate resistance was counted, 11.5 ohm at typical, which cost 0.43 dB of NF at tt
(`doc/note_gate_resistance.rst`).

## Using it

Two commands do everything on a fresh machine with the SKY130 PDK, ngspice, Magic, netgen,
KLayout and signoff:

```
make            # main job: the Python packages if one is missing, the three layouts, gate
                # simulations at tt, ss_hot, ff_cold on the extracted lna_cascode, then the
                # match synthesis into build/match/
make test       # pytest, then signoff run on each configuration in signoff/, then the pending list
```

Both install the packages of `pyproject.toml` from PyPI when one of them does not import.
`.ci/run` checks for the system tools first, then runs both. `make match`
copies the synthesised network to `module/match.sp`, which must be done and committed whenever
lna_cascode changes, since a [[rebuilt]] entry holds the committed file to the built one.
`make pictures` renders the layout pictures in `doc/` with `$PYTHON_EXE` (a Python with the
klayout module), and `make crossings` reruns the crossing record of `doc/crossings.rst`.

Three more targets run outside CI, each on the extracted netlists at the trimmed code:

| target | what it writes |
|---|---|
| `make touchstone` | `build/touchstone/kudlna_CORNER.s2p` for every corner (not committed) |
| `make linearity` | input P1dB and IIP3 at 2.44 GHz into `doc/linearity.csv` (committed, with its command and date) |
| `make datasheet` | `doc/datasheet.md` and its plots, from the last `signoff run signoff/kudlna.toml` and the model's parameters in that run |

`make touchstone` ran on 2026-12-24 on commit 46123ef, with the package at its nominal return
and M1's and M2's gate resistance, and wrote the five files, each of 150 points (0.1-19.95 GHz
at 40 a decade, and 2.36-2.5 GHz in 2.5 MHz steps), with S21 at 2.44 GHz from 13.38 dB
(ss_hot_low) to 14.55 dB (ss_hot) on the extracted core.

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
| stage2_rf_narrow | the stage-2 feedback resistor written at 0.35 um instead of 1.41 um | loop_margin |
| load_coil_loss | the load coil's series R typed as 185.2 ohm instead of 18.52 ohm (Q 1.2), which the model keeps at Q 12 | model_gain |
| trimdac_msb_unit | one MSB unit of the DAC array typed as a leg-2 unit | lvs of lna_trimdac |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `kudlna.sp` is the top (kudlna_core and kudlna) |
| layout/ | one Magic script a drawn block, run by `make layout` into build/layout/ |
| module/ | the off-chip match network, generated by `kudlna.match` |
| benches/ | ngspice decks: sp, noise, rf_tran, startup, dac, loop, gate, trim, the model's block runs, P1dB and IIP3, the fixture, and one deck a drawn block; the RF decks run through `kudlna.deck` |
| kudlna/ | Python: Fano-Chebyshev equations and Norton (fano), module parts, rounding and netlist (match), gate fit (gate), gate poly resistance and the netlist rewrite (gate_resistance), plain decks as command benches (deck), S-parameters and mu (rf), trim search (trim), trimmed bench (trimmed), small-signal model (model) and its bench (modelbench), Touchstone files (touchstone), P1dB and IIP3 (linearity), datasheet (the page in datasheet, with datasheet_inputs, datasheet_tables, datasheet_plots and layout_size), layout pictures (layout_png) |
| signoff/ | configurations, locked limits copy, pending list |
| tests/ | pytest, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet and its plots, the model, design review table, crossing and linearity records, notes on each design failure, layout pictures |

The match synthesis follows T. R. Apel, "GaAs FET Amplifier and MMIC Design Techniques",
sections 8.3 and 8.4, and the stability factors and the input damping follow "Microwave
Amplifiers" (encyclopedia article), section Stability.
