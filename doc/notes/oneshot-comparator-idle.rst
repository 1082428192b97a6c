kf_oneshot: the first pulse 20-35 ns longer than the next
==========================================================

Seen
  With the steered DAC (oneshot-start-charge.rst), oneshot bench at tt, nominal,
  schematic, 50 ns step limit: W(0) = 1170.1 ns and W(1) = 1150.8 ns (step_min -19.3 ns,
  every other step 15-20 ns). Code 0 is the bench's first pulse. A four-slot copy of the
  deck (codes 0-3) with the comparator's idle state printed: the tail node TL stood at
  0.445 V before the first pulse and at 0.306 V before the second, the tail switch's node
  TE at 0.40 and 0.27 V; the widths were 1181.2, 1148.7, 1158.5 and 1172.7 ns.

Cause
  Between pulses the comparator's tail is off and TL, TE and the load node PD float: they
  drift on subthreshold currents, so their state at a pulse's start depends on how long
  the one-shot was idle (9.5 us in the bench, milliseconds in use). With the tail switch
  at the source side, TE falls from about 0.4 V to 0 V as a pulse starts, and through the
  gates of the tail's 200 devices that step pulls their bias NB down: the tail current
  then recovers through NB's 20 nA over up to a microsecond, and the trip comes late by an
  amount that follows TE's idle level. With TL also held at VDD between pulses (TE then
  idles higher) the trip came microseconds late: widths 2669, 1935, 1959, 1971 ns.

Fix
  The tail switch sits at the drain side (TL to TD), so the tail devices' drains idle at
  VSS and their gates see no source step; TL, PD and OUT1 are held at VDD while RUN is
  low (the input pair is then off and takes no current). Every pulse starts the comparator
  from the same state whatever the idle time. Four-slot deck: 1044.8, 1059.2, 1073.2,
  1087.4 ns (steps 14.4, 14.0, 14.2 ns); LEV moves by about 10 mV as TL falls at the start
  (a fixed share of every pulse) and is back within 1 mV before the next.
