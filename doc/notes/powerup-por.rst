kf_ref: POR_N, and a detector that chattered when VDD fell
==========================================================

Why
  With VHIGH first, READY is high before VDD exists; if RST_N rises with VDD, kf_ctrl's
  registers were never reset (design review T4). POR_N is kf_ctrl's VDD power-on reset,
  made in kf_ref on the VHIGH side with the reference's currents (its first cut only
  followed READY).

How (cells/kf_ref.spice)
  A detector: an NMOS with its gate on VDD sitting on a diode, against a quarter of the
  reference current, pulls DVN low once VDD exceeds the two gate drops; while VDD is invalid
  one unit of the reference current goes into the diode, which raises the trip
  (hysteresis). RST, made from it on a 2.1 V rail, is 0 V while VDD is valid. While RST is
  low, a quarter of the reference current charges 1.9 pF from VSS; the delay ends when that
  node is one stack diode above the READY stack's tap T3 (independent of VHIGH). DT then
  rises and leaves kf_ref through a thick-oxide inverter on VDD and a kit inverter, as READY
  does. RST high empties the capacitor and pulls DT down; an NMOS passes VDD to the kit
  inverter's input while RST is high, so POR_N is low from the VDD where the kit inverter
  works. Cascodes on VT keep every device off the whole of VHIGH
  (doc/notes/powerup-por-ratings.rst).

Seen (the first try)
  The reset switches of the capacitor and of DT had their sources on the detector's diode
  node DS, because DV's low level is DS, not 0 V. In a private deck (VHIGH first, VDD
  falling slowly from 1.62 V, ss, 0 C, schematic), DV rose at VDD = 1.35 V, the switch
  emptied 4.3 V of the capacitor into DS, DS jumped and then fell under its rest level, DV
  fell back to "valid" and rose for good only at VDD = 1.17 V, 60 us later. The delay also
  started from DS (0.3-0.6 V), not from VSS, so that a restart after a dip was 10-15%
  shorter than the first one (ff, 70 C: 404 us from VDD's return to 1.62 V).

Cause
  A charge dump into the detector's own high-impedance node (a diode at a few nA).

Fix
  An inverter from the hysteresis device's drain gives RST, 0 V while VDD is valid and high
  while it is not (first on VHIGH, then on a 2.1 V rail: doc/notes/powerup-por-ratings.rst);
  every switch takes RST and empties to VSS. DV then moves once, and the delay starts from
  VSS in every case.

Figures (``signoff sim signoff/kimflip.toml ref --corner C -j 2``, schematic, 0 / 70 C)
  ======== ============ ============ ============ ============ ================ =========
  corner   t_por_us     t_por_vh_us  t_por_vd_us  t_por_dip_us vdd_on / off (V) p (uW)
  ======== ============ ============ ============ ============ ================ =========
  tt       1512 / 969   1485 / 895   1452 / 935   1510 / 961   1.451 / 1.276    0.390 /
           (27 C: 1268)                                        1.154 / 0.956    0.534
  ss_cold  2063 / 1314  2045 / 1241  1987 / 1268  2061 / 1304  1.513 / 1.340    0.290 /
                                                               1.215 / 1.017    0.401
  ff_hot   1062 / 686   1027 / 607   1016 / 660   1058 / 678   1.391 / 1.221    0.540 /
                                                               1.100 / 0.904    0.732
  ======== ============ ============ ============ ============ ================ =========

  vdd_on and vdd_off are given at 0 C, then at 70 C. p is p_total_uw; at tt, 27 C it is
  0.443 uW against 0.412 with POR_N's first cut. With 10 mismatch samples
  (``--samples 10``, at the corner's own temperature): ff_hot, 70 C: t_por_vh_us 563 to 643
  (sigma 25), t_por_us 668 to 750, vdd_on_v 1.087 to 1.119 V, vdd_off_v 0.894 to 0.924 V;
  ss_cold, 0 C: t_por_us 1995 to 2346 (sigma 96), vdd_on_v 1.499 to 1.530 V (sigma 8.7 mV),
  vdd_off_v 1.324 to 1.358 V. The shortest delay is VHIGH first with VDD's slow (400 us)
  ramp, counted from VDD reaching 1.62 V: the delay counts from the detector's trip, 1.10 V
  there. Each run: about 3,300 time points, 12 CPU s.

Open
  The delay spreads 0.56-2.35 ms (the reference current 2:1 over the corners, the MIM
  capacitor and T3 with it). The harvest bench's first crossing is at 2.5 ms: at ss_cold
  (POR_N at about 2.1 ms) kf_ctrl is not armed yet, the search starts one half period
  later and CAL_DONE comes at 18.1 ms instead of 15.6 ms
  (``signoff sim signoff/kimflip.toml harvest --corner ss_cold -j 1``, schematic: rows met,
  code 41, ratio 0.856, but the flipping window from 17.6 ms follows the sixth search flip,
  not a frozen one); at tt and ff_hot the first flip is still at 2.5 ms.

  The lowest falling trip, 0.89 V (ff, 70 C, with mismatch), stays well above the level
  where the kit's flip-flops hold state: in a private deck (two
  sky130_fd_sc_hd__dfrtp_1 from the kit's netlist holding 1 and 0, clock low, VDD down to
  V for 100 us and back; ss, tt and ff at 0 and 70 C, schematic) both states came back
  down to V = 0.3 V; at 0.2 V ss, 0 C lost the 1, at 0.1 V ff, 70 C did.
