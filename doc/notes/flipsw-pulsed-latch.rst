flipsw: the floating driver's pulsed latch was set or missed by the time steps
==============================================================================

Seen
  Schematic, tt, the flip-path event bench (benches/flipev.sp, whole macro with a stand-in
  for kf_ctrl, trapezoidal, xmu 0.45, 2 us step limit), with the pulsed-latch driver of the
  first landing:

  - The operating point left the floating latch at its metastable point: N1 = N2 = 2.19 V,
    BB = 0.76 V, G = 4.16 V against S = 0.86 V, so the switches were on at t = 0, and the
    first steps swung VHAR_P by 1 V.
  - FLIP_G rose at 1.22 us, yet SETP was 0 V at every time point: D1 and D2 rose within one
    step. The latch stayed off (N1 = BB, N2 = BT), MBB had let BB go, and the bootstrap island
    (BB, BT) floated up to 5.0 and 9.3 V in 1 us while G stayed at S; the step then fell to
    1e-13 s and the run crawled (2.25 us of simulated time in 40 CPU s, not finished).
  - The review of the first landing saw the same from the other side: with a 1 us step limit
    or xmu 0.3 the whole macro raised FLIP but VBF did not move.

Cause
  The latch was set and reset by current pulses of one delay stage (SETP = D1 and not D2,
  RSTP = D2 and not D1), a few ns long, made by kit logic cells and the small node between
  a weak NMOS and 150 fF. The step control does not need to put a point inside such a pulse:
  the delay node ramps nearly linearly, which the trapezoidal rule integrates without
  error, and the logic's nodes carry charges under the charge tolerance. Whether the latch
  saw a set pulse was decided by the step sequence. A bistable latch also has three
  operating points, and nothing in the circuit chose the off one (the flip bench set it by
  .ic).

Fix
  The driver is level-controlled (cells/kf_flipsw.spice): D1, FLIP_G with its falling edge
  delayed by one stage, sinks 2-7 uA through the VHIGH-gated cascode out of a PMOS mirror on
  BT whose 4x output lifts the command node N1 against a pull-down to BB (two NMOS W/L
  0.42/20 in series, gate BT). N1 follows D1 for as long as it lasts; without a command N1
  is at BB and the chain holds G at S. There is no latch: the off state is the only state
  of the floating domain without a command, so the operating point finds it and no pulse
  can be missed. The domain draws about 10 uA from C_BOOT during the flip (flip bench at
  tt: 0.20 nJ from VHIGH a flip, as before). A VDD-independent hold of BB (XMBH, W/L
  4/20, gate VRECT) keeps BB near VSS while VDD's logic cannot.
  In the flip-path event bench with FLIP from a bench pulse through a kit buffer at the
  time TRIG rose (scratch copy, tt, trapezoidal), the flip then gave the same result at a 2
  us and a 0.2 us step limit: 1.35 us, flip ratio 0.3097 and 0.3097, 189 and 194 time
  points; 2.15 us, 0.8204 and 0.8206, 220 and 263 time points; RES 1 in each.
  The flip bench no longer needs the .ic on the driver's nodes.
