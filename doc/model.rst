The small-signal model
======================

``kudlna.model`` gives S21, S11 and the noise figure of the amplifier on its module against
frequency, supply, temperature and trim code. It is a chain of two-ports, each written as an
ABCD matrix with the noise correlation matrix of its input sources (series voltage and shunt
current, single-sided, so a resistor R at temperature T gives 4kTR):

1. the module network, read from ``module/match.sp`` with the part models of ``kudlna.match``
   (inductors of Q 40 with 0.1 pF of winding C, capacitors of Q 200);
2. the RFIN bond wire (1 nH, 0.1 ohm), from the fixture;
3. stage 1, RFIN to LD, with the pad's ESD, the coils and the de-Q;
4. stage 2, LD to RFOUT, with Cc, Co and the RFOUT wire load, and beside it the supply coupling;
5. the mixer model (250 fF beside 2 kohm), noiseless as in the noise bench, into the 50 ohm port.

The blocks' equations
---------------------

Stage 1 is the inductively degenerated stage. RFIN carries the pad, the bleed and the input
damping as ``g_pad + g_pad2 (f / 2.44 GHz)^2 + jw c_pad``, and Cblk (``c_blk``) leads to G1,
where ``c_g1`` holds Cgd's Miller share and the plates' parasitics. The gate loop is

    z_gate = r_gate + 1/(jw c_gs) + (1 + w_t/(jw)) Zs,    Zs = (jw Ls + R_Ls) // c_sb

and the drain current is ``w_t / (jw)`` times the gate current, less the cascode's pole
``1 / (1 + jw tau)``. LD holds the load coil, ``c_load``, the de-Q (``c_q`` in series with ``r_q``,
which is Rq beside Mq in triode) and ``g_out``. Y12 is ``-jw c_rev``. The drain noise is a current
``4 k T g_nd`` between drain and source, and the gate loop's resistors and the real parts at
RFIN and LD are thermal.

Stage 2 is the shunt-feedback stage between G and D,

    Y = [[jw c_g + g_f, -(g_f + jw c_gd)], [g_m - g_f - jw c_gd, g_f + g_d + jw (c_gd + c_d)]]

with Cc (``c_c``) before it and Co (``c_o`` with ``r_o``) after it. Its noise is ``4 k T g_f`` across
the feedback resistor and ``4 k T g_nd2`` at the drain for both devices.

Both stages hang on the chip's VDD node, which the supply bond wire and the decaps (``r_dd``,
``c_dd``) hold. LD's coil current moves that node, and the node reaches RFOUT through stage 2's
p-channel drain and Co, so a parallel two-port from LD to RFOUT carries
``y_x = -y_coil z_vdd jw c_x`` both ways. Its noise is left out.

The package's ground return is shared by both stages and enters in two places. The chip's VSS
reaches the module ground through the exposed pad's downbonds, ``Z_ret = r_return + jw l_return``,
and the supply is held between the board's VDD and the module ground, so the supply's path from
the chip's VDD to its VSS is the bond wire and the return in series:

    z_vdd = (R_feed + jw L_feed + Z_ret) // (r_dd + 1/(jw c_dd))

VSSRF, which carries the pad, the bleed, the damping and M1's body, has a downbond of its own,
``Z_rf = 4 Z_ret`` (one of the four wires that ``Z_ret`` puts in parallel). The pad's admittance
and M1's source junction each reach the module ground through it:

    y_pad' = y_pad / (1 + y_pad Z_rf)
    1/Zs = 1/(jw Ls + R_Ls) + jw c_sb / (1 + jw c_sb Z_rf)

The two branches also share ``Z_rf`` with each other, but the coupling that this adds to the gate
loop is about y_pad y_sb / (1/Z_rf), under a thousandth of the input's conductance, so it is left
out. The return's two figures are the fixture's ``l_return`` and ``r_return``, or the values that
signoff sets for a run (``--at l_return=...``).

The coils keep the Q of 12 at 2.44 GHz that the amplifier is built for (series R = w L / 12),
and their inductances and the wire loads are read from ``cells/kudlna.sp``. The supply current is
``IBIAS (k_stage1 + k_stage2 + k_bias)`` with ``IBIAS = IREF (17 + code) / 24``.

Where the parameters come from
------------------------------

The command bench ``model`` (``python3 -m kudlna.modelbench``) runs at every corner on the
netlists of the run, so on the extracted layouts of the drawn blocks. It first trims as the
trimmed bench does, then runs ``benches/model_blocks.sp``: both stages on one bias chain and one
supply bond wire, each stage port behind 50 ohm, and four ac sweeps from 1.5 to 3.5 GHz with one
port driven at a time, then .noise at LD and at RFOUT. The four drives give the block deck's
4-port Y (``Y = I V^-1``), from which

* stage 1's input part is fitted to Y11 and Y21, and its output part to Y22;
* stage 2 is fitted to its own 2-port Y;
* the supply coupling is fitted to the mean of the cross admittances between LD and RFOUT;
* each stage's drain noise conductance is solved at 2.44 GHz from its output noise, in which it
  is linear;
* the bias ratios come from the supply current of each block and IBIAS at the operating point.

The fits are least squares on relative errors with every parameter at zero or above. They are
fits, so a parameter is the value that the equation needs and not always the device's own (the
stage 1 fit puts Cblk near 3 pF and the pad's C near zero, because the divider between Cblk and
``c_g1`` stands in for the pad). The bench prints the worst relative error of each fit.

The block deck holds the package as every bench does: both stages and the bias chain sit on one
chip VSS, which returns to the module ground through the fixture's ground return, VSSRF returns
through its own downbond, and the degeneration coil returns to the module ground. Port 1 is taken
against the module ground and the other three against the chip's VSS, as the sp bench takes its
port 2.

The deck runs four times: at the corner and trimmed code, four codes away, 58 C hotter (47 C
colder from a hot corner) and 0.18 V off in supply. Each parameter gets a law from these runs, a
power law ``p0 (I/I0)^a (T/T0)^b exp(c (V - V0))`` where it is positive in every run and a linear
one where it is not, with the current following the DAC. The parameters and laws are written to
``params.json`` in the bench's run folder, which ``kudlna.model.load_parameters`` reads.

What the bench prints
---------------------

``gain_error_db`` is the difference between the model's S21 at 2.44 GHz and the transistors' (the
sp bench at the trimmed code), and ``model_gain_db`` the model's figure. It also prints the two
S11 and noise figures, the model's supply current at 27 C and 1.8 V against the trim's
measurement (which checks the laws in temperature and supply from the corners away from 27 C),
``dac_law_ratio`` (the measured IBIAS step over the DAC law's), and ``model_time_ratio``, the
model's evaluation time at the sp bench's 57 band points over that sp run's time.
