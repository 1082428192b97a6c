kf_ref: READY's level shifter took the whole of VHIGH on its gate
==================================================================

Seen
  The harvest bench at ff_hot (``signoff sim signoff/kimflip.toml harvest --corner ff_hot
  -j 1``, schematic, VHIGH 5.5 V) read v_gate_max 5.4389 V at xk.xrf.xmni and xk.xrf.xmpi:
  the thick-oxide inverter that turns READY's detector node Z (0/VHIGH) into ZB (0/VDD).
  Its NMOS has Z on its gate against VSS, so it holds only while VHIGH stays within 5.5 V,
  with no margin by design.

Cause
  Z is pulled to VHIGH by a current source and reaches VHIGH exactly; the inverter's gate
  took it directly, unlike POR_N's branch, whose nodes stop below VT
  (doc/notes/powerup-por-ratings.rst).

Fix
  An NMOS cascode (W/L 0.42/0.5) with its gate on VT between Z and the inverter's input
  ZN, as in POR_N's branch: ZN stops at VT less a threshold (2.2-2.7 V), above VDD, so the
  inverter's PMOS is off when Z is high; 18 fF of MIM keeps ZN at VSS while nothing drives
  it. The same harvest run then read 4.936 V as kf_ref's largest gate voltage (XMS, start-up
  device) and 5.4121 V for the whole macro (the residue comparator's tail, xk.xrs.xmt); the
  harvest itself did not move (100.03 uW, code 53 after six flips, flip ratio 0.856 after the
  freeze, against 99.99 uW, 53 and 0.856 before). The ref bench at tt and ff_hot met every
  row it met before.
