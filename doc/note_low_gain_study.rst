Low-gain setting, a study on the schematics
===========================================

The pin GAIN selects the gain. At 1 the amplifier is today's, and at 0 two switches bring the
swing down so that a -10 dBm tone stays within 1 dB of the small-signal gain. M1 and its bias are
not touched. Each block that switches decodes GAIN with a minimum inverter of its own into the
net LOW, which drives an n-channel switch with its source on VSS. Both switches are off in high
gain and carry no DC current in either setting.

- In lna_cascode, Mlow ties DEQ to VSS, so that Cq (31 ohm at 2.44 GHz) shunts LD. This keeps
  LD's swing within M2's headroom.
- In lna_fb, Cc is now two capacitors in series, Cc1 from IN to MID and Cc2 from MID to G, with
  the same 0.66 pF as before. Mlow grounds MID in low gain. Cc1 then loads LD, MID keeps only a
  fraction of LD's swing, and G sees Cc2 to ground. The loop's pole at G is then set by about
  1.1 pF, where a switched 2.7 pF from G to VSS would set it by about 3.4 pF.

.. list-table::
   :header-rows: 1

   * - Block
     - Instance
     - Device
     - Nodes
     - Reason
   * - lna_cascode
     - xplow, xnlow
     - pfet 0.84/0.15, nfet 0.42/0.15
     - GAIN to LOW
     - sized as lna_bias's EN inverter
   * - lna_cascode
     - xmlow
     - nfet 10/0.15, 2 fingers of 5 um
     - DEQ to VSS, gate LOW
     - 20 um gave no less compression with the 80 um MID switch, and no shunt gave 1.00 dB (table below)
   * - lna_fb
     - xcc1
     - MIM 30 x 30 um, 1.82 pF
     - MID to IN, bottom plate on IN
     - the largest single unit, so that the switch's capacitance at MID costs least
   * - lna_fb
     - xcc2
     - MIM 22.6 x 22.6 um, 1.04 pF
     - G to MID, bottom plate on MID
     - in series with Cc1 gives 0.660 pF, today's Cc (0.659 pF, 18 x 18 um)
   * - lna_fb
     - xplow, xnlow
     - pfet 0.84/0.15, nfet 0.42/0.15
     - GAIN to LOW
     - as in lna_cascode
   * - lna_fb
     - xmlow
     - nfet 80/0.15, 16 fingers of 5 um
     - MID to VSS, gate LOW
     - the narrowest that keeps the compression under 0.75 dB at ss_cold

kudlna and kudlna_core have the pin GAIN after TRIM0. kudlna_macro_top has it too, so that every
bench can drive it, but it reaches nothing there until the drawn macro gets the pin. The fixture's
``gain_pin`` drives GAIN at ``vdd*gain`` through the 1 kohm driver, with ``.param gain=1`` in
every bench, so a run in low gain is ``--at gain=0``.

The study's cells are not in the tree yet, because the drawn lna_cascode and lna_fb do not
hold the switches, and every run on the extracted blocks would stop on the new port. They are in
commit 367a2eb, which this note's merge into the main line records as its second parent
(``git show 367a2eb:cells/lna_fb.sp``), and they come into cells/ with the drawing. "This
branch" below means that commit's line.

Sizing
------

The switches trade their on-resistance against their off capacitance, which the high-gain path
sees. At MID each 20 fF costs 0.16 dB of S21 in high gain, with no effect in low gain or on the
loop (an ideal capacitor from MID to VSS in a scratch copy of lna_fb, tt and ss_cold). The MID
switch's width was therefore set by the -10 dBm compression, and Cc1 was made the larger of the
two, because the loss in high gain goes as the switch's capacitance over Cc1, while the loop in
low gain sees Cc2. The sweeps below ran on parameterised scratch copies of the two blocks on
commit 72e40c9, before the values were written into the cells, with lna_cascode extracted as
described under "Runs".

.. list-table:: MID switch and DEQ switch, Cc1 30 um, Cc2 22.5 or 22.6 um, lna_cascode extracted
   :header-rows: 1

   * - MID switch (um)
     - DEQ switch (um)
     - Corner
     - S21 high gain (dB)
     - S21 low gain (dB)
     - Compression at -10 dBm (dB)
     - Loop in low gain (deg)
   * - 40
     - 20
     - tt
     - 13.30
     - -10.61
     - 0.97
     - 57.6
   * - 60
     - 10
     - ss_cold
     - 13.47
     - -11.83
     - 0.87
     - 55.0
   * - 60
     - 20
     - ss_cold
     - 13.47
     - -13.52
     - 0.82
     - 54.9
   * - 80
     - 10
     - ss_cold
     - 13.37
     - -14.15
     - 0.74
     - 54.8
   * - 80
     - none (0.42 um left in)
     - ss_cold
     - 13.38
     - -11.90
     - 1.00
     - 54.8

