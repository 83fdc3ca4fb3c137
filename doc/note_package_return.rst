The package's ground return
===========================

What failed
-----------

Every bench used to tie the chip's VSS straight to the bench ground, while the chip's VSS really
reaches the module ground through the exposed pad's downbonds. On the design of commit a6107cb
(design review, finding G4), with the chip's VSS returned through 0.1 nH and 0.03 ohm and the degeneration coil on a return
of its own, the worst S11 over the band went from -14.79 to -10.35 dB (ss_hot, IREF x0.8), and
with 0.2 nH and 0.06 ohm to -7.43 dB, past the specification's -8 dB. S21 rose by 0.3 to 1.1 dB.
The network had been made for an ideal ground, and the S11 budget had no term for the return.

Cause
-----

The load current does not close on the chip. M1's drain current leaves through LS into the
module ground and comes back to the load coil through the downbonds and the supply decap, so
the chip's VSS moves with the output. Everything at the input that was returned to VSS (the
pad's ESD and metal, the bleed, the damping, and the bodies of M1 and M2) then carried that
movement into the gate loop.

What we tried
-------------

The benches now hold the package (``benches/fixture.sp``), and lna_cascode got a second ground
pin, VSSRF, beside LS. VSSRF has a downbond of its own, taken as one of the four wires that the
0.1 nH puts in parallel (0.4 nH, 0.12 ohm). The table gives the worst S11 over the band at code 8
and IREF x0.8 with the network of the time, from ``signoff sim signoff/kudlna.toml sp --schematic``
(every block from its schematic, whose own S11 sits near -10.3 dB at tt without a return, since
the network was fitted to the extracted cell).

.. list-table::
   :header-rows: 1

   * - On VSSRF
     - Return
     - tt (dB)
     - ss_hot (dB)
   * - pad, bleed, damping, bodies of M1 and M2
     - none
     - -10.32
     - -11.25
   * - pad, bleed, damping, bodies of M1 and M2
     - 0.1 nH, 0.03 ohm
     - -9.64
     - -10.09
   * - pad, bleed, damping, body of M1 (M2 on VSS)
     - 0.1 nH, 0.03 ohm
     - -10.26
     - -10.98
   * - pad, bleed, damping (both bodies on VSS)
     - 0.1 nH, 0.03 ohm
     - -10.15
     - -10.90
   * - pad, bleed, damping, body of M1 (M2 on VSS)
     - 0.2 nH, 0.06 ohm
     - -10.18
     - -10.69

The first split, with both bodies on VSSRF in one ring, was drawn and extracted first. On the
extracted cell it was still worse than an ideal VSSRF by 1.5 dB at tt (-12.19 against -13.72 dB
with VSSRF returned with no inductance). M2's drain junction sits on LD, which swings about ten
times RFIN, so with M2's body on VSSRF the output's swing drove VSSRF's own downbond.

Fix
---

M1 sits alone in a VSSRF ring over the substrate-cut marker, with the bleed's and the damping's
ground ends and the pad's ESD on VSSRF. M2 has a VSS ring of its own, and VSS carries the decap,
the de-Q, Cvbc and the rest of the substrate. The gate was fitted again with the package, and
``make match`` regenerated the network (the module's share of the gate C went from 10 to 9 pF).
With the return at its nominal figure, the extracted core after trim gave a worst S11 of
-12.99 dB (ss_hot, IREF x0.8) in ``signoff run signoff/kudlna.toml`` at all five corners on
commit 9c14924. The return still lifts the gate's Q_BP at the board side, from 3.52 at worst
(ss_hot_low, in the run on 806ac8c) to 4.28 (ss_hot), against the gate_q row's 4.5. The return's crossings
at zero and twice its figure are in ``doc/crossings.rst``.
