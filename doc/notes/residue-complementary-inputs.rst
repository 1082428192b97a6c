residue: one PMOS pair could not decide over the strobe's whole common mode
==========================================================================

Seen
  Schematic, the resoff bench (30 samples a corner), the comparator of a PMOS pair (80/1,
  n-well on its tail node CS) whose drains drive an NMOS cross pair directly: 3 sigma 9-16 mV
  at 0 V in and 5.6-6.6 mV at 2.5 V in (budget 5 mV), and no decision at all at -0.5 V in
  (RES read 1 for either sign, doc/notes/residue-negative-common-mode.rst). The strobe's
  common mode spans about -0.1 V (flips from VBF < 0, VHAR_N held by the bridge) to 2.7 V
  (flips from VBF > 0), lower on late openings.

Cause
  The latch trips when the outputs reach the NMOS threshold, about 0.8 V. A PMOS pair stays
  saturated only while its drains are below its gates plus |Vtp|, so at 0 V in it trips in
  triode with a gain of about 0.45 (the latch's own mismatch, about 2 mV, then counts
  double), and at -0.5 V it ties both outputs to CS. At the top, VHC is about 4.0 V at ss
  (VHIGH 4.5 V), which leaves a PMOS pair about 1.0-1.3 V at 2.7-3.0 V in: a level shift
  for the low common mode cannot sit in the high one's path. And the 80 um2 devices alone
  give about 5.7 mV at 3 sigma.

Fix
  cells/kf_residue.spice: two input paths into one latch, each sized for matching.

  - Low common mode: PMOS source followers (200/4, n-well on their sources) lift LX and
    VHAR_N by one Vsg onto a PMOS pair (150/4, 600 um2) whose drains are the outputs O1/O2:
    at -0.7 V in the pair's gates sit near 0.5 V and it is saturated when the latch trips.
    It fades out at the top, where the followers' outputs near VHC cut the pair off.
  - High common mode: an NMOS pair (120/2.5, 300 um2) with cascodes (gate VHC, so that its
    drains stay within the gate rating with the inputs at -0.8 V) discharges B1/B2,
    precharged to VHC; B1/B2 drive PMOS devices from CS into O2/O1. Off below about 1 V in.
  - Both paths pull the same outputs with the same sign and hang from one limited tail (6/1)
    on CS, so their currents add where both conduct (about 1-2 V in) and the latch's share
    of the offset is divided by whichever gain is present. The latch, its 50 fF
    regeneration loads and the SR output latch are kept.
  - The followers and a weak pre-bias tail run from STROBE's rise (FON = STROBE or the
    delayed STROBE): a tail node rising from VSS at the window kicked the followers' outputs
    by 1 V (doc/notes/residue-follower-kick.rst). Outside FON nothing conducts (VHIGH draws
    0.4-1.3 nA before a strobe); during FLIP's high phase VHIGH gives 6-26 uA, about 0.25 nJ a
    flip with the decision's 2-5 pC.
  - The SR latch reads O1/O2 only while EV is high (doc/notes/residue-window-end-flip.rst),
    and its nodes carry 20 fF (doc/notes/residue-sr-latch-step.rst).
  - The main tail is 6/1: with 20/1 the latch turned over late in the window at ss_cold
    (doc/notes/residue-late-turnover.rst).

  Schematic figures, from a run of the resoff, resrange and resopen rows alone (``signoff
  run`` on a configuration holding only them, ``--only spec``): resoff, 30 samples a corner,
  3 sigma about the mean in mV at -0.7 / 0 / 1.2 / 2.5 / 3.0 V in: tt 3.36 / 3.37 / 1.61 /
  1.95 / 1.91; ss_cold 3.35 / 3.19 / 1.85 / 1.92 / 1.98; ff_hot 3.44 / 3.42 / 4.04 / 1.97 /
  1.96; means within 0.2 mV, mean +- 3 sigma within -4.24 and +3.85 mV; 190-199 time points
  a transient, about 9 CPU s a run. resrange (nominal, +-5 mV at 12 common modes from -0.7
  to 3.0 V, three decisions each): no wrong decision at any corner; the outputs are VDD/2
  apart at most 7.9 ns (tt), 12.6 ns (ss_cold) and 5.4 ns (ff_hot) after the strobe.
  resopen (the flip path, a flip each way, ff_hot): decisions 5.0 and 5.1 ns after the
  strobe, switches opening after 16.1 and 15.2 ns, margin 10.0 ns (tt 10.8, ss_cold 14.9).
  The same decisions at the benches' step limits and at ten times smaller ones: resopen at
  ff_hot, 1 ns and 0.1 ns (RES 1 and 0 both times, margin 10.04 and 9.81 ns); resoff at
  ss_cold, 50 ns and 5 ns (the same offsets at all five common modes); resrange at ss_cold,
  20 ns and 2 ns (no wrong decision). Largest gate voltage of the comparator's devices in a
  copy of resopen with the ratings lines at ff_hot: 5.39 V (XBP2: gate B2 at VHC while CS is
  held at VSS). The cal bench with this cell before the window logic's 3-5 fF wire
  estimates (``signoff sim signoff/kimflip.toml cal``, the nominal run and 10 samples a
  corner): frozen codes 47-48 / 40-42 / 54 and flip ratios 0.8557-0.8582 / 0.8316-0.8574 /
  0.8260-0.8519 at tt / ss_cold / ff_hot (row at least 0.75; nominal tt 48, 0.851, as
  before the redesign).
