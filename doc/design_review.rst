Design review findings
======================

The plan was reviewed before design work, a second reading of the plan added four cases, and
later reviews took the landed design and the plan beyond the specification. This table keeps each finding with its fix and with the test or run that covers it
today. A run named here is a signoff run of ``signoff/kudlna.toml`` unless it says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The module network dissipates about 1.3 dB, not the 0.4 dB first budgeted, so the
       worst-corner noise figure reaches 4.6-4.9 dB.
     - blocks nf_band
     - ``kudlna.fano`` prints the rounded network's dissipation loss and picks order, Q_BP and
       Norton kind for the least loss with S11 in budget. The network's resistors sit at the
       corner temperature in the noise bench.
     - ``tests/test_fano.py`` (lossy ladder against a hand value); row nf_band at every corner.
   * - R2
     - A gate model from gm Ls / Cgs alone ignores Cgd and the coupling capacitor, so Q_BP came
       out 1.5-2 times too low.
     - blocks s11_band
     - The series RLC is fitted to the simulated input impedance (bench ``gate``), pad included.
     - ``tests/test_fano.py`` (series RLC with a shunt C); own row gate_q; the [[rebuilt]] check.
   * - R3
     - Rounding each part to the nearest 0402 value detunes the small resonators by up to 14%.
     - blocks s11_band
     - Coarse part first, partner re-solved and rounded, neighbour sets scored over the tt,
       ss_hot and ff_cold gate models.
     - ``tests/test_fano.py`` (a case where nearest parts miss and the re-solved set meets).
   * - R4
     - A trim range centred on the reset code leaves IREF x0.8 short of 5.5 mA.
     - blocks trim_cover
     - DAC of 24 units with a base of 18 (17 since lna_fb was drawn,
       ``doc/note_trim_range.rst``), 5.5 mA near code 6 at nominal IREF.
     - Row trim_cover at iref_scale 0.8, 1.0, 1.2 at every corner.
   * - R5
     - Gain follows gm in both stages, so the spread is 2.9-3.6 dB against 3 dB.
     - likely blocks gain_spread_db
     - Stage 1's load is set by a triode device gated from VBC beside a res_high_po resistor.
     - Goal gain_spread_db: 1.42 dB after trim on the extracted core with five corners
       (commit 346d104), 1.13 dB on the first landing's schematic with four. The sp bench
       prints each stage's S21 at 2.44 GHz at every corner. On the first landing's schematic,
       at code 8 and nominal IREF, stage 1 ran from 22.4 dB (ff_cold) to 24.8 dB (ss_hot) and
       stage 2 from -6.4 dB to -8.6 dB, so the compensation overshoots in stage 1 and offsets
       stage 2 rather than holding each stage to its budget.
   * - R6
     - A failed meas in the trim search would keep the previous code's current.
     - blocks every trimmed row
     - The trim deck sets the result to -1 before each meas and prints the code beside it.
       ``kudlna.trim`` refuses -1, a negative, a repeated or a missing value.
     - ``tests/test_trim.py`` and ``tests/test_trimmed.py``.
   * - R7
     - A 10 kohm gate bias resistor costs 0.3-0.6 dB of noise figure.
     - costs margin
     - Rg is 30 kohm of res_high_po. It was 90-100 kohm until Cblk grew to 11 pF for the
       Norton, when the supply current took up to 9.5 us to settle. The gate impedance at
       G1 is now about 24 - j80 ohm rather than the case's 43.5 + j244, so 30 kohm costs
       about 0.04 dB.
     - The noise bench on the schematic at tt (``signoff sim signoff/kudlna.toml noise
       --corner tt --schematic``): 2.17 dB with 100 kohm, 2.20 dB with 30 kohm. On the
       extracted cell the devices are renumbered, so the bench no longer prints Rg's share.
   * - R8
     - The loop bench could not open the FB-to-G tie inside ``kudlna``.
     - costs margin
     - ``kudlna_core`` has FB and G as ports and ``kudlna`` ties them.
     - Row loop_margin at every corner.
   * - R9
     - The IBIAS path has about 0.4 V beside the p-channel diode at ss_cold.
     - costs margin
     - Leg switches drop at most 50 mV, DAC units run at low saturation voltage, p-channel
       diode at L 0.15 um.
     - Row trim_cover at ss_cold. The dac bench runs at tt over mismatch in CI, and once at
       ss at -20 C with 1.98 V and with res and cap low in the crossing runs
       (``doc/crossings.rst``), where every step stayed above 130 uA.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RFIN had no pad or bond wire model, so the 0.15 pF pad and clamp would raise the load Q
       by about 1.5 and the match would be made for the wrong load.
     - blocks s11_band
     - Every bench has the RFIN pad, clamp and 1 nH bond wire between the module and the chip,
       and the gate fit includes them. M1 was widened to 300 um and Cblk raised to 4.2 pF to
       hold Q_BP at the board side (see ``doc/note_pad_q.rst``).
     - Own row gate_q (Q_BP at most 4.5 at every corner); row s11_band.
   * - 2
     - mu taken only through the band-pass module hides an unstable core input.
     - blocks mu_stability
     - The sp bench also takes the S-parameters with port 1 on RFIN and no module, and mu_min
       is the smaller of the two.
     - Row mu_stability (mu_min over both), with mu_module_min and mu_core_min printed.
   * - 3
     - A compensation device across the load coil has its gate, drain and source all at VDD,
       so it never conducts.
     - blocks gain_spread_db
     - The de-Q resistor and the triode device are coupled to LD by a MIM capacitor and
       returned to VSS, so the device sees VBC as its gate-source voltage.
     - Own row load_compensation_drive (its Vgs at every corner).
   * - 4
     - The bias mirrors' mismatch is not covered by the trim range's margin, and no bench
       samples it.
     - blocks trim_cover
     - N0 = 18 of 24 units, which leaves about 10% at both ends of the IREF spread. With
       lna_fb drawn the bottom code ran out for one sample, and N0 is now 17
       (``doc/note_trim_range.rst``).
     - Own row trim_cover_mismatch (the trim search over 30 mismatch samples at tt and
       iref_scale 0.8, 1.0, 1.2).

