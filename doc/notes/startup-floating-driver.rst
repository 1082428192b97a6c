startup: the flip switches' driver turns on for 0.3 us during the supply ramp (open)
====================================================================================

Seen
  Schematic, tt, the start-up bench (benches/startup.sp: whole macro with a stand-in for
  kf_ctrl, VHIGH and VDD from 0 in 10 us): G rose 1.25 V above S from 6.4 to 6.8 us, at
  VHIGH 2.7-2.9 V and VDD 1.0 V, and the same at a 2 us and a 0.2 us step limit
  (vgs_sw_max = 1.251 in both), so it is the circuit's own state. LX, VHAR_P, VHAR_N and
  S sat together near 0.8 V then, so no charge moved, but the switches conducted. The run
  ends in the off state (N1 at BB, G at S, BT - BB = 4.48 V) with READY at 26.8 us, in 589
  time points (545 of them in the first 15 us).
  Before BB had its VDD-independent hold sized for the ramp (W/L 0.42/20), BB floated to
  0.6-0.9 V, G rose 1.61 V above S and the ramp took 3,100 time points.

Cause
  While BT - BB is about 1 V, N1's pull-down (two NMOS W/L 0.42/20 in series, gate BT) carries
  only nA. BT rises with VHIGH through the charge diode, and INS, the command mirror's diode
  node, must rise with it: the displacement current of INS's and YS's capacitance flows
  through the mirror's diode, and its 4x copy into N1 beats the pull-down. N1 follows BT and
  the chain drives G to BT.

Fix
  Open. What is needed is a hold of N1 (or of N4) that is strong while BT - BB is small and
  lets go once the pull-down works (BT - BB above about 3 V), or a command path that cannot
  carry displacement current while VDD is below its minimum (for example the cascode's gate
  taken from a VDD-qualified level instead of VHIGH). A MIM of 20 fF from N1 to BB (and N2
  to BT) was tried: the opening then took 32 ns after FLIP_G fell instead of 19 (flip
  bench, tt) and the ramp did not finish (the step fell to 1e-14 s at 5.29 us), so it was
  taken out.
