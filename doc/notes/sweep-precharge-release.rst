Single-flip benches: a behavioural release of CP's charge moved the one-shot's width
====================================================================================

Seen
  Schematic, tt, one flip of the flip path (benches/flippath.inc) at code 47 from
  VBF = +3 V, CAL_DONE high, plain ngspice on the deck that signoff writes. CP's charge
  set by a behavioural current source, I = v(REL)*(3.0 V - VBF)/10 ohm, with REL falling
  from 1 to 0 at 0.1-0.12 us (before TRIG at 0.2 us): FLIP 2092.9 ns wide, flip ratio
  0.8524, RES 0, 293 time points. The same flip set by ``.ic`` (the deck before): 2144.3 ns,
  0.8579, RES 1, 402 points; with a current source of 3.00146 uA into RP released at the
  same time: 2144.1 ns, 0.8579, 393 points; with a 10 ohm bench switch (``sw`` model)
  from a 3.0 V source: 2144.0 ns, 0.8579, 388 points (from -3 V: 0.8571 against 0.8571).
  The operating points of the four agreed to 1e-10 V on the one-shot's and the reference's
  nodes.

Cause
  Not the circuit: the behavioural source changed the time steps that the whole transient
  took (100 points fewer), and the one-shot's width rests on the start transients of its
  ramp, level and bias line, which the step sequence integrates
  (doc/notes/oneshot-point-budget.rst): 51 ns of width, 2.4%, and a flip that read late.

Fix
  The single-flip benches charge CP through the bench switch (benches/flippath.inc). A
  change to a bench's sources is checked against the deck before it, flip by flip.
