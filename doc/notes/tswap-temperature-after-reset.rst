tswap: a temperature set before the circuit's reload was lost
=============================================================

Seen
  Schematic, tt, a scratch copy of the flip-path deck (one-shot with the reference, code 47)
  that set ``option temp`` to 0, 27 and 70 C in its .control loop, then ``reset`` (needed
  after ``alterparam``), then ``tran``: FLIP was 2140.87 ns wide at all three temperatures.
  With ``reset`` first and ``option temp`` after it: 2312.2, 2140.9 and 1896.3 ns (the
  one-shot's resistor of that day, before its temperature-stable pair).

Cause
  ``reset`` reloads the deck, and with it the ``.temp`` line that signoff writes for the
  corner; a temperature set before it is overwritten.

Fix
  benches/tswap.sp sets ``option temp`` after every ``reset``, and prints the share that
  kf_rxhigh's restored temperature term adds to the one-shot's xhigh_po voltage at 0 and
  70 C (the check that its ``temper`` follows the option).
