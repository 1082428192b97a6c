One-shot bench: 80 time points a pulse not reached
==================================================

Seen
  benches/oneshot.sp at tt, nominal, schematic, the cell before the temperature-stable R
  and the half unit's change (the deck that ``signoff sim benches/extra.toml oneshot
  --corner tt --samples 0`` writes, rerun with plain ngspice with the step limit, the
  tolerance and the integration method changed; CPU is one thread's user time). The widths
  are compared, code by code, with the same deck at a 5 ns step limit and trtol 1 (2,063
  points a pulse, 299 CPU s; w0 0.7381, w63 5.1595 us, step_min 8.81 ns):

  ================================  ==============  ======  ==========================
  step limit, options                points a pulse  CPU s   widths against 5 ns (max)
  ================================  ==============  ======  ==========================
  50 ns, trtol 1 (the bench)         393             101     1.1 ns
  1 us, trtol 1                      243             111     3.3 ns
  100 ns, default trtol (7)          183             77      11.5 ns
  2 us, default trtol                112             74      13.6 ns
  1 us, trtol 20                     87              69      36.6 ns, step_min -4.2 ns
  1 us, Gear, default trtol          167             97      14.8 ns
  1 us, Gear, trtol 1                331             125     5.4 ns
  ================================  ==============  ======  ==========================

  (The first row and the 5 ns run with TRIG from the bench's periodic pulse source, the
  others with the repeated PWL source that replaced it: with the pulse source the 1 us runs
  lost pulses, doc/notes/oneshot-trig-breakpoints.rst.) A point costs 4 ms at the 50 ns
  limit and 9-12 ms at 1-2 us (more Newton iterations and rejected steps a point), so no
  setting came under 68 CPU s a run. At 1 us and the default trtol a slot's 114 points
  fall into about 15 after the code edges (the step grows again from 1 ns after each
  10 ns edge's breakpoints), 45 around TRIG and the pulse's start, 50 in the 0.5 us after
  the trip (the ramp's and the level's discharge, FLIP and RUN ringing about 0 V for a few
  points) and 6 while idle.

Cause
  The width does not come from a linear ramp meeting a settled level. As a pulse starts,
  the unit drains (at VDD between pulses) put their charge onto RAMP (0.1-0.5 V) and LEV
  (to 1.5-1.6 V at tt, about 0.8 V settled), and the units' channels pull the gate line
  IBOS down by about 40 mV (0.665 to 0.625 V at tt), which then recovers over tens of us.
  LEV settles through R and its capacitance while the ramp runs: at code 0 it is still
  about 0.4 V above its final value at the trip. At code 63 the ramp rises 0.16 mV a ns,
  so 1 mV of LEV is 6 ns of width: LEV and IBOS must be integrated to about 0.03% through
  their settling, which large steps at loose tolerances do not do (errors of 10-37 ns, in
  no order from code to code, so step_min goes negative).

Where it stands
  Not fixed: the bench keeps its 50 ns step limit and trtol 1 (about 393 points a pulse,
  100 CPU s a run). The plan's 80 points a pulse needs a one-shot whose ramp and level
  carry no start transient, so that the width follows from straight segments: units that
  stay in saturation between pulses (as the half unit now does) would do it, but the DAC's
  and the level's 90 units at 20 nA are 3.2 uW at 1.8 V against the one-shot's 0.3 uW.
  The device count (about 200 thick-oxide MOS, two a unit) was not cut either.

Since the steered DAC
  The units now stay in saturation between pulses and LEV holds its value
  (oneshot-start-charge.rst), so the widths follow from straight segments; the points now
  go to edges. Schematic, nominal, CPU as ngspice's transient analysis time:

  ==========================================  ==============  ======  ====================
  cell, corner, step limit, options           points a pulse  CPU s   widths against 10 ns
  ==========================================  ==============  ======  ====================
  one pair a group, tt, 1 us                  111             94      W(0) 185 ns long
  one pair a group, tt, 100 ns                183             90      (not run)
  final cell, ff_hot, 100 ns                  186             160     3.6 ns
  final cell, ff_hot, 100 ns, trtol 1 (bench) 323             234     1.3 ns
  final cell, ff_hot, 10 ns                   1019            335     (reference)
  ==========================================  ==============  ======  ====================

  At 1 us the first pulse's trip was stepped over (W(0) 978 ns against 793 ns at 100 ns)
  and the other widths moved by up to 6 ns. A slot at 1 us holds about 120 points: about
  16 after the code edges, 12 at TRIG's corners, 35 as the pulse starts, 8 on the ramp,
  30 through the trip and the reset, the rest while idle; edges take about 10 Newton
  iterations a point (four pulses: 5,021 iterations for 502 points, 2.8 a point while
  idle). A point also costs more than before: the final cell has 306 devices against
  about 200 (one switch pair a unit everywhere: 392, twice the CPU of one pair a group).

Where it stands (steered DAC)
  The bench runs at a 100 ns step limit with trtol 1: about 320 points a pulse and about
  230 CPU s a run, against 80 a pulse and about 92 s a run before. The budget needs edges
  that cost fewer points (fewer breakpoints a slot: the codes and TRIG) or fewer devices.

Later (steered DAC, 100 ns step limit)
  The oneshot bench at ff_hot, nominal, on a machine whose other cores were busy: trtol 1,
  324 points a pulse, 342 s, w0 0.6083 us, w63 3.2760 us, step_min 7.69 ns; ngspice's
  default trtol, 188 points a pulse, 241 s, w0 0.6079, w63 3.2731, step_min 7.48 ns; Gear
  at trtol 1, 412 points, 380 s, step_min 7.66 ns. The oneshot bench is 93 runs of CI, and
  with trtol 1 the whole of CI came to about 120 minutes on this 8-core machine, CI's limit;
  the bench ran at the default trtol, and its 6 samples at ss_cold then read a
  smallest step of -3.82 ns in sample 3 (w0 up to 1.148 us), where trtol 1 reads 13.45 ns: the
  default tolerance decides the row there. Three samples at ss_cold at trtol 1 and 3: step_min
  13.09 / 13.28 / 13.45 and 11.59 / 12.33 / 12.67 ns, w0 1.078 / 1.151 / 1.141 and 1.076 /
  1.148 / 1.138 us, 324 and 230 points a pulse, 300-336 and 259-269 s a run. The bench runs at
  trtol 3. Still over the budget of 80 points a pulse (listed).