The compression has two parts. Stage 1 compresses more as LD is loaded harder (LD's fundamental
fell 0.6 dB below its small-signal value with LD at 172 mV, and not at all with LD at 370 mV in
arrangement A), while stage 2 compresses with the swing at G (0.35 to 0.65 dB at 73 to 78 mV).
Without the DEQ shunt G swung 64 mV and the total reached 1.00 dB, so the DEQ switch stays. With
the 80 um MID switch at tt, 10 and 20 um gave 0.69 and 0.71 dB, and 20 um gave 0.1 dB less S11
margin in low gain, so it is 10 um. The split of Cc was tried three ways at ss_cold with an 80 um
switch.

.. list-table:: Split of Cc, ss_cold, MID switch 80 um, lna_cascode extracted
   :header-rows: 1

   * - Cc1, Cc2 (um)
     - S21 high gain (dB)
     - Compression (dB)
     - Loop in low gain (deg)
   * - 30, 22.5 (22.6 chosen)
     - 13.37
     - 0.74
     - 54.9
   * - 25.5, 25.5 (DEQ 20 um)
     - 13.31
     - 0.64
     - 52.5
   * - 22.5, 30
     - 13.27
     - 0.49
     - 50.4

We keep the largest Cc1 for the loop and for high gain. The smaller Cc1 would buy compression
margin at 2 to 5 degrees of loop.

The DEQ switch's return
-----------------------

The issue asks that the shunts return with stage 1's return rather than on the chip's VSS
downbonds. We tried both. In a trial with a 20 um DEQ switch and no attenuator in lna_fb, with
the return at twice its nominal figure (``--at l_return=2e-10 --at r_return=0.06``), the worst
S11 over the band in low gain at tt, ss_hot and ff_cold was -5.87 dB with the source on VSSRF
and -10.35 dB on VSS (both at ss_hot). The shunt carries the load's current, and on VSSRF that
current bounces on VSSRF's own downbond, which is in the gate loop. The final design keeps both
sources on VSS, with the rest of the load's return. With its 10 um DEQ switch the difference is
smaller, because most of the low-gain current then flows through MID's switch in lna_fb.

.. list-table:: Worst S11 over 2.36-2.5 GHz in low gain, chosen circuit, DEQ switch's source
   :header-rows: 1

   * - Return
     - On VSS (dB)
     - On VSSRF (dB)
     - Worst corner
   * - zero
     - -10.55
     - -10.55
     - ff_cold
   * - nominal (0.1 nH, 0.03 ohm)
     - -10.38
     - -10.45
     - ff_cold
   * - twice
     - -10.08
     - -9.73
     - ff_cold, ss_hot_low

Arrangements compared
---------------------

Arrangement A (commit 8f9a095, run on 7f3ae97, which adds only a noise-share rule for the GAIN
driver) is the architecture's first estimate. It has two 26 x 26 um MIMs (2.74 pF) from G to a
node that an 80 um switch grounds, with Cc left whole. Arrangement B (commit e05d708) is the
split Cc above. Both have the 10 um DEQ switch. The figures are the worst or the
range over the five corners at their trim codes and nominal IREF.

.. list-table::
   :header-rows: 1

   * - Figure
     - A, 2.7 pF at G
     - B, split Cc
   * - S21 in high gain against today, schematic (dB)
     - -0.31 to -0.50
     - -0.06 to -0.25
   * - S21 in high gain against today, lna_cascode extracted (dB)
     - -0.58 to -0.65
     - -0.33 to -0.40
   * - gain step at 2.44 GHz (dB)
     - 22.9 to 24.6
     - 25.5 to 30.7
   * - loop in low gain (deg)
     - 48.9 (ss_cold) to 52.8
     - 54.8 (ss_cold) to 59.8
   * - loop in high gain (deg)
     - 59.5 (ss_cold) to 64.6
     - 60.3 (ss_cold) to 65.6
   * - S11 in low gain, lna_cascode extracted (dB)
     - -10.96 (ff_cold)
     - -10.38 (ff_cold)
   * - compression at -10 dBm, tt and ss_cold, schematic (dB)
     - 0.51, 0.48
     - 0.54, 0.66
   * - compression at -10 dBm, tt and ss_cold, lna_cascode extracted (dB)
     - 0.69, 0.63
     - 0.69, 0.74
   * - LD's swing at -10 dBm (mV)
     - 357 to 381
     - 171 to 196

