Zero-crossing comparator: false forward current while VBF passes zero
=====================================================================

Seen
  Schematic, tt, scratch run of kf_bridge and kf_zcd with a weak harvester (VP = 2.4 V,
  flipping off, so the bridge should never conduct): the sink received -0.63 uW, i.e. the
  macro took charge from VRECT. Each time VBF passed through zero, VHAR_P sat at -22 mV for
  a while, ZC_P fell, FWD closed S_OUT, and P2 dumped VRECT into VHAR_N (a 200 uA pulse).
  The same pulses appeared, smaller, at every crossing of the strong harvester.

Cause
  While VBF passes through zero both piezo terminals are below a threshold voltage, so both
  low-side devices are off (each one's gate is the other terminal). The falling terminal is
  then held only by junctions and subthreshold current; the displacement current of the
  node capacitances (nA) pulls it to about -20 mV, past the -15 mV threshold that was meant
  to indicate 15 uA through a 1 kohm device. The threshold reads current only while the
  device is on.

Fix
  Each comparator is qualified by the other terminal (cells/kf_zcd.spice): while the other
  terminal is below about 1.1 V, a pull-up holds the comparator's second stage in its
  reverse state (ZC high, falling threshold -15 mV). The weak-harvester run then gave
  -6e-5 uW (20 pA of leakage); the strong one lost its crossing pulses. The zcd bench checks
  the qualifier (zc_held_min_v: ZC_P stays at VDD with the other terminal at 0.5 V).
  The qualifier tripped at 0.87 V, not 1.1 V, and let go at once; it now holds below about
  half of VRECT (1.35-1.59 V over the corners) and lets go 15-22 us after the other
  terminal has risen (doc/notes/zcd-overload-false-forward.rst).
