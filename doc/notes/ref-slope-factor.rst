kf_ref: 30 nA instead of 20 nA with the planned 2.3 Mohm
========================================================

Seen
  With R = 2.3 Mohm (res_xhigh_po, w 0.35 um, l 312 um through kf_rxhigh) and K = 4, the
  first benches/ref.sp run at tt (5.0 V, 27 C, schematic) gave 29.9 nA at IBOS, with 60 mV
  across R.

Cause
  The plan took n = 1.3 for I = n*Ut*ln(K)/R (46 mV across R). The kit's g5v0d10v5 NMOS
  at 20-30 nA shows n of about 1.7 (60 mV). A wider M1 (W/L 10 instead of 2, deeper in weak
  inversion) changed it by under 2%.

Fix
  R raised to about 3.4 Mohm (l 460 um), which gives about 21 nA at IBOS at tt, 5.0 V,
  27 C (benches/ref.sp, schematic). The loop gain 1/(1 + ln K) does not depend on R and
  stays about 0.37-0.42.