We pick B. It keeps six more degrees of loop in low gain and costs high gain about 0.25 dB less,
for slightly more compression and 0.6 dB less S11 margin in low gain. With A the loop in low gain
sits 3.9 degrees above the 45 degree row before mismatch and drawing, and LD swings about 0.37 V
of M2's 0.55 V of headroom.

Figures of the chosen circuit
-----------------------------

"Today" is main's circuit. Its all-schematic figures ran on commit 72e40c9 (GAIN pin added,
reaching nothing) and, for NF, on 78fb42c. Its "ext" figures ran with main's extracted
lna_cascode and main's lna_fb schematic. The rest is commit e05d708. Each corner runs at the
code it picks at nominal IREF (tt 6, ss_cold 7, ss_hot 7, ff_cold 5, ss_hot_low 7). "sch" is
every block from its schematic. "ext" is lna_cascode from main's extracted layout with the
schematic's low-gain devices added, and the other blocks from their schematics. S11 is judged on
"ext", because the network in ``module/match.sp`` was fitted to the extracted lna_cascode, so the
all-schematic S11 reads 3 to 6.5 dB worse in both settings. On the schematic the worst S11 is
-7.80 dB in high gain (ff_cold, -7.79 dB on main) and -6.07 dB in low gain (ff_cold).

.. list-table:: High gain, switches off
   :header-rows: 1

   * - Corner
     - S21 2.44 GHz, today / B, sch (dB)
     - S21, today / B, ext (dB)
     - S11 max, today / B, ext (dB)
     - NF max, today / B, sch (dB)
     - NF max, today / B, ext (dB)
     - Loop, today / B, sch (deg)
   * - tt
     - 13.07 / 12.90
     - 13.46 / 13.11
     - -13.41 / -13.86
     - 2.73 / 2.76
     - 2.60 / 2.65
     - 62.9 / 62.7
   * - ss_cold
     - 13.54 / 13.40
     - 13.74 / 13.37
     - -12.48 / -12.88
     - 2.51 / 2.52
     - 2.47 / 2.52
     - 60.4 / 60.3
   * - ss_hot
     - 13.38 / 13.32
     - 13.62 / 13.22
     - -12.05 / -12.58
     - 3.30 / 3.32
     - 3.28 / 3.33
     - 60.7 / 60.6
   * - ff_cold
     - 12.83 / 12.58
     - 13.42 / 13.09
     - -14.10 / -14.33
     - 2.26 / 2.30
     - 2.08 / 2.12
     - 65.7 / 65.5
   * - ss_hot_low
     - 11.99 / 11.87
     - 12.42 / 12.03
     - -12.33 / -12.77
     - 3.30 / 3.33
     - 3.19 / 3.26
     - 65.9 / 65.6

.. list-table:: Low gain
   :header-rows: 1

   * - Corner
     - S21 2.44 GHz, sch / ext (dB)
     - Gain step, sch / ext (dB)
     - S11 max, ext (dB)
     - mu least, 0.1-20 GHz, sch / ext
     - Loop, sch (deg)
     - NF max, ext (dB)
   * - tt
     - -14.84 / -14.43
     - 27.74 / 27.54
     - -11.51
     - 1.155 / 1.137
     - 57.1
     - 21.2
   * - ss_cold
     - -14.20 / -14.14
     - 27.59 / 27.52
     - -11.63
     - 1.163 / 1.143
     - 54.8
     - 20.4
   * - ss_hot
     - -12.92 / -12.96
     - 26.24 / 26.19
     - -11.48
     - 1.164 / 1.143
     - 55.2
     - 20.3
   * - ff_cold
     - -18.16 / -17.29
     - 30.74 / 30.38
     - -10.38
     - 1.142 / 1.130
     - 59.6
     - 23.6
   * - ss_hot_low
     - -13.69 / -13.47
     - 25.56 / 25.50
     - -11.10
     - 1.164 / 1.149
     - 59.8
     - 20.6

mu is the least of the module's and the bare core's. The loop bench gives the same margin with
lna_cascode extracted, to 0.1 degree.

.. list-table:: -10 dBm at 2.44 GHz, one 40 ns transient
   :header-rows: 1

   * - Corner
     - Setting
     - Transient gain, sch / ext (dB)
     - Compression, sch / ext (dB)
     - Supply current, sch (mA)
     - RFOUT, LD, G fundamentals, sch (mV)
   * - tt
     - low
     - -15.38 / -15.12
     - 0.54 / 0.69
     - 7.55
     - 17.0, 190, 46.7
   * - ss_cold
     - low
     - -14.86 / -14.89
     - 0.66 / 0.74
     - 7.12
     - 18.1, 172, 50.0
   * - tt
     - high
     - -6.34
     - 
     - 7.01
     - 48.2, 1466
   * - ss_cold
     - high
     - -6.82
     - 
     - 6.52
     - 45.6, 1547

