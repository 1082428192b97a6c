kf_ref: POR_N's switches took the whole of VHIGH, and RST fell back
====================================================================

Seen
  With POR_N's second cut (switches on a full 0/VHIGH swing), the harvest bench at tt
  (``signoff sim signoff/kimflip.toml harvest --corner tt -j 1``, schematic) read
  v_gate_max 5.0005 V, on VHIGH 5.0 V: the RST inverter (gate HI at VHIGH, drain RST at 0),
  the charging switch (gate RST at 0, source on VHIGH) and the reset switches (gate RST
  at 0, drain DL at VHIGH once the delay is over). At ff_hot (VHIGH 5.5 V) the same devices
  stand at the 5.5 V gate rating with nothing to spare (the rest of the macro keeps 0.06 V).
  The first cascoded cut then chattered in a private deck (VHIGH first, VDD falling slowly;
  tt, 0 C): RST rose, its supply MR (a follower from VT with 0.5 nA) fell from 2.1 to
  1.2 V while RST's gate load charged, RST fell back, DT rose again and POR_N rose for a few
  us before the reset took hold.

Cause
  A node pulled to VHIGH by a current source reaches VHIGH exactly, and a gate at 0 against
  it, or at VHIGH against VSS, takes the whole supply. MR had no charge for RST's edge, and
  the fast discharge of DL and DT coupled into VT, MR's own reference.

Fix
  NMOS cascodes (W/L 0.42/0.5) with their gate on VT between every node that swings to
  VHIGH (DV, HI, DL, DT) and the devices below, whose nodes stop near VT less a threshold
  (2.2-2.7 V); RST's inverter on MR (about 2.1 V) with 0.2 pF on MR; no charging switch (the
  reset switch takes the charging current while RST is high); the reset switches long (W/L
  0.42/20, about 7 us for CD). Largest gate voltage of the POR_N devices in the private deck
  over VHIGH first, VDD first and the dip: 4.93 V at ff, 70 C (XNS, gate G to drain DT), one
  POR_N rise a supply ramp at every corner. VT still dips by up to 0.55 V for about 8 us
  while the reset takes hold (VDD falling); READY's detector only conducts more then. The
  harvest bench then read v_gate_max 4.954 V at tt and 5.436 V at ff_hot (``signoff sim
  signoff/kimflip.toml harvest --corner C -j 1``, schematic), both on READY's inverter as
  before.
