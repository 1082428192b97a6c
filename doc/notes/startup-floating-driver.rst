startup: the flip switches' driver turned on for 0.3 us during the supply ramp
==============================================================================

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
  Three things, seen in scratch copies of the bench's deck (tt, 2 us step limit, 15 us):

  - The command was on. D1's slow edge was made by a g5v0d10v5 PMOS charging its node DA;
    while VDD was below that PMOS's threshold (VDD 0.4-1.0 V, 4-6.5 us) DA stayed at VSS
    and the hd inverter after it put D1 at VDD: the sink conducted and the mirror lifted N1
    to BT. MBB's gate NOR(FA, D1) was low with it, and when D1 fell at 6.5 us MBB pulled BB
    down by 0.3 V at once, so BT - BB (and G, through the gate PMOS) jumped.
  - With the sink's switch held off in the scratch copy, G - S still reached 1.62 V: while
    BT - BB is about 1 V, N1's pull-down (gate BT) carries nA, and N1 follows whichever rail
    its capacitance ties it to. Most of it (the mirror's drains in BT's n-well, the first
    inverter's PMOS gate, about 5 fF) is to BT: N1 sat at 0.6-0.8 of BT - BB, above the
    first inverter's threshold, and the chain drove G to BT.
  - INS, the mirror's diode node, must rise with BT; its displacement current came through
    the diode and its copy into N1.

Fix
  In cells/kf_flipsw.spice:

  - D1's slow edge is the NMOS's: an hd inverter gives FB = not FLIP_G, a g5v0d10v5
    inverter (PMOS W/L 1/0.5, NMOS 0.42/0.5) into the same 120 fF MIM, an hd buffer gives
    D1. While VDD is below the thick devices' threshold the node stays at VSS and D1 is low:
    the sink cannot be commanded before VDD is valid. MBB's gate is NOR(FLIP_G, DL), DL a
    second such stage with a slower NMOS (0.42/1) so that BB is held again where it was
    before, after the residue comparator has decided; it too is low without VDD, so MBB
    holds BB as soon as VDD passes the threshold.
  - A 20 fF MIM (3 x 3 um) from N1 to BB: with no current N1 follows BB, at about 0.2 of
    BT - BB, while the pull-down cannot hold it. An NMOS gate of W/L 2/2 in its place
    (12 fF only above threshold) was enough at tt and ss_cold but not at ff_hot (N1 at 0.6
    of BT - BB, G - S 1.06 V).
  - Two PMOS W/L 0.42/20 in series from BT to INS, gate BB: while BT - BB is small they are
    the widest-open path to INS and carry its displacement current; with the sink on they
    take 0.8-1.0 uA of it; when it stops they help the diode lift INS.
  - To keep the opening delay within 10-25 ns with the MIM on N1: one pull-down NMOS (W/L
    0.42/20, 7.0-10.9 uA) instead of two in series, and a mirror of 8x instead of 4x
    (14-44 uA into N1 with the command). Two in series with the MIM gave 28.6 ns at tt.

  Start-up bench, schematic, after the fix (100 us, VHIGH and VDD from 0 in 10 us):
  vgs_sw_max 0.045 V at tt, 0.045 at ss_cold, 0.013 at ff_hot, each the same at the 2 us
  and the 0.2 us step limit (603 and 1,008 time points at tt, 764 and 1,165 at ss_cold, 942
  and 1,324 at ff_hot); every run ends in the off state with READY high. Flip bench,
  schematic, opening delay after the strobe: 17.6-18.0 ns at tt, 24.2-24.8 at ss_cold
  (29.3-29.7 before), 15.5-15.8 at ff_hot; energy from VHIGH 0.23-0.25 nJ a flip at tt
  (0.19-0.21 before: the mirror's larger current); the largest device voltages at ff_hot,
  VHIGH 5.5 V: Vgs 5.23 V, Vgd 5.25 V, Vds 5.23 V. RES read 1, 1, 1, 1, 0 at tt: at 2.25 us
  (-5.4 mA at the opening) the residue comparator settled to RES = 1 with -15 mV at its
  inputs while none of the driver's nodes moved (D1 fell after it had settled), and 2.24 and
  2.26 us read 0; that decision is the comparator's and stays open.

Later (open): with the deep n-well junctions modelled with their capacitance
(doc/notes/flipsw-dnw-diode-noise.rst) the ramp's displacement current through the S
p-well's junction lifts S by up to 1 V while the tie XGN cannot yet act (BT - BB under
about 1 V), and G, held only by Cgs, sits up to 0.3 V below S: the switches are firmly off
at both step limits. When the tie takes over G snaps to S; at the 2 us limit Gear overshoots
that snap (vgs_sw_max 0.035 / 0.191 / 0.385 V at tt / ss_cold / ff_hot, against 0.018 /
0.078 / 0.006 V at 0.2 us; startup bench, doc/runs.rst). Every run ends off with READY
high, but the positive G-S figure moves with the step limit: a defined G-S while BT - BB is
small (a tie that works from zero bootstrap voltage) is still to be drawn.