With no tone the supply current is the same in both settings at every corner (5.461, 4.850,
5.250, 5.886 and 5.250 mA at tt, ss_cold, ss_hot, ff_cold and ss_hot_low). With the -10 dBm
tone M1 rectifies, and low gain draws 7.7% (tt) and 9.2% (ss_cold) more than high gain at the
same tone. In high gain LD swings 1.5 V and falls to 0.48 V at tt, so M2 leaves saturation there.

GAIN stepped low and back high with no tone (tt, ``gain_step_lg`` below) left G, MID, DEQ and D
within 1 mV of their final values 1.8 to 3.3 ns after each edge. VBP and G1 never moved by 1 mV.
MID is at VSS in low gain and is held near it in high gain by the off switch's leakage (the gate's
charge left it at -9.9 mV), so a GAIN step moves no DC level that G must follow. G's DC level
was 0.863 V in both settings.

Runs
----

Every figure comes from ``signoff sim`` with ``--schematic``, ``-j 1`` or ``-j 2``, ``--at
code=N --at iref_scale=1.0`` and ``--at gain=0`` or ``1``, at one corner a command, for example::

    signoff sim build/lowgain/study.toml sp --corner ss_cold --schematic --at code=7 --at iref_scale=1.0 --at gain=0

The configurations and decks were scratch files in ``build/lowgain`` and are not committed.

- ``study.toml`` includes ``signoff/kudlna.toml`` and adds three scratch benches. ``rf_tran_lg``
  is a copy of ``benches/rf_tran.sp`` at 200 mV of EMF with fundamentals at RFOUT, LD and G, run
  through ``kudlna.deck`` so that it carries the gate resistance of M1, M2 and stage 2 as sp and
  noise do. It integrates with Gear, because the default method failed once at ss_cold near 39
  ns. ``idle_lg`` takes the supply current from a 300 ns transient with no RF, as the trim bench
  does, and ``gain_step_lg`` steps GAIN.
- The "ext" figures use a configuration with the same cells and benches, in which lna_cascode's
  schematic is the netlist that ``signoff extract`` wrote from main's layout, with the GAIN port
  and the schematic's three low-gain devices added. Its S21 differs from the all-schematic one
  by up to 0.6 dB.
- The sweeps and the DEQ return trial used parameterised copies of the cells on 72e40c9. The MID
  capacitance estimate used a scratch copy of lna_fb with an ideal capacitor. No ideal element is
  in the committed cells.

The stage-2 row of lna_fb's own configuration (``signoff sim signoff/lna_fb.toml fb_alone
--schematic``) reads -8.51, -8.23 and -7.46 dB at tt, ss_cold and ff_cold on 58fb4b4, against
-8.30, -8.00 and -7.24 dB on main (78fb42c), for a limit of -9.2 dB.

Not run
-------

- Any block from an extraction of the new circuit. The layouts are unchanged, so on this branch
  every run of ``signoff/kudlna.toml`` without ``--schematic`` stops on the GAIN port, and the
  lvs of lna_cascode and lna_fb fails on their port lists.
- IREF x0.8 and x1.2, the trim search itself, mismatch samples and the crossings of supply,
  temperature and passives (the package's return at zero and twice its figure was run for S11).
- Compression at ss_hot, ff_cold and ss_hot_low, IIP3, and the 1 us RF transient through a GAIN
  change.
- The issue's rows, the model in low gain and a planted fault.

For the drawing
---------------

- MID must stay small. Its capacitance is the switch's drain, Cc2's bottom plate and the wiring
  between them, and each 20 fF costs 0.16 dB of S21 in high gain. Cc1's bottom plate stays on
  IN, as Cc's was, and the switch's drain sits under the two capacitors.
- Cc2's bottom plate stays on MID and off G, since G's capacitance sets the loop's pole.
- Both switches' sources and bodies go to VSS. The DEQ switch sits in lna_cascode's VSS
  substrate, outside M1's VSSRF region, with the load's other returns.
- lna_cascode, lna_fb and kudlna_macro get a GAIN pin, the configurations of the two blocks list
  it, and the macro's LEF gains it.
- Today's extracted stage 2 reads -8.86 dB at tt in fb_alone (``doc/note_stage2_gate.rst``).
  If the drawn split Cc loses what
  the schematic does (0.21 dB), it will be near the row's -9.2 dB, so the drawn block should be
  checked there first.
- The worst S11 in low gain (ff_cold) is 0.08 to 0.38 dB inside the -10 dB budget at the
  return's three figures, before extraction.
