flipsw: the flip bench under Gear read the flip ratio 0.017 low
===============================================================

Seen
  Schematic, tt, width 2.15 us, the flip bench deck run in the scratch folder with the
  level-controlled driver: flip ratio 0.832 with Gear (the bench's method then, about 1 ns
  steps), 0.848 with Gear at a 0.1 ns step limit, 0.851 with the trapezoidal rule (xmu
  0.45, the configuration's) at about 1 ns steps. The runs part at the closing (0.31 us):
  VHAR_N, LX and S move differently within ns of the switches closing onto LX's 15 pF
  snubber and clamp capacitance, and BB dips to -0.81 V under Gear against -0.18 V under
  the trapezoidal rule.

Cause
  Gear's second-order formula damps what it cannot resolve; the closing moves the charge of
  LX's snubber and clamps into VHAR_N through about 3 ohm within ps, and Gear's error there
  is not small at 1 ns steps. Gear was chosen for the flip bench because the trapezoidal
  rule stalled at VRECT (flipsw-trap-ringing.rst); with the level-controlled driver it no
  longer stalls.

Fix
  The flip bench integrates with the trapezoidal rule like every other bench (the
  configuration's xmu 0.45). At tt it reads 0.819, 0.844, 0.851, 0.832, 0.781 at the five
  widths (Gear had read 0.806, 0.828, 0.833, 0.814, 0.764), 3.12 ohm, RES as the current's
  sign once the residue comparator had its regeneration loads
  (residue-one-step-decision.rst). The flip ratios recorded before this note were read
  under Gear and are about 0.017 low.
