kimflip blocks and their pins
=============================

One leaf SPICE subcircuit a file in ``cells/``; ``top/kimflip.spice`` only wires them, with
the glue cells (sky130_fd_sc_hd) and the synthesised ``kf_ctrl``. Supplies: VRECT 3.0 V
(rectifier output), VHIGH 4.5-5.5 V, VDD 1.62-1.98 V, one ground VSS (also the substrate).
Logic levels named "(VDD)" swing 0/VDD; analog devices are g5v0d10v5 only, with kit MIM
capacitors, poly resistors and diodes.

Port order of each subcircuit
-----------------------------

============= ==================================================================== =========================
subcircuit    ports, in order                                                      supply
============= ==================================================================== =========================
kf_bridge     VHAR_P VHAR_N VRECT FWD VDD VSS                                      VRECT (S_OUT driver)
kf_zcd        VHAR_P VHAR_N ZC_P ZC_N FLIP IBZ VDD VSS                             VDD
kf_oneshot    TRIG D0 D1 D2 D3 D4 D5 CAL_DONE FLIP IBOS VDD VSS                    VDD
kf_flipsw     FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD VSS                          VHIGH
kf_residue    STROBE LX VHAR_N RES VHIGH VDD VSS                                   VHIGH
kf_ref        IBZ IBOS READY POR_N VHIGH VDD VSS                                   VHIGH
kf_rxhigh     R0 R1 SUB (params w, l)                                              device wrapper
kf_ctrl       synthesised from rtl/kf_ctrl.sv, co-simulated in the macro's benches VDD
============= ==================================================================== =========================

Signals
-------

- FWD (VDD, into kf_bridge): 1 while a low-side comparator sees forward current; closes
  S_OUT (its gate swings 0/VRECT from a driver on VRECT).
- ZC_P, ZC_N (VDD, from kf_zcd): rise when VHAR_x > +2 mV (reverse current in the low-side
  device), fall only when VHAR_x < -15 mV (forward current).
- IBZ, IBOS: bias currents. kf_ref sinks a current from each of these nodes (the current
  flows out of the VDD block, through the node, into kf_ref); the VDD block takes it in a
  diode-connected PMOS to VDD and mirrors it. IBZ feeds both comparators of kf_zcd, IBOS the
  one-shot. Nominal 20 nA each.
- TRIG (VDD, into kf_oneshot): a rising edge starts a pulse unless one is running
  (non-retriggerable); TRIG held high gives no second pulse, and a TRIG already high at
  power-up is no edge. FLIP follows TRIG by about 10 ns at tt.
- D0..D5 (VDD): DELAY[5:0]; the width grows with the code (the DAC takes ~DELAY).
- CAL_DONE (VDD, from kf_ctrl into kf_oneshot): low while the search runs; the one-shot then
  adds half a unit of ramp current, so code D is as wide as code D - 1/2 once frozen and the
  search's "early: keep" ends within half a code of the optimum on either side.
- FLIP (VDD, from kf_oneshot): the flip pulse. FLIP_G = FLIP and not KILL drives
  kf_flipsw; FLIP itself is the residue comparator's STROBE, and holds both zero-crossing
  comparators in their reverse state (ZC high) until 15-21 us after it falls.
- STROBE (VDD, into kf_residue): the comparator decides at its falling edge and holds RES
  until the next falling edge.
- RES (VDD, from kf_residue): 1 when V(LX) > V(VHAR_N) at the strobe, the sign of the
  switch current.
- READY (VDD, from kf_ref): high once the reference current exceeds half its value and
  VHIGH exceeds 4.3 V.
- POR_N (VDD, from kf_ref into kf_ctrl): the VDD power-on reset. Low while VDD is below its
  valid level (detected on the VHIGH side with hysteresis) and for at least two clock
  periods after VDD becomes valid; kf_ctrl is reset while RST_N, READY or POR_N is low, so
  its registers start from reset whichever supply comes first.
