Crossings of the ranges
=======================

The four locked corners pair slow silicon with low supply and fast silicon with high supply,
and move the passives with the transistors. The crossings below pair them the other way. Each
block's shortest bench and the trimmed bench were run once at each crossing, outside CI, by
``make crossings`` (see the Makefile), at iref_scale 0.8, 1.0 and 1.2. The mismatch samples are
off in these runs (``--samples 0``). Up to the fourth round every run simulates the extracted
lna_cascode, lna_bias and lna_trimdac and the schematic of lna_fb, and from the fifth all four
blocks extracted, with the module network committed at the time.

.. list-table::
   :header-rows: 1

   * - Crossing
     - How it is reached
   * - ss, -20 C, 1.98 V, res and cap high
     - ``signoff sim signoff/kudlna.toml BENCH --corner ss_cold --at vdd=1.98``
   * - ff, 85 C, 1.62 V, res and cap high
     - corner ff_hot_high in ``build/crossings/ff_hot_high.toml``
   * - ss, -20 C, 1.62 V, res and cap low
     - corner ss_cold_low in ``build/crossings/ss_cold_low.toml``
   * - ss, 85 C, 1.62 V, res and cap low
     - corner ss_hot_low, which the first round made the fifth corner of
       ``signoff/kudlna.toml``

The benches are gate (lna_cascode), dac (lna_trimdac), startup (lna_bias), loop (lna_fb) and
trimmed (the whole amplifier after the production trim). Each figure is the worst over the
three reference currents.

First round
-----------

Run on 2026-12-24 on commit 9792179 (Rg 100 kohm, Cs 5 x 5 um).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Q_BP
     - DAC step (uA)
     - settle (us)
     - PM (deg)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - mu min
     - tran gain (dB)
     - trim error (%)
   * - ss, -20 C, 1.98 V
     - 3.32
     - 148
     - 9.09
     - 57.6
     - 15.10
     - -16.19
     - 1.89
     - 1.100
     - 14.35
     - 1.65
   * - ff, 85 C, 1.62 V, high
     - 3.45
     - 141
     - 9.47
     - 64.6
     - 12.12
     - -14.87
     - 2.83
     - 1.104
     - 11.57
     - 1.09
   * - ss, -20 C, low
     - 3.42
     - 135
     - 5.50
     - 62.8
     - 13.74
     - -15.92
     - 2.02
     - **-1.066**
     - 12.92
     - 1.65
   * - ss, 85 C, low
     - 3.57
     - 144
     - 5.62
     - 62.3
     - 13.74
     - -15.79
     - 2.72
     - **-1.113**
     - 12.97
     - 1.65

Two things failed or came close, and the fix of the first cost noise:

- mu fell to -1.07 and -1.11 with res and cap low. The core's input resistance went negative
  near 17 GHz (-0.03 ohm), because Cs, the 5 x 5 um MIM of the input damping, is smaller there.
  Cs went to 7 x 7 um, and the sp bench then gave mu 1.114 at ss, -20 C, low and 1.113 at ss,
  85 C, low (``doc/note_input_stability.rst``).
- Start-up took 9.1 us at ss, -20 C, 1.98 V and 9.5 us at ff, 85 C, high, against the 10 us
  limit. Rg of 100 kohm with the 11 pF of Cblk settles slowly. Rg went to 30 kohm, and the
  startup bench at ss_hot then gave 3.7 us on the schematic.
- With one 96 ohm Rs and the 7 um Cs, the full run gave 2.48 dB of NF at tt and 3.07 dB at
  ss_hot, about 0.3 dB more than with the 5 um Cs. Two Rs in
  parallel halve its conductance in band and keep about 4 mS near 17 GHz (second round).

Second round
------------

Run on 2026-12-24 on commit 346d104 (Rg 30 kohm, Rs two 96 ohm resistors in parallel, Cs
7 x 7 um), with ss, 85 C, low now the fifth corner of ``signoff/kudlna.toml``. Every figure is
within its row's limit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Q_BP
     - DAC step (uA)
     - settle (us)
     - PM (deg)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - mu min
     - tran gain (dB)
     - trim error (%)
   * - ss, -20 C, 1.98 V
     - 3.50
     - 155
     - 3.85
     - 57.6
     - 14.87
     - -15.40
     - 2.04
     - 1.104
     - 14.19
     - 1.65
   * - ff, 85 C, 1.62 V, high
     - 3.61
     - 145
     - 3.97
     - 64.6
     - 11.91
     - -13.99
     - 3.02
     - 1.105
     - 11.39
     - 1.09
   * - ss, -20 C, low
     - 3.59
     - 135
     - 2.41
     - 62.8
     - 13.58
     - -15.03
     - 2.13
     - 1.116
     - 12.80
     - 1.65
   * - ss, 85 C, low
     - 3.73
     - 144
     - 2.42
     - 62.3
     - 13.59
     - -14.99
     - 2.85
     - 1.115
     - 12.85
     - 1.65

