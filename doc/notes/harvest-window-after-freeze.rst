harvest: the flipping window measured after a search flip at ss_cold
=====================================================================

Seen
  Schematic, the harvest bench at ss_cold once kf_ref made POR_N (``signoff sim
  signoff/kimflip.toml harvest --corner ss_cold``): POR_N rose about 2.1 ms after the supply
  ramp, after the first crossing at 2.5 ms, so the search started at 5 ms and CAL_DONE rose
  at 18.1 ms. The fixed window 17.6-20.1 ms then followed the sixth search flip, not a flip
  with the frozen code; every row still held (100.24 uW, code 41, ratio 0.856), so no row
  showed it.

Cause
  The bench's windows were fixed times chosen for a search that starts at the first
  crossing; the power-on reset's delay (0.6-2.1 ms over the corners) moves the search by a
  half period where it ends after 2.5 ms.

Fix
  benches/harvest.sp runs 27.6 ms and measures with flipping over 20.1-22.6 ms, after the
  flip at 20 ms, which follows CAL_DONE at every corner; FLIP_EN falls at 22.7 ms and the
  no-flip window is 25.1-27.6 ms. A run whose CAL_DONE rises after 20 ms prints no figure
  with flipping, so the rows fail rather than judge a search flip. In the clean-clone CI run
  of commit 08bcc78: 100.15 / 100.14 / 99.99 uW at tt / ss_cold / ff_hot, CAL_DONE at 15.6 /
  18.1 / 15.6 ms.
