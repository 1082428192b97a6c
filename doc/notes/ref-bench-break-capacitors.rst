kf_ref bench: 28 CPU minutes from the loop-gain copies' 1 F capacitors
======================================================================

Seen
  ``signoff sim signoff/kimflip.toml ref --corner ss_cold`` took 28 CPU minutes at 0 C
  (design review F5). With the present cell the same corner took 3,014 time points at 0 C
  but 7,675 at 70 C (46 s), and ff_hot took 10,428 at 0 C (80 s), against about 3,010 at
  every other corner and temperature: 218,708 and 356,029 Newton iterations (22 and 26 a
  point), a quarter of the steps rejected. The points went to the steady state after the
  ramp (0.15 us steps from 120 us to 1.5 ms, every node still), not to the start-up. With
  the cell before POR_N (``git show 532a591~1:cells/kf_ref.spice``), ss_cold at 0 C: 34,052
  points and 1,205,943 iterations in the first 400 us (253 CPU s), the 28 minutes.

Cause
  The bench, not the cell. The loop-gain copies break their loop with 1 F capacitors (gate
  line G to an ac source, and PG to VHIGH), which sat in the transient too. Their companion
  conductance, 2C/h, is about 1e7 S at a 0.2 us step, beside device conductances of nS at
  G and pS on the nodes that only junctions and the 1 Tohm shunt hold: a matrix near the
  end of double precision, whose round-off made Newton fail at most steps. It came and went
  with the corner, the temperature and which copies stood in the deck (copy A alone: 4,682
  points; both copies without the start-up copy: 3,045), as round-off does. The start-up
  copy alone, or the whole deck with the three capacitors at 1 pF: 3,011 points, 6,254
  iterations, 2 s (ff_hot, 0 C).

Fix
  The break capacitors are 1 pF in the netlist and set to 1 F by ``alter`` just before the
  ac analysis, whose operating point does not see them. The loop gain is the same (ff_hot,
  0 C: 0.3502 both ways), the copies sit at their operating point through the transient.
  ``signoff sim signoff/kimflip.toml ref --corner C -j 2`` at tt, ss_cold and ff_hot, 0 and
  70 C, with POR_N's first cut (an inverter from ZB), 1.5 ms: 3,011 time points each,
  about 2 CPU s a run; t_start_us 13.7 / 12.2, 5.08 / 3.75, 20.3 / 19.3 and loop_gain
  0.364, 0.369, 0.361, as before (schematic). The bench prints ``time_points`` (budget
  5,000 a run).
