flipsw: the floating common source is pumped far below VSS
==========================================================

What was seen
-------------
Sweep bench at tt, code 0, from VBF = +3 V (the one-shot's shortest pulse, an opening with
some 30 mA left in the inductor; scratch copy of the signoff deck): about 0.8 us after the
opening S stood at -10.0 V, swinging between -10.6 and -9.7 V from one step to the next,
with G tied to it, and the simulator crawled at steps of 2e-11 s. G - LX and LX - S were then
far beyond the 5.5 V gate and 10.5 V drain ratings.

Cause
-----
S floats while the switches are off, and nothing bounded it from below: its only links are
the drain junctions of M1/M2 and MBS, which conduct only when S rises 0.6 V above a drain,
and the p-well/deep n-well junction, reverse biased towards VHIGH. The drains' ringing after
the opening couples S up and down through the drain junction capacitance; each swing up is
clipped by a drain junction, each swing down is kept, so S is pumped down cycle by cycle.

Fix
---
A one-way lower clamp: an n+ diffusion on S in the substrate (XSCL, a gate-off NMOS with
20 um2 of drain junction) conducts once S falls 0.6 V below VSS, so S stays within -0.7 V
and the VSS side of every rating holds; it never pulls S towards VSS from above. The same
code-0 run (scratch copy of the sweep deck, tt, to 3.5 us) then kept S at or above -0.80 V
and LX at or above +0.06 V; G - LX still reached 5.59 V once, so the early-opening case is
not yet within the gate rating. The run took 5 min of CPU for 3.5 us.
