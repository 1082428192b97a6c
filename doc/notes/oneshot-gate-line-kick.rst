kf_oneshot: units at twice their current and LEV stuck at VDD
=============================================================

Seen
  First benches/oneshot.sp run at tt (schematic, supplies ramped in 10 us, codes from
  70 us): all 64 pulses came, W(63) = 4.56 us, but W(0) = 0.66 us against 0.83 us
  expected, and LEV sat at 1.67 V (VDD 1.8 V) instead of 1.0 V. The IBOS gate line fell by
  82 mV when a pulse started, and the ramp slope gave about 46 nA a unit against 21 nA in
  the IBOS diode.

Cause
  Two things. (1) Between pulses the unit sources sit in triode with no current (drain at
  VDD); at a pulse start 91 units move into saturation and give up a third of their
  channel charge to the gate line, whose own capacitance is only the units' gates, so the
  line steps down by about Vov/3 and every unit carries up to twice its current. The level
  branch then needs more than VDD across R: its units leave saturation and W(0) loses the
  ratio law. (2) The bench started the codes 60 us after the supply ramp, while the gate
  line, charged through one diode at 20 nA, takes about 0.3 ms to settle: IBOS was still
  0.60 V against 0.71 V settled.

Fix
  A 10 pF MIM from IBOS to VDD (CDEC) takes the channel charge: the step is 19 mV (0.710 to
  0.691 V) in the same run from the settled state; the rest moves LEV and the ramp current
  alike and cancels in W = R*C*14/(14 + n). LEV lowered to about 0.8 V (R 2.7 Mohm), with
  C 1.7 pF for the same R*C, so the level units stay saturated with 30% more current at
  1.62 V. The bench starts from the operating point with the reference running (.nodeset)
  and triggers from 5 us. W(0) then read 0.78 us at tt (single-device units, I0 of 14).
  With the later two-device units (four times the gate area on the same 10 pF) the step is
  larger and W(0) at tt reads 0.64 us instead of the 0.77 us of the plain ratio law; the
  error grows with the number of units switched on, so it keeps the widths in code order,
  and it only helps the W(0) row.

Open
  In the whole circuit the gate line settles about 0.3 ms after the reference starts, and
  READY does not wait for it: a flip in that time has a wrong width. READY's delay (or a
  faster gate line) is a change to kf_ref or kf_ctrl, not made here.

Since the steered DAC
  The units no longer change state as a pulse starts (oneshot-start-charge.rst). A
  five-pulse copy of the oneshot deck at tt (schematic, nominal, codes 0-4, 50 ns step
  limit, trtol 1): IBOS 664.52 mV before each pulse, 664.04-664.06 mV at its lowest in
  the pulse (0.48 mV, from the switch lines' edges), back before the next. LEV drops by
  about 11.6 mV as the comparator's tail turns on and stands 0.9 mV higher before the
  later pulses than before the first (the 2 pF MIM on LEV recovering through R).
