zcdoff: a 3sigma row on a threshold's middle judged nothing
===========================================================

Seen
  Schematic, ``signoff sim signoff/kimflip.toml zcdoff`` (30 samples a corner). With the
  rows as ``statistic = "3sigma"``, ``max = 10``: first "not measured: off_p_mv is
  -15.373, at most 10 by its sign alone"; with ``as_printed`` for the two figures, "met:
  -1.67 mV (at most 10) at tt, 3sigma of 30 samples; 2 values from -13.82 to -1.67". The
  samples' own spread: sigma 2.02 mV (ZC_P) and 3.18 mV (ZC_N) at tt, 2.02 / 3.17 at
  ss_cold, 2.04 / 3.24 at ff_hot; means -7.8, -6.7 and -9.2 mV.

Cause
  signoff's 3sigma statistic judges the mean plus and minus three sigma, not three sigma
  alone. The middle of each comparator's hysteresis window sits near -7 mV by design
  (+2 and -15 mV thresholds), so both values lay under the 10 mV bound whatever the spread.

Fix
  The rows take ``statistic = "sigma"`` with ``max = 3.333`` (a third of the 10 mV budget
  for 3 sigma, the offset that the arming bench forces). The thresholds' own shift with the
  corner is in every arming run already, on top of which the bench forces the offset.
