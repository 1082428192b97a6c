One-shot bench: TRIG pulses stepped over at large step limits
==============================================================

Seen
  benches/oneshot.sp at tt (schematic, nominal; the deck that ``signoff sim`` writes, rerun
  with plain ngspice at other step limits), TRIG from a periodic source
  ``pulse(0 {vdd} {t0 + 1u} 10n 10n 50n {ts})``: at a 1 us step limit the run gave
  bad_pulses = 57 with trtol 1 and 64 with ngspice's default trtol; with the default, 51 of
  the 64 slots had a pulse. In the empty slots the saved points step straight over TRIG's
  70 ns pulse: in slot 13 the points run 129.418, 129.500, 129.591 us with TRIG at 0 V at
  each, the source's pulse lying at 129.50-129.57 us. The point at 129.5 us, the pulse's
  start, is a breakpoint; the three corners after it (129.51, 129.56 and 129.57 us) were
  not.

Cause (as far as these runs show)
  A periodic source sets its next breakpoints from the time within its period, which it
  finds by taking the period off the run's time. Many periods into the run that remainder
  can come out just below one period instead of zero at the pulse's start, and then the
  source sets no breakpoint for the edges that follow. At a 50 ns step limit the pulse is
  still caught by the limit itself; at 1 us it is not. The code bits (periodic sources too)
  lose breakpoints the same way, with no effect on the widths, since their edges come while
  RUN is low.

Fix
  TRIG is a repeated PWL source (``pwl(0 0 1u 0 1.01u {vdd} 1.06u {vdd} 1.07u 0 {ts} 0)
  td={t0} r=0``), each of whose corners is a breakpoint: at a 1 us step limit all 64 slots
  then gave one pulse (bad_pulses 0, 7,286 time points with the default trtol).
