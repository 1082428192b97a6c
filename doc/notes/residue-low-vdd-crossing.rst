kf_residue: wrong decisions at VDD 1.62 V with VHIGH 5.5 V (the previous cell)
==============================================================================

Seen
  The flip bench at the crossing tt_vdd_lo_vh_hi (tt, 27 C, VDD 1.62 V, VHIGH 5.5 V;
  ``signoff sim benches/crossings.toml flip --corner tt_vdd_lo_vh_hi``, schematic, the
  residue comparator of the landing before this one): RES read 0 at widths 1.95 and 2.05 us,
  where 11.3 and 5.8 mA still flowed from LX to VHAR_N at the opening (RES must read 1), and
  0 at 2.25 us (right). At the three sign-off corners and the four other crossings every
  decision was right.

Cause
  Not analysed: that cell took no decision below about -0.3 V in and had 9-16 mV of
  offset at 0 V (doc/notes/residue-negative-common-mode.rst); it was replaced before the
  crossing was looked into.

Fix
  The complementary comparator (doc/notes/residue-complementary-inputs.rst). The same
  crossing then read RES 1 at 1.95, 2.05 and 2.15 us (0.33 mA at the opening), 0 at 2.25
  and 2.35 us, and the resoff bench at every crossing found the nominal offset within
  0.1 mV (its search's resolution).