Review of the first landing
---------------------------

A reading of the first landing and of the layout and crossing plan gave seven more cases. The
runs named below are those of ``signoff run`` on each configuration in ``signoff/``, unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The committed network had no Norton, because the inductive Norton to 50 ohm needed a
       67-318 nH shunt inductor for a 36 ohm gate.
     - misses the specification
     - A capacitive Norton turns an off-chip share of the gate's series C (7-10 pF tried),
       with Cblk raised on chip to six 30 um units. ``kudlna.match`` prints N, N_max and every
       part of each candidate (``doc/note_match_norton.rst``).
     - ``tests/test_match.py`` (the committed network holds a Norton section); the
       [[rebuilt]] check; rows s11_band and nf_band on the extracted core.
   * - L2
     - Input P1dB is about -30 dBm at tt, so the function rows' -30 dBm tone sits at the
       1 dB point. The plan put it down to stage 2's 1.2 mA into about 48 ohm, but the record
       gives nearly the same P1dB into the mixer alone, whose swing is 9.4 dB larger, so the
       output swing is not what sets it; where the amplifier compresses was not traced.
     - costs margin (no limit)
     - None within the specification. lna_fb stays a schematic so that it can still change.
     - ``make linearity`` into ``doc/linearity.csv`` (commit abc7808): P1dB -29.65 dBm at tt
       into the port and mixer, -29.82 dBm into the mixer alone, -31.05 dBm at worst
       (ff_cold, mixer alone). IIP3 -19.53 dBm at tt into the mixer alone, failed at tt into
       the port (no clean pair of levels, ``doc/note_iip3_accuracy.rst``).
   * - T1
     - ``apply_norton`` scaled the turned capacitor the wrong way when stepping up, so the
       input impedance came out 1.11-1.17 times the original instead of 1.25.
     - blocks s11_band once used
     - The turned part is scaled as the other parts are.
     - ``tests/test_fano.py``: input impedance equals the ratio times the original's for
       both kinds in both directions, and a hand value of the 7 pF step up. Both fail with the
       old scaling.
   * - T2
     - With a series C on the module, RFIN has no DC path, so .sp and .noise stop and the
       transients fall back to a transient operating point.
     - voids every bench with the network
     - The pad model holds kit ESD diodes to VDD and VSS beside 0.12 pF of metal. The diodes
       alone left RFIN floating on their leakage, and the trim search stalled
       (``doc/note_rfin_bleed.rst``), so lna_cascode has a 20 kohm bleed from RFIN to VSS.
     - Every bench with the network at every corner in ``signoff run signoff/kudlna.toml``.
   * - T3
     - The MIM generator draws at most 30 x 30 um, so Cblk, Cq and Co were clamped and LVS
       would fail.
     - blocks lvs
     - Every MIM is written as the units drawn: Cblk six 30 um units with the bottom plates
       on RFIN, Cq two 22.6 um units, Co three 29 um units.
     - lvs of ``signoff/lna_cascode.toml``; own row gate_q on the extracted cell.
   * - T4
     - Moving the gate to make a Norton practical costs Q_BP or gain.
     - costs margin
     - The gate is left as it is; the Norton turns the module's share of the series C.
       Candidates are judged by their rounded parts.
     - ``make match`` prints every candidate; ``tests/test_match.py``.
   * - T5
     - ``--at`` reaches only supply, temperature and parameters, one name at a time, so the
       crossings of the passives need corners of their own.
     - blocks the crossing runs
     - ``make crossings`` adds one corner a crossing in a configuration of its own under
       ``build/crossings``, and reaches ss at -20 C and 1.98 V through ``--at vdd=1.98``.
     - The runs in ``doc/crossings.rst``.

