flipsw and residue: RC delay stages of kf_rxhigh stall at fast edges
====================================================================

What was seen
-------------
The first delay stages (pulse logic of kf_flipsw, evaluation window of kf_residue) were
RC stages of kf_rxhigh (40 kohm) and 250 fF of MIM behind hd buffers. In the sweep bench,
where FLIP comes from kf_oneshot with sub-ns edges, the run stopped at FLIP's falling edge
(code 32, tt, 1.81 us) with "Timestep too small" in the behavioural source of the residue's
kf_rxhigh (b.xrs.xrd.btc). In the flip bench (10 ns bench edges) the same stages ran.

Cause
-----
kf_rxhigh restores the temperature coefficient with a behavioural source proportional to
the voltage across the kit resistor, whose own body is a voltage-dependent behavioural
resistor; a sub-ns step across the pair is more than the time-step control resolves.

Fix
---
Each delay stage is a g5v0d10v5 inverter (PMOS W/L 1/1, NMOS 0.42/1) charging 150 fF of MIM,
followed by an hd inverter: the delayed edge (the falling one of FLIP_G or STROBE) is the
PMOS charging the MIM. The sweep deck then ran through FLIP's edge (code 32, tt, scratch
copy of the signoff deck) and the flip bench opened the switches 13.8 ns after STROBE at tt
(flip bench, tt). Only the snubber's resistor is still a kf_rxhigh: it sees no fast step.
