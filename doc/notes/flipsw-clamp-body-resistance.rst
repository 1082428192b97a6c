flipsw: clamps behind the kit model's fixed body resistance stall the whole macro
==================================================================================

Seen
  Schematic, the whole-macro harvest bench (Gear, trtol 7, 2 us step limit) and the flip-path
  bench (flipev).

  - ss_cold: the run calibrated (code 36 frozen after six flips) and stalled in the eighth
    flip, the first one from state B after the freeze: 0.2 us after the switches closed the
    step fell to 7.6 fs at 20.02381 ms and stayed there. VHAR_P sat at -0.4 to -0.8 V, and
    the common mode of VHAR_P, VHAR_N, LX and S moved by up to 0.15 V from one time point to
    the next. ``flipev --at dir=-1 --at code=36`` at ss_cold stalled the same way 40 ns into
    its flip.
  - ff_hot: the first trial code (32) opens 1.3 us early with about 40 mA in the inductor.
    ``flipev --at code=32`` at ff_hot took 11,711 time points around its flip (1,647 at tt)
    and 5 CPU minutes: after the opening the clamps carried the current with VHAR_N at
    -1.1 V and LX at VRECT + 1.8 V, and the floating S, caught between S's lower clamp and
    M2's drain junction, alternated by 2 mV at every 17 ps step.

Cause
  The kit's g5v0d10v5 models put a body resistance network (rbodymod 1, rbdb = rbsb = rbpb
  = 50 ohm) behind the junctions of every device instance, whatever its width. Each clamp
  was one device 200 um wide with 2500 um2 of drain junction, so its 40 mA went through
  about 50 ohm of model body resistance: a clamp that held its pad a volt past the rail and
  a node pinned only by forward junctions through those networks, on which the step
  collapsed. A drawn clamp is many fingers, each with its own body contact in its guard
  ring; the model of one wide device does not describe that.

Fix
  Each of the six clamps of kf_flipsw (LX, VHAR_P, VHAR_N to VSS and to VRECT) is drawn as
  20 fingers of 10 um (m=20, the same 2500 um2 and 400 um of junction), so the model's body
  network is 20 in parallel, 2.5 ohm. Results (schematic):

  - ``flipev --at code=32``, ff_hot (a scratch copy, trapezoidal): 1,595 time points around
    the flip, VHAR_N down to -0.70 V, LX up to 4.05 V;
  - ``flipev --at dir=-1 --at code=36``, ss_cold (a scratch copy): runs to its end, flip
    ratio 0.843;
  - the harvest bench at ss_cold (``signoff sim signoff/kimflip.toml harvest --corner
    ss_cold``): 99.44 uW, code 36, 24,518 time points, in about 5.5 minutes.

  The flip path bench now integrates as the whole-macro benches do (Gear, trtol 7): with the
  trapezoidal rule and trtol 1 the flip from state B took 3,943 time points at tt, the
  common mode alternating at every step; with Gear 534.
