# kudlna

kudlna is a trimmed low-noise amplifier hard macro for 2.36-2.5 GHz in SKY130, made for the
receiver of a wearable patient monitor's body-area radio. A cascode stage with inductive source
degeneration drives a resistive shunt-feedback second stage, which is loaded by the mixer input.
A bias mirror sets both stages from a reference current, and a 4-bit DAC on that reference trims
the supply current to 5.5 mA in production. The input match is an off-chip Fano-Chebyshev
band-pass network on the module, synthesised by `kudlna.fano` from the simulated gate impedance.
For the present gate (about 36 ohm and Q_BP 3) the Norton transformer that would bring Fano's
source level to 50 ohm needs a shunt inductor far beyond the 0402 range, so the committed network
has none and its worst S11 carries the small mismatch (`doc/note_match_norton.rst`).

```
 module (off-chip)              pad   kudlna macro, VDD 1.62-1.98 V
 50 ohm  +------------------+  1 nH  +----------------+ LD +------------------+ RFOUT
 source -| Fano-Chebyshev   |--------| lna_cascode    |----| lna_fb           |----> mixer
         | band-pass match  |  RFIN  | Cblk, M1, M2,  |    | Cc, shunt-fb amp |      250 fF // 2 kohm
         | module/match.sp  | 0.15pF | Rg, load de-Q  |    | Co               |
         +------------------+        +--LS-------LD---+    +--G==FB---VBP-----+
                                        |Ls 1.2 nH  |Ld 14.5 nH (Q 12, outside the core)
 IREF -> lna_trimdac -- IBIAS --> lna_bias --VB1--> lna_cascode (M1 gate, through Rg)
 TRIM[3:0], EN ^                   EN ^    --VBC--> lna_cascode (cascode gate, load compensation)
                                           --VBP--> lna_fb (p-channel load)
```

## Results

All figures below come from one `signoff run signoff/kudlna.toml` (signoff 1.6c) of the
schematic with estimated wire loads, on 2026-12-23. No block is drawn yet, so nothing here is
from an extracted layout. The verdict of that run is SIGNOFF OPEN, because the model row and the
layouts are still on the pending list. "After trim" rows use the code that the production trim
picks at 27 C and 1.8 V, over corners tt, ss_hot, ss_cold, ff_cold and IREF x0.8, x1.0, x1.2.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| gain_band: S21 over 2.36-2.5 GHz, after trim | >= 10 dB | 14.84 dB | tt, IREF x0.8 | met |
| gain_2g44_low: S21 at 2.44 GHz, after trim | >= 10 dB | 15.07 dB | tt, IREF x0.8 | met |
| gain_spread_db: spread of S21 at 2.44 GHz, after trim | <= 3 dB | 1.13 dB | over all | met |
| gain_spread_untrimmed_db: the same at reset code 8 (printed) | none | 3.38 dB | over all | printed |
| s11_band: S11 over the band, after trim | <= -8 dB | -15.74 dB | ss_hot, IREF x1.2 | met |
| nf_band: noise figure over the band, after trim | <= 4.5 dB | 2.19 dB | ss_hot, IREF x1.2 | met |
| mu_stability: mu over 0.1-20 GHz, module and bare core | >= 1 | 1.120 | ff_cold, IREF x1.2 | met |
| dac_monotonic: least DAC step, 30 mismatch samples | >= 0 uA | 159 uA | tt, sample 5 | met |
| idd_typical: supply current after trim | <= 11 mA | 5.62 mA | tt, IREF x1.2 | met |
| trim_cover: trimmed current from 5.5 mA | <= 3 % | 2.06 % | ff_cold, IREF x1.2 | met |
| model_gain: model against transistors at 2.44 GHz | <= 0.5 dB | none | | pending (no model yet) |
| function_typical: transient gain, -30 dBm tone | >= 10 dB | 13.92 dB | tt, IREF x0.8 | met |
| function: the same at every corner | >= 10 dB | 13.71 dB | ff_cold, IREF x1.0 | met |
| loop_margin: stage-2 loop phase margin | >= 45 deg | 57.3 deg | ss_hot | met |
| startup: settling after EN rises | <= 10 us | 3.00 us | ss_hot, IREF x0.8 | met |
| s11_band_stretch (stretch) | <= -12 dB | -15.74 dB | ss_hot, IREF x1.2 | met |
| nf_typical_stretch (stretch) | <= 3 dB | 1.87 dB | tt | met |

The project adds rows of its own for cases found in design review:

| row | limit | worst value | where | status |
|---|---|---|---|---|
| gate_q: fitted Q_BP at the board side of the RFIN pad | <= 4.5 | 3.14 | ss_hot | met |
| load_compensation_drive: Vgs of stage 1's compensation device | >= 1.5 V | 1.62 V | ss_hot | met |
| trim_cover_mismatch: trim over 30 mismatch samples | <= 3 % | 2.87 % | tt, IREF x0.8, sample 27 | met |

The transient gain sits about 1.4 dB under the small-signal S21, because stage 2 starts to
compress at a -30 dBm input. Two budgets of the plan are not met, though no limit rests on
them. The bias block draws 0.25 mA against 0.2 mA (operating point of the schematic at tt and
code 6, where the whole amplifier draws 5.36 mA). The trim range is tight at its ends, since
ff_cold at IREF x1.2 trims to code 1 and ss at IREF x0.8 to code 14 in the run above.

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| RFIN | RF input | DC-blocked on chip; to the module network through the pad |
| RFOUT | RF output | DC-blocked on chip; to the mixer input |
| IREF | current input | 50 uA into the pin, +-20 %; the pin stays below 0.9 V |
| EN | digital input | 1 turns the amplifier on; CMOS levels at VDD |
| TRIM3..TRIM0 | digital inputs | trim code, TRIM3 the MSB; reset code 8; 5.5 mA falls near code 6-7 at nominal IREF |

The IP has no logic. EN and TRIM are static pins decoded by transistor switches inside
lna_trimdac and lna_bias, so the logic parts of the specification (the self-checking bench, the
Icarus reset test, the OpenROAD flow and the logic fault) do not apply.

## Using it

Two commands do everything on a fresh machine with the SKY130 PDK, ngspice and signoff:

```
make            # main job: gate simulations at tt, ss_hot, ff_cold, then the match synthesis into build/match/
make test       # pytest, then signoff run on each configuration in signoff/, then the pending list
```

`.ci/run` installs the Python packages and system tools first, then runs both. `make match`
copies the synthesised network to `module/match.sp`, which must be done and committed whenever
lna_cascode changes, since a [[rebuilt]] entry holds the committed file to the built one.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench
at every corner, holds each figure to the locked limits in `signoff/kudlna.limits.toml`, and
plants the faults in `tests/faults/`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. Until then, every row or part that is not done stands in `signoff/pending`, which
`make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `kudlna.sp` is the top (kudlna_core and kudlna) |
| module/ | the off-chip match network, generated by `kudlna.fano` |
| benches/ | ngspice decks: sp, noise, rf_tran, startup, dac, loop, gate, trim, and the fixture |
| kudlna/ | Python: match synthesis (fano), S-parameters and mu (rf), trim search (trim), trimmed bench (trimmed), gate fit (gate) |
| signoff/ | configuration, locked limits copy, pending list |
| tests/ | pytest, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review table and notes on each design failure |

The match synthesis follows T. R. Apel, "GaAs FET Amplifier and MMIC Design Techniques",
sections 8.3 and 8.4, and the stability factors follow "Microwave Amplifiers" (encyclopedia
article), section Stability.
