flipsw: the snubber's xhigh_po resistor took a false solution at an early opening
=================================================================================

Seen
  Schematic, tt, the flip-path event bench (whole macro, a stand-in for the logic, code 32)
  rerun at a 0.2 us step limit: the snubber node SN stood at -781 V at 75.66 us and
  -1522 V at 76.25 us, where the step fell to about 1e-15 s (stopped after 153 CPU s); at
  2 us SN stayed between 0.06 and 4.4 V. With the resistor made ideal (a diagnostic copy)
  both runs finished. In the co-simulated harvest at ss_cold and ff_hot the runs also
  stalled after early openings.

Cause
  The snubber's 3.5 kohm was kf_rxhigh (the kit's res_xhigh_po with its temperature
  coefficient restored). The kit's xhigh_po body is a behavioural resistor with a voltage
  coefficient, whose equations have a second solution at hundreds of volts; the large
  current step of an early opening on LX let Newton's method reach it.

Fix
  The snubber's resistor is the kit's res_high_po (w 5.73 um, l 60.4 um: 325 ohm/sq, 10.6
  squares and a 59 ohm head, 3.5 kohm), whose body and head are linear model resistors. Its
  temperature coefficient does not matter to a snubber. The co-simulated harvest at tt then
  ran through calibration and both measured half periods (27,501 time points,
  doc/runs.rst).
