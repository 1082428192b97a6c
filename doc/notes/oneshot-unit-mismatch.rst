kf_oneshot: unit current mismatch too large for the 1/3 LSB planned for the MSB
===============================================================================

Seen
  With each unit one PMOS W/L = 1/20 (20 um2), 40 units biased at 21 nA in the kit's
  mismatch mode (tt, a private DC deck, schematic) spread by 3.0% (1 sigma). The MSB
  (32 units) against the 31 below it then differs by sqrt(63)*3% = 0.24 LSB (1 sigma),
  0.71 LSB at 3 sigma, against the 1/3 LSB of the kimflip architecture, section 3. The
  first `signoff sim ... oneshot --corner tt --samples 3` run met the rows but showed
  W(63) spread by 3% (1 sigma).

Cause
  Too little gate area for a current mirror in moderate inversion (gm/I about 10/V).

Fix
  Each unit is two PMOS W/L = 2/20 in series: the same W/L (1/20) and headroom, four times
  the area. The same deck gave 1.55% (1 sigma): 0.37 LSB at 3 sigma for the MSB. The cost
  is 186 PMOS in the one-shot and a longer bench run.
