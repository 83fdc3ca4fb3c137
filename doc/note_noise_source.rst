Noise source temperature
========================

What failed
-----------

The noise bench first set the 50 ohm source resistor to 290 K with the instance parameter
``temp=16.85``. A check deck of a lone 50 ohm divider read the source noise as 317 K at a
circuit temperature of 27 C, so the noise figure came out about 0.35 dB high at tt.

Cause
-----

In this ngspice (45, with the hsa compatibility mode that signoff sets) the resistor's
instance ``temp`` acts as an offset from the circuit temperature.

Fix
---

The source resistor runs at the corner's temperature, and the bench replaces its noise by
the 290 K value: F = (Vn_in^2 - 4 k T_source R + 4 k 290 R) / (4 k 290 R), with T_source read
back from the resistor (``@rsrc[temp]``).