Review of the built specification and of the split plan
--------------------------------------------------------

Once the specification was built, a reading of the landed design with runs at tt, a review of
the plan beyond it, and a second review after that plan was split found the cases below on the
package and on M1's gate resistance. The same reviews found the cases on the output's clipping
and the low-gain setting (G3, P1, P2, Q4) and the detector (P4, Q5). Those are not built yet,
and get their rows with the work that builds them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Every bench tied the chip's VSS to the bench ground. A 0.2 nH, 0.05 ohm return from the
       chip's VSS to the module ground took S11 from -15.8 to -7.7 dB at tt.
     - blocks s11_band
     - The fixture's package, which every bench uses, returns the chip's VSS to the module
       ground through ``l_return`` and ``r_return`` (nominal 0.1 nH and 0.03 ohm for the exposed
       pad's downbonds in parallel). The gate is fitted with it and the network regenerated.
     - Every row of ``signoff run signoff/kudlna.toml`` with the return at its nominal figure
       (worst S11 after trim -12.99 dB at ss_hot, IREF x0.8).
   * - P3
     - With the degeneration coil on a return of its own, the package still took S11 from
       -15.0 to -8.3 dB at ff_cold with 0.2 nH, since stage 1's load current closes through the
       decap and the downbonds.
     - blocks s11_band at the return's crossings
     - The degeneration coil returns to the module ground at its own pin (MGND of the top). The
       input's ground returns apart from the load's (G5), and the S11 budget holds -10 dB with
       the return at zero and at twice its figure.
     - The return's crossings in ``doc/crossings.rst``: worst S11 after trim -15.55 dB at zero
       and -10.65 dB at twice the return.
   * - G4
     - Over every corner, with the degeneration coil on its own return, S11 was -10.35 dB with
       0.1 nH and -7.43 dB with 0.2 nH, both at ss_hot with IREF x0.8. ff_cold was the least
       sensitive corner.
     - blocks s11_band at twice the return
     - As G1, P3 and G5, with the return's crossings at every corner (Q1).
     - The return's crossings at all five corners and three IREF in ``doc/crossings.rst``.
   * - G5
     - The return reached the gate loop through what RFIN and M1 share with ground (the pad,
       its ESD, the damping, the bleed and the bodies), not through the decap.
     - the planned fix moved the wrong parts
     - lna_cascode has a second ground pin, VSSRF, beside LS, with a downbond of its own. The
       pad's ESD and metal, the bleed, the damping and M1's substrate ring are on it, over the
       substrate-cut marker. M2 keeps its body on VSS in a ring of its own, because its drain
       junction on LD put the output's swing on VSSRF (``doc/note_package_return.rst``).
     - The split runs in ``doc/note_package_return.rst``; lvs of lna_cascode, which holds M1's
       body on VSSRF and M2's on VSS; the return's crossings.
   * - Q1
     - The return's crossings were planned at tt and ff_cold, the two least sensitive corners.
     - hides the case that fails
     - ``make crossings`` runs the sp and trimmed benches at all five corners and three IREF with
       the return at zero and at twice its nominal figure.
     - ``doc/crossings.rst``, third round.
   * - Q2
     - The package with its nominal return moves S21 by up to 1.1 dB and changes the fitted gate,
       so it cannot land alone while the model has no return and [[rebuilt]] holds the old
       network.
     - a commit would fail CI
     - The package landed first with its return at zero, together with VSSRF and the model's
       return elements (commit c75dc80), so that the network kept its parts and only its header
       line was rewritten; the nominal return then came with the regenerated network in one
       commit (9c14924).
     - At c75dc80 ``signoff sim`` at tt: sp S11 at code 8 -15.69 dB against -15.81 dB on
       a6107cb (the redrawn lna_cascode, with no return), S21 at 2.44 GHz 0.02 dB higher;
       trimmed, model, startup, dac, loop and gate with every row met; pytest passed. CI ran
       once, on a clean clone of the last commit of the issue.
   * - G2
     - The kit's nfet_01v8 has no gate resistance and the extraction is capacitance only. M1's
       60 fingers of 5 um, each fed from one end at L 0.15 um, are 11.5 ohm of gate poly. Put in
       front of the extracted fingers at tt, it raised NF at 2.44 GHz from 2.32 to 2.75 dB and
       took 0.43 dB off S21.
     - costs NF and S21 margin in every figure
     - M1 is drawn as 120 fingers of 2.5 um (3.5 ohm at typical). ``kudlna.gate_resistance``
       computes M1's and M2's gate resistance from the drawn fingers and the kit's Magic
       technology file at the corner's resistor setting, and puts it behind their finger gates
       in the netlist of every RF bench (``doc/note_gate_resistance.rst``).
     - ``tests/test_gate_resistance.py`` (the hand values 11.46 and 3.50 ohm, one end against
       two, the kit's figures, the rewrite on a small and on garbled netlists, and the read-back
       that fails where the resistance was dropped); rows nf_band (3.20 dB at worst) and
       gain_band (13.16 dB) at every corner on 46123ef, with the resistance in.
   * - P5
     - The gate resistance reached only the trimmed decks. The gate fit was a plain deck, and
       the model's block runs would have been fitted without it, leaving model_gain 0.04 dB of
       margin once the transistors' S21 carried it.
     - model_gain margin, and a network made for the wrong gate
     - The gate fit, sp, noise and rf_tran became command benches (``kudlna.deck``) through the
       one rewrite, as are trimmed, trim_mm, model and the records. The model's block runs take
       the rewritten netlist and the package, so their fitted stage 1 carries the resistance.
     - model_gain at every corner (0.048 dB at worst, ff_cold, on 46123ef); the [[rebuilt]] check
       on the network made from the gate fit with the resistance.
   * - Q3
     - lna_bias's replica was two of M1's 5 um fingers, while the kit's model bins change
       between 5 and 2.5 um fingers. With M1 and the replica on 2.5 um fingers and the old feed,
       trim_cover_mismatch read 3.90% (tt, IREF x0.8, sample 20 on the top code).
     - breaks the replica's tracking, and with it the trim range
     - The replica is four single 2.5 um fingers (1:30), drawn and extracted as such, and the
       block benches hold it the same way. The feed xprep was retuned from 11 to 12 fingers of
       8 um, because the narrow M1 runs below its replica at a given code.
     - trim_cover at every corner and IREF (1.47% at worst, ends at code 0 for ff_cold at IREF
       x1.2 and code 12 for ss_hot at IREF x0.8); trim_cover_mismatch (2.95%, tt, IREF x1.2,
       sample 29); lvs of lna_bias.

Review of the drawn macro
-------------------------

A reading of the landed macro, with the trimmed benches of a clean-clone sign-off run, found
S1-S7, and a review of the repair plan found V1-V5. S6 (views for an integrator) and S7 (the
model's S11 and NF away from its fitted points) are not built yet and get their rows with that
work. The runs named here were made on commit e6f0bdc unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Stage 2's gain device was 8 fingers of 5 um, each fed from one end: 86 ohm of gate poly
       at typical and 109 ohm at res high, in no netlist. With it put in, NF over the band rose
       by about 0.1 dB at tt and ss_hot.
     - understates NF and overstates S21
     - Redrawn at the same 40 um and L 0.15 um as 25 fingers of 1.6 um, 12.9 ohm at typical and
       18.0 ohm at res high, and put into every RF bench by the rewrite as the site stage2
       (``doc/note_stage2_gate.rst``).
     - Every RF command bench prints stage2_gate_ohm; ``tests/test_gate_resistance.py`` reads
       25 fingers of 1.6 um from the schematic; nf_band (3.28 dB, ss_hot, IREF x1.2) and
       gain_band (11.50 dB, ss_hot_low, IREF x1.2) with it.
   * - S2
     - The noise bench named 58% of the output noise and left the rest in one remainder, so no
       figure said where NF could still be won.
     - hides the noise budget
     - ``kudlna.noise_shares`` sorts the device totals of ngspice's noise plot at 2.44 GHz into
       16 buckets by explicit ordered rules on the subcircuit path, with no remainder.
     - The noise and trimmed benches print noise_share_*_pct at every corner and IREF;
       ``tests/test_noise_shares.py``; the datasheet's noise table at tt and at the worst NF.
   * - S3
     - The least mu (1.050) sat at 19.95 GHz, the top of the sweep, and was still falling.
     - unknown stability above 20 GHz
     - ``make stability`` sweeps the sp deck at the trimmed code to 60 GHz at every corner and
       IREF. The locked row is unchanged.
     - ``doc/stability.csv``: mu and mu' above 1 everywhere up to 59.6 GHz; ``tests/test_stability.py``.
   * - S4
     - On Debian's own python3 (PEP 668) a clean clone's ``make`` stopped at pip.
     - no build on a system Python
     - make builds a virtual environment of its own in ``.venv`` when the packages do not
       import, and puts its bin first on PATH for every Python and signoff step.
     - A clean clone built and passed pytest with ``PATH=/usr/local/bin:/bin:/usr/bin`` and an
       empty HOME (README, Using it), and .ci/run once with that PATH.
   * - S5
     - The macro's row ran at tt, ss_cold and ff_cold at nominal IREF, while the leaves' least
       S21 at 2.44 GHz is at ss_hot_low, IREF x1.2.
     - misses the macro's worst case
     - ``signoff/kudlna_macro.toml`` gains ss_hot_low, and macro_gain_db runs at IREF x0.8,
       x1.0 and x1.2.
     - macro_gain_db at four corners and three IREF (README, The macro).
   * - V1
     - Adding stage 2 to the one list of sites would break lna_cascode's own configuration,
       whose netlist holds no lna_fb, and the read-back took the drawing from the fingers that
       it found, so a missed finger passed.
     - a wrong or missing gate resistance
     - Each configuration names its devices in ``[vars] gates`` (kudlna: m1, m2, stage2 in the
       leaves; lna_cascode: m1 and m2; the macro: all three in its flat netlist). A device not
       found is an error, the count and width are held to the schematic's nf and w, and a
       finger of that size still on the old gate net fails.
     - ``tests/test_gate_resistance.py``: each configuration's sites on its own netlist, the
       kudlna sites on lna_cascode alone, a finger missing, a finger outside the resistor.
   * - V2
     - The gate bench simulates the whole amplifier, so the redrawn lna_fb moves the fitted
       gate, and the Rf fault's patch edits lines that the redraw moves.
     - a network made for the old circuit
     - ``make match`` was rerun and committed with the redraw (10 pF module share, Q_BP 4.43),
       the patch regenerated, and ``make crossings`` rerun (sixth round).
     - The [[rebuilt]] check; the fault stage2_rf_narrow (now on loop_margin_budget);
       ``doc/crossings.rst``.
   * - V3
     - NF at tt from stage 2 would spend the loop margin and the trim range that the low-gain
       setting needs.
     - order of work
     - The NF aim waits until the low-gain setting and the detector stand.
     - Not built yet, by design.
   * - V4
     - Prefix sums of ngspice's noise vectors count each device twice, and a remainder makes
       any sum 100%.
     - a share table that can be fooled
     - Device totals only, checked against their children, no remainder, an unassigned vector
       or empty bucket is an error, and the sum must be within 1 of 100%.
     - ``tests/test_noise_shares.py``: a divider deck with known shares, a vector counted
       twice, one that no rule takes, an empty bucket, a sum off 100%.
   * - V5
     - Without python3-venv, ``python3 -m venv`` leaves a directory with no pip, which a rule
       keyed on the directory would reuse.
     - a broken build that looks built
     - ensurepip is probed first, the venv is built under a temporary name and renamed once
       its packages import, the rule is keyed on a stamp, and .ci/run installs python3-venv
       where ensurepip is missing.
     - A venv left without pip and stamp was rebuilt; a Python without ensurepip stopped with a
       message (both run by hand, outside CI).

Found while building
--------------------

These cases came up in the project's own work on the production trim, the linearity record,
the model and stage 2's redraw, not in a reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A binary search over the codes is right only on a monotonic DAC. A dip between two
       codes that the search never measures picks a code up to one step from the nearest.
     - blocks trim_cover on a non-monotonic part
     - The search stops with an error when the codes that it measured are not strictly
       rising, and dac_monotonic holds the whole curve in a 30-sample mismatch run.
     - ``tests/test_trim.py``: the same code as a full scan on known curves, at most 6
       measurements, five non-monotonic curves fail; trim_cover and trim_cover_mismatch.
   * - B2
     - The first IIP3 reading took its intercept from third-order products more than 60 dB
       below the tones, which move by dB with the transient's time step, while the floor
       read at 2.44 GHz did not show it.
     - gives a wrong IIP3 in the linearity record (no limit)
     - ``clean_intercept`` refuses a level whose IM3 lies more than 60 dB below the tones
       (``doc/note_iip3_accuracy.rst``).
     - ``tests/test_linearity.py``: a cubic with a hundredth of the distortion is refused at
       every level; the time-step copies in the note.
   * - B3
     - Cascading the two stages' fitted 2-port Y left out the coupling through the shared
       VDD node, and the model read 0.23 dB above the transistors at tt.
     - costs model_gain margin
     - The block deck's four drives give the 4-port Y, and the model carries the coupling
       from LD to RFOUT as a parallel two-port fitted to its cross terms
       (``doc/note_model_supply.rst``).
     - model_gain at every corner in ``signoff run signoff/kudlna.toml``; the fault
       load_coil_loss.
   * - B4
     - The narrow fingers that bring stage 2's gate poly down carry a higher Vth in the kit's
       models and less gm at the same 1.2 mA. Against 8 fingers of 5 um, the worst S21 over the
       band fell from 12.65 to 11.50 dB (ss_hot_low, IREF x1.2).
     - spends the 12 dB worst-corner S21 budget
     - The widest fingers that keep the poly under 15 ohm at typical (1.6 um) are drawn, and
       W stays at 40 um to keep the loop margin for the low-gain attenuator
       (``doc/note_stage2_gate.rst``).
     - gain_band and function at every corner; stage2_gain in ``signoff/lna_fb.toml``.
   * - B5
     - With the lower loop gain of the redrawn stage 2, the Rf slip of stage2_rf_narrow left
       46.2 deg at ss_hot, so the locked 45 deg row no longer caught it.
     - a fault that tests nothing
     - The project's own row loop_margin_budget holds the plan's 55 deg budget, which also keeps
       room for an attenuator at G, and the fault is aimed at it.
     - The fault stage2_rf_narrow in ``signoff run signoff/kudlna.toml``.
