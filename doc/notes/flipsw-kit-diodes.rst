flipsw: the kit's diode cells and the resistive gate tie stall the transient
============================================================================

What was seen
-------------
The first kf_flipsw drew its six clamp diodes and the bootstrap's charge diode with the
kit's cells sky130_fd_pr__diode_pw2nd_05v5 and sky130_fd_pr__diode_pd2nw_05v5, and tied G to
S through a 2 Mohm kf_rxhigh. Under signoff sim (bench flip, tt) the transient stopped at
10 ps with "Timestep too small". A DC sweep of one pd2nw cell (2500 um2) read exactly 0 A
from 0.5 to 0.75 V and then -1.46 mA at 0.8 V; a pw2nd cell read currents in steps of
2^-n A (6.34766e-3, 1.25977e-1): the cells' currents are quantised. The charge diode also
made VHIGH's source absorb 122 uA (1.22e-4 = 2^-13 A) at the operating point. With the
clamps taken out the run went on, and stalled again at the switches' opening, in the
behavioural source of the G-S tie's kf_rxhigh.

Cause
-----
The kit's combined diode cells (continuous/models_diodes.spice) evaluate with a tiny
internal series resistance under the kit's scale option, so their current is a difference
of huge numbers in this ngspice build. The G-S tie's kf_rxhigh carries a behavioural source
proportional to the voltage across the kit resistor, which moves by 4.5 V in a few ns at
every opening.

Fix
---
Each clamp and the charge diodes (kf_flipsw XDCH, kf_residue XDVH) are drawn as gate-off
MOS devices whose drain junction is the same junction (n+/p-sub to VSS, p+/n-well to VRECT
or to the bootstrap's n-well), with the same area and perimeter; the MOS junction model
converges. The resistive tie is dropped: the driver's NMOS (XGN) ties G to S, and Cgs holds
G at S while the bootstrap is still too low for the latch. The deep n-well parasitic
diodes (pw2dn, ps2dn) stayed kit cells then: they did not disturb that run. They did later,
after a clock edge at ff_hot, and are now junction models of their own with the kit's
parameters (doc/notes/flipsw-dnw-diode-noise.rst). The flip bench then ran
(flip bench at tt; the figures in flipsw-first-cut.rst).