ss, 85 C, low is kept as a row through the fifth corner, so every locked row holds it in CI.
ss, -20 C, low was mended by the same change and is not kept as a row, because signoff takes
five corners at most; its mu (1.116) lies within 0.002 of the fifth corner's. The lowest gain of
the crossings is at ff, 85 C, 1.62 V with res and cap high: 11.9 dB of S21 and 11.4 dB in the
transient, 1.9 dB and 1.4 dB above the 10 dB limit. Its cause has not been analysed; it is
listed here and not kept as a row.

Third round: the package
------------------------

Run on 2026-12-24 on commit 9c14924, the first with the package's ground return in every bench
(0.1 nH and 0.03 ohm from the chip's VSS, VSSRF on a downbond of its own, and the network
regenerated with it). ``make crossings`` now also runs the sp and trimmed benches at all five
corners and three reference currents with the return at zero and at twice its nominal figure.
The four crossings of supply, temperature and passives first, at the nominal return:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Q_BP
     - DAC step (uA)
     - settle (us)
     - PM (deg)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - mu min
     - tran gain (dB)
     - trim error (%)
   * - ss, -20 C, 1.98 V
     - 4.21
     - 155
     - 3.89
     - 57.6
     - 15.06
     - -13.82
     - 2.09
     - 1.105
     - 14.33
     - 1.69
   * - ff, 85 C, 1.62 V, high
     - 4.25
     - 145
     - 4.01
     - 64.6
     - 12.05
     - -12.64
     - 3.08
     - 1.105
     - 11.51
     - 1.06
   * - ss, -20 C, low
     - 4.25
     - 135
     - 2.41
     - 62.8
     - 13.81
     - -13.86
     - 2.15
     - 1.117
     - 12.96
     - 1.69
   * - ss, 85 C, low
     - 4.43
     - 144
     - 2.43
     - 62.3
     - 13.83
     - -13.58
     - 2.88
     - 1.116
     - 13.03
     - 1.69

Every figure is within its row's limit. The return raises the gate's Q_BP by about 0.7, and
ss, 85 C, low at IREF x0.8 reaches 4.43 against the gate_q row's 4.5. The gate_q row of
``signoff/kudlna.toml`` runs at nominal IREF only, where that corner gives 4.22.

The return's crossings, after the production trim. Each figure is the worst over IREF x0.8,
x1.0 and x1.2, which is x0.8 for S11 everywhere except ff_cold, where it is x1.0 with no return
and at the nominal return. The nominal column is ``signoff run signoff/kudlna.toml`` on the
same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 max, no return (dB)
     - S11 max, nominal (dB)
     - S11 max, twice (dB)
     - S21 min, no return (dB)
     - S21 min, nominal (dB)
     - S21 min, twice (dB)
   * - tt
     - -17.02
     - -14.14
     - -11.86
     - 13.94
     - 14.13
     - 14.23
   * - ss_hot
     - -16.06
     - -12.99
     - **-10.65**
     - 14.81
     - 15.00
     - 15.09
   * - ss_cold
     - -16.53
     - -13.49
     - -11.13
     - 14.68
     - 14.86
     - 14.94
   * - ff_cold
     - -15.55
     - -14.53
     - -13.11
     - 13.98
     - 14.20
     - 14.32
   * - ss_hot_low
     - -16.18
     - -13.58
     - -11.48
     - 13.61
     - 13.83
     - 13.98

S11 over the band holds the -10 dB budget at twice the return, by 0.65 dB at ss_hot with IREF
x0.8, the worst case as the review found it. The worst noise figure is 2.89, 2.92 and 2.99 dB
(ss_hot) and mu stays at 1.106 or more at all three returns. No case missed, so none is kept
as a row. The return's own figure is not a corner of ``signoff/kudlna.toml``; its nominal value
is in every bench, and this record holds the other two.

Fourth round: M1's gate resistance
----------------------------------

