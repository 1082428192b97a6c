flipsw: the bootstrap island overstressed the driver at a late opening
======================================================================

What was seen
-------------
Flip bench at tt, width 2.35 us (a late opening, -9.7 mA in the switches): 3.6 ns after the
opening the driver's tie NMOS (XGN) saw Vgs = N4 - S = 6.19 V and the gate PMOS (XGP)
Vgd = N4 - G = 6.17 V, over the 5.5 V rating (vgs_max = 6.19 V in the run's summary).

Cause
-----
At the opening G falls to S and MBS (gate G) lets BB go, so BB and BT float at the levels
they had with the switches closed (BB = S = 2.5 V, BT = 7.4 V). The late current then pulls
LX to its clamp and S, through M1's drain junction, down to -0.45 V, while BB waited for
MBB, whose gate NOR(D1, D2) held it off for one more RC stage (about 7 ns): BT - S reached
7.4 + 0.45 - 1.6 = 6.2 V.

Fix
---
MBB's gate is NOR(FLIP_G, D1): BB is pulled to VSS as D1 falls, together with RSTP, so that
BB and BT are already falling when S does; at turn-on it is released as FLIP_G rises, one RC
stage before SETP. The same width then shows at most 5.0 V on every driver pair (BT - S at
the start of the run, BT = VHIGH), S down to -0.45 V, LX down to -0.84 V (scratch rerun of
the flip bench deck at tt, width 2.35 us).

Still open
----------
With the switches off, BT sits at VHIGH less the charge junction's drop (about 0.3 V) and
S can be pulled to -0.45 V by a late opening, so BT - S = VHIGH + 0.15 V: at VHIGH 5.5 V
(ff_hot) the tie NMOS and the gate PMOS may see about 5.6 V for a few ns. Two charge
junctions in series (BT about VHIGH - 0.7 V) would clear it at the cost of gate drive at
ss_cold (VHIGH 4.5 V).
