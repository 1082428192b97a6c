kf_oneshot: a width that follows xhigh_po's temperature coefficient
===================================================================

Seen
  The design review's S1: with R of res_xhigh_po alone, W = k*R*C follows R's
  coefficient (restored by kf_rxhigh): the one-shot's R (w 0.35, l 365 um) read 2.863,
  2.679 and 2.408 Mohm at 0, 27 and 70 C (DC runs, tt, res nom), 16% from end to end, so
  a code frozen at one temperature end is 16% off at the other.

Cause
  xhigh_po is the only R in W, and its coefficient (-1.47e-3/K - 5e-7/K * sheet value,
  -2.47e-3/K at nom) is not cancelled by anything else in W.

Fix, first form (a failure)
  A series pair, 74 um of xhigh_po at LEV and 2,486 um of high_po below it (4.56 times
  its value). The kit states high_po's tc1 = 0.514e-3/K and tc2 = 1.22e-6/K^2 about
  30 C, in a plain resistor model, and ngspice applies them (no wrapper is needed: 400 um of
  w 0.35 read 393.84, 398.94 and 408.53 kohm at 0, 27 and 70 C, the kit's law within
  0.01%). The pair held within +-0.17% over 0-70 C at each res corner, and the oneshot
  bench ran at every corner and temperature, but one of ten mismatch runs
  (``signoff sim benches/extra.toml oneshot --corner ff_hot --samples 5 --at frozen=0,1``,
  sample 5 searching) lost FLIP's end from slot 3 on: the node between the two resistors
  stood at -3,619 V, LEV at 4.02 V, and the comparator never tripped again. The kit's
  xhigh_po body is r = rbody*(1.1228 - 0.1228*sqrt(1 + (1.304*|V|*Efac)^2)), which falls
  to zero and below at about 700 V across a 74 um piece (about 3,400 V for the 365 um one);
  the series pair's middle node, held by no junction, let Newton's iteration reach that
  branch at the trip (the same run from a 50 us transient stayed clean).

Fix
  A parallel pair: xhigh_po (kf_rxhigh) w 0.35, l 2,409 um and high_po w 0.35, l 3,653 um,
  both from LEV to VSS, 3.015 Mohm at 27 C. Over 0-70 C (DC runs at 0, 10, 27, 35, 50 and
  70 C) it reads 3.0154-3.0163 Mohm at nom, 3.4356-3.4410 at high and 2.5680-2.5732 at
  low: within +-0.1%. The failing run above, with the parallel pair, gave all 64 pulses
  (w0 0.490, w63 3.798 us, step_min 10.1 ns).

  R flat makes LEV follow the reference current, which rises about 1.5:1 from 0 to 70 C.
  With R of the same value the comparator's tail at ss_cold had 3 mV and the trip needed
  39 mV of overdrive (390 ns at code 63), so R is 12% larger than the 2.7 Mohm before and
  C 12% smaller (MIM 28.7 x 28.7 um). At code 63, in one-code probe runs (schematic): LEV
  0.76 V at ss_cold (the tail at 9 mV, 17 mV of overdrive, about 150 ns of delay), and at
  70 C with VDD 1.62 V 1.09-1.29 V from ss to ff, where W(63) at ff reads 0.25% shorter
  than at 1.98 V: the DAC keeps its current.

  Widths (``signoff sim benches/extra.toml oneshot --corner C --samples 0 --at
  temp=0,27,70``, schematic, nominal), us at 0 / 27 / 70 C:

  =======  =====================  =====================  =====================
  corner   code 0                 code 32                code 63
  =======  =====================  =====================  =====================
  tt       0.627 / 0.631 / 0.632  1.329 / 1.337 / 1.345  5.202 / 5.187 / 5.180
  ss       0.783 / 0.781 / 0.768  1.678 / 1.676 / 1.685  6.652 / 6.484 / 6.470
  ff       0.492 / 0.497 / 0.499  1.024 / 1.029 / 1.035  4.008 / 4.005 / 3.999
  =======  =====================  =====================  =====================

  (ss with res and cap high and VDD 1.62 V, ff with both low and VDD 1.98 V, as the
  corners ss_cold and ff_hot.) The largest spread is +-1.4% (ss, code 63, the comparator's
  delay at 0 C), against +-4%. The series pair, in the same runs, gave ss code 0 at
  0.927 / 0.936 / 0.850 us (+-4.8%), and tt code 0 at 0.733 / 0.745 / 0.714 us: with the
  parallel pair's capacitance on LEV the level units' drain charge lifts LEV less at a
  pulse's start, and the short widths depend less on it.

Open
  The comparator's tail at ss_cold still runs on a few mV; a lower-threshold input or a
  smaller tail current would give it room. The front of LEV still carries the level
  units' drain charge at short codes (at ff_hot code 0, 1.66 V at the trip against 1.31 V
  settled), which leaves the DAC's units within 0.3 V of VDD there.