Run on 2026-12-24 on commit 46123ef, the first with M1 as 120 fingers of 2.5 um, its replica and
the feed of 12 fingers in lna_bias, M1's and M2's gate resistance in every RF bench, and the
network regenerated with them. The four crossings first, at the nominal return:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Q_BP
     - DAC step (uA)
     - settle (us)
     - PM (deg)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - mu min
     - tran gain (dB)
     - trim error (%)
   * - ss, -20 C, 1.98 V
     - 4.32
     - 163
     - 3.79
     - 57.6
     - 14.45
     - -13.03
     - 2.29
     - 1.104
     - 13.72
     - 0.74
   * - ff, 85 C, 1.62 V, high
     - 3.97
     - 156
     - 4.01
     - 64.6
     - 12.14
     - -13.25
     - 3.23
     - 1.105
     - 11.59
     - 1.19
   * - ss, -20 C, low
     - 4.43
     - 140
     - 2.35
     - 62.8
     - 13.10
     - -12.88
     - 2.32
     - 1.116
     - 12.27
     - 0.74
   * - ss, 85 C, low
     - **4.57**
     - 150
     - 2.38
     - 62.3
     - 13.16
     - -12.55
     - 3.08
     - 1.115
     - 12.37
     - 0.74

The gate's Q_BP at code 6 reaches 4.57 at ss, 85 C, low with IREF x0.8, above the 4.5 that the
gate_q row holds at nominal IREF (4.39 at that corner). At code 6 and IREF x0.8 M1 carries a fifth
less current than in use, since the trim picks code 12 there, so this Q_BP is not the input that
the network sees. The same corner and IREF after the trim gives S11 -12.55 dB over the band, and
every trimmed figure at every crossing is within its row's limit. We keep the case here rather
than as a row, because gate_q is defined at code 6.

