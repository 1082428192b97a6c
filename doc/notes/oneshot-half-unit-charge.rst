kf_oneshot: the search's half unit worth 0.57-0.78 of a code, not 0.5
=====================================================================

Seen
  Schematic, a one-code probe deck (kf_oneshot with kf_ref and the oneshot bench's loads,
  the code held by DC sources, three TRIG pulses 9.5 us apart, the third measured; trtol 1,
  10 ns step limit; at 1 ns and reltol 1e-4 the widths agree within 0.3 ns), each corner at
  its own temperature and VDD. The first cut of the half unit (four unit-size devices in
  series, switched onto the ramp while RUN and not CAL_DONE): the width with CAL_DONE low
  at code D, placed between the frozen widths at D and D - 1 (1/W, i.e. the ramp current,
  interpolated), was 0.72 / 0.69 / 0.57 of a code at D = 1 / 32 / 63 at tt, 0.71 / 0.76 /
  0.57 at ss_cold and 0.78 / 0.62 / 0.58 at ff_hot, against the 0.5 that centres the
  search. In DC the four devices carry 0.489 of a unit's current (tt, drain at 0.8 V).

Cause
  The DAC's units are switched at their drains: between pulses their drains and inner
  nodes sit at VDD, and as a pulse starts that charge goes onto the ramp and the channel's
  change pulls the gate line IBOS down (doc/notes/oneshot-gate-line-kick.rst). Switched the
  same way, the half unit's four devices (twice a unit's channel area, three inner nodes)
  gave the ramp about twice a unit's start charge for half its current, so it moved the
  width by more than half a code, most where the pulses are short.

Fix
  The half unit stays on the ramp for as long as CAL_DONE is low, between pulses too,
  where the ramp's reset takes its current (13 nA, about 24 nW while searching, nothing
  once frozen); its switch follows CAL_DONE alone. It then gives no start charge at all,
  while a frozen code step near the codes the search ends on (36-56) is about 1.25 times
  a unit's DC share, the units' own start charge included: four devices in series moved
  the width by 0.38-0.40 of a code there (0.15-0.47 at codes 1, 32 and 63; probe runs with
  the series R of doc/notes/oneshot-temperature.rst). Three unit-size devices in series
  (0.656 of a unit's DC current at each process, 27 C) move it by 0.551 at tt (code 47),
  0.525 at ss_cold (code 36) and 0.556 at ff_hot (code 56), the codes the harvest run
  freezes at, and by 0.34-0.62 at codes 1, 32 and 63 (probe runs, the final cell). The
  probe's widths differ from the bench's by up to 30 ns at short codes (tt code 0: 661
  against 631 ns), since the gate line's state at a pulse's start follows the codes of the
  pulses before it; the half unit's worth is read from widths of one deck.

  With mismatch, ff_hot, five samples (``signoff sim benches/extra.toml oneshot --corner
  ff_hot --samples 5 --at frozen=0,1``, the bench's 64 widths at its 50 ns step limit, the
  final cell): over codes 36-56 the half unit is worth 0.444-0.600 of a code (the five
  samples' means 0.515-0.532), at code 56 (where the harvest run freezes at ff_hot)
  0.552-0.600, and over codes 1-63 0.088-0.621. Every run gave 64 pulses, w0 0.483-0.508
  and w63 3.744-4.052 us, step_min 9.75-10.1 ns.

Where it stands
  Against the 0.1 code aimed at for the half unit's error at ff_hot, the worst sample is
  +0.10 at codes 36-56 (-0.06 at the other end); at low codes, where no search ends, it is
  up to -0.41. The error follows the units' start charge, which grows as the pulses
  shorten; a DAC free of that charge (doc/notes/oneshot-point-budget.rst) would leave the
  half unit at its DC share.

Since the steered DAC
  The units carry no start charge now (oneshot-start-charge.rst): a frozen code step is
  one unit's DC share, and the three devices in series would be worth about 0.66 of a
  code. The half unit is four unit devices in series again (0.489 of a unit in DC). The
  oneshot bench with ``--at frozen=0,1`` (schematic, nominal, 100 ns step limit, trtol 1;
  frozen = 1 at ss_cold and ff_hot from the nominal run of the sample runs, the same
  deck), the searching width at code D placed between the frozen widths at D - 1 and D
  by 1/W: over codes 36-56 the half unit is worth 0.492-0.506 of a code at tt (mean
  0.496), 0.495-0.507 at ss_cold (0.501) and 0.457-0.477 at ff_hot (0.471); over codes
  1-63 0.472-0.528 at tt, 0.455-0.571 at ss_cold and 0.452-0.822 at ff_hot, the largest
  at code 32, whose frozen step is the smallest (bit 5's group net,
  oneshot-start-charge.rst). Mismatch samples were not run for it.
