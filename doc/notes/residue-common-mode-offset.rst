residue: no regeneration at 0 V common mode, no decision at 2.5 V at ss_cold
==========================================================================

Seen
  Schematic. The cal bench with mismatch (``signoff sim benches/extra.toml cal --corner tt
  --samples 10``, first samples) froze code 42 (flip ratio 0.723) and code 52 (0.555)
  where the nominal run froze 48 (0.851): the flips from state B read early when late. The
  residue comparator alone (``signoff sim benches/extra.toml resoff --corner C --samples
  30``): at tt the offset's standard deviation was 3.0 mV with VHAR_N at 2.5 V but 42.5 mV at
  0 V (samples from -114 to +53 mV); at ss_cold, 2.5 V, RES never rose for inputs up to
  +250 mV in most samples, and the nominal comparator with +20 mV at its input left O2 at
  0.78 V at the end of its window (VHC had sagged from 4.06 to 3.57 V). The decisions are
  taken at these two levels: VHAR_N is 2.49 V at the strobe of a flip from VBF = +3 V and
  0.00 V from -3 V (sweep deck copy, ss_cold, code 40).

Cause
  Headroom. At 0 V in, the input pair's common source CS sits at about 1.3 V; the first
  cut's PMOS cross pair, stacked between the pair and the outputs, left the outputs under
  the NMOS threshold, so the latch never regenerated and the small devices' mismatch decided.
  At 2.5 V in and VHIGH 4.5 V, the comparator's 2 pF supply reservoir VHC lost 0.5 V to the
  decision's first nanoseconds and the pair's Vsg fell to about 1.07 V.

Fix
  kf_residue: the pair's drains are the outputs (the PMOS cross pair and its reset devices
  removed), the NMOS cross pair W/L 32/1 (2/0.5 could not sink the pair's current with its
  gate at 1.2 V; 16/1 neither: RES stayed 1 at 0 V), the input pair W/L 80/1 and VHC's
  reservoir 13 pF; the tail node's reset device XMR5 from 10 to 20 um (the wider pair couples
  twice the closing's edge into CS: XMT's gate to drain reached 5.523 V in the sweep at
  ff_hot with 10 um). resoff, 30 samples, 1 sigma at 2.5 V / 0 V: 1.98 / 3.72 mV (tt), 1.78 /
  2.83 mV (ss_cold), 2.10 / 5.03 mV (ff_hot); means 0.3-0.9 mV (runs made before XMR5 went
  from 10 to 20 um; it acts only in reset). The flip bench (``signoff sim
  benches/extra.toml flip --corner C``, on a copy of the cell with these devices and XMR5 at
  10 um) reads RES 1, 1, 0, 0, 0 (tt) and 1, 1, 1, 0, 0
  (ss_cold, ff_hot) for 1.95-2.35 us; at 2.15 us the current at the opening is +0.33 mA at
  ss_cold (early, now read so) and -0.51 mA at ff_hot (1.6 mV, inside the offset), and the
  switches open 15.3-24.5 ns after the strobe.

Open
  3 sigma (about the mean) is 5.3-6.3 mV at 2.5 V and 8.5-15.1 mV at 0 V over the three
  corners, over the 5 mV budget: the sweep's loss_offp and loss_offn are run with the largest
  (6.3 and 15.1 mV, ff_hot).
  With this cell the cal bench met flip_ratio at tt (10 samples, 0.857-0.858) and ff_hot
  (0.844-0.856), but not at ss_cold: sample 1 froze code 44 (0.738) where the others froze
  40-42; its fourth flip (state B, code 44, 2.35 us, three codes late) read early. In that
  flip the zero-crossing comparator fired 27 us before the current's zero crossing and
  VHAR_N was at -0.69 V 22 ns after the strobe; the same run with a 1 us step limit read the
  same. Whether the comparator decided at an input common mode below VSS (its tail then at
  about 0.7 V) or did not decide at all is not established.

  Closed by the complementary comparator (doc/notes/residue-complementary-inputs.rst): 3
  sigma 1.6-4.1 mV over -0.7 to 3.0 V in at the three corners.
