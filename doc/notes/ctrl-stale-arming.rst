Calibration logic: a flip re-armed by samples taken before it
=============================================================

Seen
  RTL of ``kf_ctrl`` in Icarus (``tests/ctrl/tb_kf_ctrl.sv``), with ARMED built as first
  written: set when two successive clock edges see fwd = 1 through the two-flop
  comparator synchronisers, cleared by FLIP. After 18 of the bench's 51 flips, ARMED rose
  again at the first clock edge after the flip while both comparators were still high,
  so TRIG (ZC_P and ZC_N and ARMED) rose outside a zero crossing: in the macro, a flip
  back. A single clock edge of forward current after a flip also armed it.

Cause
  FLIP cleared ARMED but not what ARMED is made from. The synchronisers and the previous
  fwd sample still held the forward current seen before the zero crossing (the
  synchroniser lags by two clock edges), so the first edge after the flip found fwd = 1 at
  "two successive edges" and set ARMED at once. Two edges of the guard (design review
  finding R1) then counted pre-flip samples.

Fix
  FLIP, like the reset, flushes the whole fwd history asynchronously
  (``rtl/kf_ctrl.sv``): the four synchroniser flops are set (both comparators high, no
  forward current) and the previous fwd sample and ARMED are cleared. Both edges that arm
  the next flip now sample the comparators after the flip ended; ARMED rises at the fourth
  clock edge after it at the earliest. The flip direction used by the decision is taken at
  FLIP's falling edge, so the decision does not depend on when the other low side starts
  to conduct.

Covered by
  ``tests/test_ctrl.py``: the bench flags any rise of TRIG outside a scripted zero
  crossing and a single clock edge of forward current after a flip;
  ``test_bench_fails_on_stale_arming`` runs a copy of the RTL without the flush (a
  deliberate test bug) and requires the bench to fail.
