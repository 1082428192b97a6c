Zero-crossing comparator: a false forward reading after a flip that overshoots (open)
====================================================================================

Seen
  Schematic, tt, 2 us step limit: the harvest deck with kf_ctrl co-simulated, cells as of
  the first landing. The flip at 2.520 ms ended with VHAR_P at -1.15 V for about 0.2 us
  (the inductor's current left at the opening went through VHAR_P's clamp) while VHAR_N
  passed 3.0 V, then VBF settled at -0.92 V (VHAR_P +0.2 mV, VHAR_N 0.92 V). In kf_zcd's
  ZC_P half, DA rose from 0 to 0.69 V over the next 11 us although VHAR_P stayed between
  +0.1 and +0.6 mV; at 2.5334 ms ZC_P fell, FWD rose and S_OUT closed with VHAR_N at
  0.92 V: VRECT fed VHAR_N through S_OUT and P2 (VHAR_N to 1.86 V, VHAR_P to 0.93 V) until
  ZC_P rose again at 2.5364 ms. The qualifier did not hold ZC_P: its input inverter trips
  at 0.87 V at tt (a DC sweep of OTHER on one half, IN at 0 V), not at the 1.1 V that the
  cell's comment gave (now corrected), so 0.92 V on VHAR_N read as high.

Cause
  Overload recovery of the first stage. With IN 1.15 V below VSS, MA takes the whole tail
  current, TAIL follows IN down and MR (gate VSS) is cut off, so the mirror's diode node DB
  discharges. Once IN returns, the 50 nA tail has to recharge TAIL and DB (W*L of MNB, MNA
  and MNH together about 88 um2 of gate); until DB is back, MNA sinks less than MA gives and
  DA reads forward current that does not exist. The comparator's own delay (about 10 us)
  then puts the false reading after the flip, where the qualifier, tripping at 0.87 V, no
  longer holds it off when VBF ends near -1 V.

Fix
  Open. Candidates: keep DB and TAIL from collapsing (an input that cannot pull TAIL below
  MR's conduction, for example a clamp of the input gate through a series resistor), or a
  qualifier whose threshold is where its comment puts it, at about half of VRECT, so that a
  weak flip's end does not release it; each needs the zcd bench's thresholds (+2 / -15 mV),
  delay and current rechecked at the three corners. The onset bench starts after the flip
  and does not show this; a bench that includes the flip's end (the flip path's event
  bench) does.
