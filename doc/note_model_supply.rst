Model: the shared supply node
=============================

The first cut of the model cascaded stage 1's and stage 2's 2-port Y, each fitted to the block
deck, and came out 0.23 dB above the transistors at tt (14.43 against 14.20 dB at 2.44 GHz, trimmed
code 7, run by hand on the extracted netlists of a sign-off run's tt folder). Cascading the
measured 2-port Y directly, without the fits, gave the same 14.43 dB, so the fits were not the
cause.

The block deck holds both stages on one supply bond wire, and its four drives give the full
4-port Y. Its cross terms between LD and RFOUT were about 1.6e-4 S both ways at 2.44 GHz, nearly
equal, as for a passive path. Joining LD to stage 2's input in that 4-port gave 14.197 dB, the
transistors' figure, and dropping the cross terms gave 14.43 dB again. The path is the chip's VDD
node: the load coil returns stage 1's RF current to VDD, which the 1 nH supply bond wire and the
damped decap do not hold at ground, and stage 2's large p-channel load couples VDD to its drain
and so through Co to RFOUT.

The model now carries that path as a parallel two-port from LD to RFOUT, ``-y_coil z_vdd jw c_x``,
with z_vdd the supply bond wire beside a damped decap, fitted to the cross terms. The gain error
at tt fell to 0.02 dB, and below 0.05 dB at ss_hot_low, ss_cold and ff_cold in one
``signoff sim signoff/kudlna.toml model`` each. The fit of the cross terms is the loosest of the
model (14 to 18 % worst over 1.5 to 3.5 GHz), since the decap's fitted R and C stand for every
capacitor on VDD.
