flipsw: switches opened less than 10 ns after FLIP_G at ff_hot
==============================================================

What was seen
-------------
Flip bench at ff_hot, width 1.95 us: the switches opened (G - S through 1 V) 8.8 ns after
STROBE fell (t_open_ns_1950 = 8.761), under the 10 ns that the residue comparator needs to
decide while the switches still conduct. At tt the same path took 12.8 ns, at ss_cold 20.9 ns.

Cause
-----
The opening waits for one RC stage (D1: 40 kohm xhigh_po, 250 fF MIM) plus the hd buffers,
the pulsed current mirror, the floating latch and the gate driver. At ff_hot the resistor
is low, the MIM low and the logic fast, all in the same direction.

Fix
---
D1's resistor is 52 kohm (l 18 um instead of 13.8 um): the stage is 1.3 times slower at
every corner. D2 (the width of the set and reset pulses) keeps 40 kohm.

Second time
-----------
After the RC stages were replaced by inverter-and-MIM stages (doc/notes/flipsw-rxhigh-delay.rst)
D1's 150 fF gave 13.8 ns at tt and again 8.9 ns at ff_hot (flip bench, both corners, all
five widths): the PMOS's current rises at ff_hot as the RC did. D1's MIM is 220 fF.
