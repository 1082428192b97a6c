oneshot: a false operating point of the compare level gave a 106 ns pulse
=========================================================================

Seen
  Schematic, ff_hot, the sweep bench (``signoff sim benches/extra.toml sweep --corner
  ff_hot``) with the one-shot's composite resistor of that day (kf_rxhigh in series with
  high_po): codes
  0-4 gave widths of 558-602 ns, code 5 a FLIP pulse of 106 ns (flip ratio 0.96: no flip),
  code 6 625 ns again. A copy of the run at codes 4, 5 and 6 that printed the one-shot's
  nodes: at code 5 the operating point had LEV at -1895 V; RAMP, starting at 0 V, was above
  it at once and the comparator tripped as soon as its tail came on. The bench's next run
  sized its window from that width and ended before FLIP fell (the bench stops there).

Cause
  The kit's res_xhigh_po body is a behavioural resistor that admits a false solution of
  hundreds of volts (the project's tool notes); between pulses LEV is held only by that
  resistor (the level units are switched off), so the operating point had nothing to pick
  the true solution, and which one Newton found changed with the code's DC levels.

Fix
  The flip-path benches that run the one-shot from an operating point give
  ``.nodeset v(xos.lev)=0`` (sweep, tswap; ``xk.xos`` in cal), LEV's true idle
  value with the level units off.

Open
  Any other bench that takes the one-shot's operating point at a new code (oneshot, the
  event benches) is exposed the same way; the cell itself holds LEV only through the
  resistor between pulses.
