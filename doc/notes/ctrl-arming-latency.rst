Calibration logic: no flip at every crossing of a fast tone
============================================================

Seen
  RTL of ``kf_ctrl`` in Icarus, scratch run: zero crossings every H, locked to the 4 kHz
  clock, each flip followed after 0.16*H + 20 us by forward current on the other side
  (the time the bridge takes to swing the remaining 1 - eta of VRECT with VP = 4.8 V,
  plus the comparator delay), at clock phases 10, 100, 200 and 240 us. With H = 750 us
  (the flip every three clock periods planned for the cal bench in the kimflip
  architecture, section 6) and with H = 1000 us only every other crossing flipped (8
  flips in 16 crossings); H = 1100 us gave 10 of 16, H = 1200 us 14-15 of 16, H = 1250
  and 1500 us 16 of 16.

Cause
  ARMED is set by the clock edge that sees forward current for the second time through
  the two-flop synchronisers, and FLIP flushes everything seen before it (see
  ``ctrl-stale-arming.rst``). The earliest samples that count are taken at the first
  clock edge after forward current returns; they reach the synchronised side one edge
  later, the second one an edge after that, and ARMED is a register: ARMED rises three
  clock periods after the first edge that sees forward current, about 4 periods after
  the return of forward current in the worst phase. A crossing sooner than that finds
  ARMED low and is let pass. Arming from samples taken before the flip would be faster
  and is exactly the flip-back fault of finding R1.

Fix
  None in the logic: the guard of finding R1 stays as it is. A flip comes at every
  crossing when 0.84*H - 20 us exceeds about four clock periods, i.e. a half period of at
  least 1.25 ms (five clock periods, a tone of 400 Hz or less at VP = 4.8 V). The
  specification's harvester (200 Hz, 2.5 ms) has twice that. A bench with a faster tone
  gets a flip every other crossing and needs twice the crossings for the same number of
  flips.

Covered by
  The scratch run above; ``tests/test_ctrl.py`` checks that ARMED needs two clock edges
  of forward current after each flip.