The return's crossings, after the production trim, each figure the worst over IREF x0.8, x1.0 and
x1.2. The nominal column is ``signoff run signoff/kudlna.toml`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 max, no return (dB)
     - S11 max, nominal (dB)
     - S11 max, twice (dB)
     - S21 min, no return (dB)
     - S21 min, nominal (dB)
     - S21 min, twice (dB)
   * - tt
     - -16.08
     - -13.51
     - -11.45
     - 13.31
     - 13.48
     - 13.57
   * - ss_hot
     - -14.70
     - -12.12
     - **-10.08**
     - 14.14
     - 14.29
     - 14.35
   * - ss_cold
     - -15.15
     - -12.57
     - -10.52
     - 13.96
     - 14.10
     - 14.14
   * - ff_cold
     - -16.10
     - -14.47
     - -12.79
     - 13.49
     - 13.68
     - 13.79
   * - ss_hot_low
     - -14.82
     - -12.55
     - -10.71
     - 12.96
     - 13.16
     - 13.28

S11 over the band still holds the -10 dB budget at twice the return, now by 0.08 dB at ss_hot.
Against the third round, the gate resistance and the regenerated network took 0.6 dB (twice the
return) to 0.9 dB (nominal) of S11 margin at ss_hot. The worst noise figure is 3.17, 3.20 and 3.26 dB (ss_hot) at the three returns,
and mu stays at 1.105 or more. No case after the trim missed.

Fifth round: lna_fb drawn and the macro's wire loads
----------------------------------------------------

Run on 2026-12-25 on the tree of 619423c, whose circuits are those of 20a1e9f: lna_fb simulated
from its layout, the DAC's base leg at 17 units, and kudlna_core's loads between blocks from
the macro's extraction. The four crossings first, at the nominal return:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Q_BP
     - DAC step (uA)
     - settle (us)
     - PM (deg)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - mu min
     - tran gain (dB)
     - trim error (%)
   * - ss, -20 C, 1.98 V
     - 4.33
     - 164
     - 3.81
     - 58.7
     - 14.00
     - -13.04
     - 2.29
     - 1.052
     - 13.27
     - 0.91
   * - ff, 85 C, 1.62 V, high
     - 4.01
     - 157
     - 4.01
     - 65.6
     - 11.72
     - -13.26
     - 3.24
     - 1.054
     - 11.19
     - 1.19
   * - ss, -20 C, low
     - 4.46
     - 140
     - 2.36
     - 63.8
     - 12.66
     - -12.90
     - 2.33
     - 1.054
     - 11.83
     - 0.91
   * - ss, 85 C, low
     - **4.60**
     - 151
     - 2.38
     - 63.3
     - 12.70
     - -12.58
     - 3.09
     - 1.053
     - 11.91
     - 0.91

Q_BP at code 6 reaches 4.60 at ss, 85 C, low with IREF x0.8 (4.57 in the fourth round). As
before, that is not the input that the network sees, since the trim picks code 13 there, and the
trimmed S11 at that corner is -12.58 dB. With the base leg one unit smaller, code 6 now carries
about 4% less current than it did, which accounts for most of the rise. The gate_q row at
nominal IREF reads 4.44 (ss_hot).

The return's crossings, after the production trim, each figure the worst over IREF x0.8, x1.0 and
x1.2. The nominal column is ``signoff run signoff/kudlna.toml`` on 20a1e9f.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 max, no return (dB)
     - S11 max, nominal (dB)
     - S11 max, twice (dB)
     - S21 min, no return (dB)
     - S21 min, nominal (dB)
     - S21 min, twice (dB)
   * - tt
     - -16.16
     - -13.52
     - -11.42
     - 12.90
     - 13.05
     - 13.12
   * - ss_hot
     - -14.80
     - -12.12
     - **-10.05**
     - 13.69
     - 13.82
     - 13.86
   * - ss_cold
     - -15.23
     - -12.57
     - -10.49
     - 13.53
     - 13.65
     - 13.68
   * - ff_cold
     - -16.13
     - -14.49
     - -12.78
     - 13.07
     - 13.26
     - 13.36
   * - ss_hot_low
     - -14.89
     - -12.58
     - -10.70
     - 12.52
     - 12.70
     - 12.80

S11 over the band holds the -10 dB budget at twice the return by 0.05 dB (ss_hot, IREF x0.8).
The worst noise figure is 3.17, 3.20 and 3.27 dB (ss_hot) at the three returns. mu is 1.049 at
worst with no return and 1.050 at twice the return (ss_hot, IREF x1.2), against 1.105 in the
fourth round: the drawn lna_fb lowers it at 20 GHz (``doc/note_lna_fb_layout.rst``). No case
after the trim missed a row's limit.

Sixth round: stage 2 redrawn with its gate poly
-----------------------------------------------

Run on 2026-12-25 on commit e6f0bdc: stage 2's gain device redrawn as 25 fingers of 1.6 um, its
gate poly in every RF bench beside M1's and M2's, and the network regenerated from the new gate
fit (a 10 pF module share). The four crossings first, at the nominal return:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Q_BP
     - DAC step (uA)
     - settle (us)
     - PM (deg)
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - mu min
     - tran gain (dB)
     - trim error (%)
   * - ss, -20 C, 1.98 V
     - 4.32
     - 164
     - 3.88
     - 60.5
     - 13.21
     - -13.07
     - 2.35
     - 1.052
     - 12.66
     - 0.95
   * - ff, 85 C, 1.62 V, high
     - 4.00
     - 157
     - 4.11
     - 61.2
     - 12.06
     - -13.72
     - 3.21
     - 1.052
     - 11.45
     - 1.12
   * - ss, -20 C, low
     - 4.44
     - 140
     - 2.41
     - 65.6
     - 11.80
     - -12.80
     - 2.39
     - 1.054
     - 11.17
     - 0.95
   * - ss, 85 C, low
     - **4.58**
     - 151
     - 2.43
     - 66.0
     - 11.50
     - -12.59
     - 3.19
     - 1.053
     - 11.01
     - 0.95

Q_BP at code 6 reaches 4.58 at ss, 85 C, low with IREF x0.8, where the trim picks code 13, as in
the fifth round (4.60). The gate_q row at nominal IREF reads 4.42 (ss_hot). Against the fifth
round the least S21 fell by 0.8 to 1.2 dB at three crossings, the cost of the narrow fingers'
gm (``doc/note_stage2_gate.rst``), and rose by 0.3 dB at ff, 85 C, 1.62 V, high. The loop's
margin rose by 2 to 3 degrees at the same three and fell from 65.6 to 61.2 degrees at that
one. No row's limit was missed after the trim.

The return's crossings, after the production trim, each figure the worst over IREF x0.8, x1.0 and
x1.2. The nominal column is ``signoff run signoff/kudlna.toml`` on e6f0bdc.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 max, no return (dB)
     - S11 max, nominal (dB)
     - S11 max, twice (dB)
     - S21 min, no return (dB)
     - S21 min, nominal (dB)
     - S21 min, twice (dB)
   * - tt
     - -15.92
     - -13.58
     - -11.60
     - 12.23
     - 12.40
     - 12.48
   * - ss_hot
     - -14.97
     - -12.37
     - -10.31
     - 12.52
     - 12.67
     - 12.71
   * - ss_cold
     - -15.22
     - -12.73
     - -10.71
     - 12.70
     - 12.83
     - 12.87
   * - ff_cold
     - -15.35
     - -14.17
     - -12.75
     - 12.07
     - 12.26
     - 12.37
   * - ss_hot_low
     - -14.68
     - -12.59
     - -10.83
     - 11.31
     - 11.50
     - 11.61

S11 over the band holds the -10 dB budget at twice the return by 0.31 dB (ss_hot, IREF x0.8 to
x1.2), against 0.05 dB in the fifth round. At ss_hot S11 is 0.17 to 0.26 dB lower than in the
fifth round at each of the three returns. The worst noise figure is 3.25, 3.28 and 3.34 dB (ss_hot) at the three returns. mu is
1.050 at worst with no return and 1.051 at twice the return (ss_hot, IREF x1.2). No case after
the trim missed a row's limit.
