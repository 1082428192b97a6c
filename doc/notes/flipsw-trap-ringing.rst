flipsw: numerical ringing of LX and VHAR_N at VRECT
===================================================

What was seen
-------------
In the flip bench (tt, width 1.95 us) the run stalled at 2.1 us, when LX and VHAR_N reached
VRECT (3.0 V) during the flip: over the last 150 time points LX, VHAR_N, S and the inductor
node swung between 2.6 and 3.7 V from one step to the next, with steps of 1e-12 s.

Cause
-----
The trapezoidal rule rings on the stiff node cluster that forms when the bridge's P2 and
S_OUT's body diode and the VRECT clamp start to conduct together behind the inductor.

Fix
---
The flip and sweep benches integrate with Gear (.options method=gear). The run then passes
the VRECT crossing and the opening (flip bench at tt: five widths).
