residue: no decision with the inputs below about -0.3 V
=======================================================

Seen
  Schematic. The cal bench with mismatch at ss_cold (``signoff sim signoff/kimflip.toml cal
  --corner ss_cold --samples 10``), with the comparator's tail reset device XMR5 at W 10 um:
  one sample of ten froze code 44, three codes late, flip ratio 0.738 (the others
  0.849-0.858; with XMR5 at W 20 um, in the clean-clone CI run of commit 08bcc78, every
  sample holds, 0.849-0.858). Its fourth flip, from state B at code 44 (2.35 us,
  late), read early; VHAR_N was at -0.69 V 22 ns after the strobe. A copy of the resoff
  bench with the common mode at -0.7 V and -0.4 V (nominal, tt, ss_cold and ff_hot) found no
  input within +-250 mV that makes RES read 0: RES is 1 whatever the sign. Probed at tt with
  V(LX) - V(VHAR_N) = -100 mV, 6 and 12 ns after STROBE falls: at -0.7 and -0.4 V in, O1 and
  O2 both stay at 1.6-1.8 V, within 50-140 mV of each other, with CS at 2.0-2.2 V; at -0.2 V
  and 0 V they split (O2 0.85 and 0.55 V, O1 at CS) and RES reads 0.

Cause
  With its gates 2.5-3 V below CS, the input pair is deep in triode: its two devices join O1
  and O2 to CS, and to each other, through a few hundred ohms, and the NMOS cross pair cannot
  split two outputs tied that firmly. Both outputs stay above the level shifters' threshold,
  both halves of the RES latch are driven, and RES reads 1. In flips from state B a late
  opening drives VHAR_N below VSS, where RES = 1 happens to mean late, which is why the
  nominal sweep and search read right; near the boundary (VHAR_N at -0.2 to -0.4 V) the
  decision is taken on a comparator that barely regenerates, and with mismatch it can read a
  late flip early.

Fix
  Open. Tried: the input pair as W/L 40/2 (the same 80 um2 of gate, a quarter of the 80/1
  pair's triode conductance). In copies of the resoff bench it decided from -0.7 V to 2.5 V
  in at every corner (nominal offsets within 0.6 mV), and the cal bench at ss_cold with 10
  samples froze codes 40-42 (flip ratio 0.848-0.858, the failing sample 0.857). resoff with
  30 samples a corner: 3 sigma 8.3 mV at 2.5 V, 9.6 mV at 0 V and 11.3 mV at -0.5 V (ff_hot,
  the worst). But the nominal cal run at ff_hot then read its second flip (state B, code 48,
  0.45 us early, -82 mV at the inputs) late: one 3.1 ns time step took FLIP's fall, the
  window's opening and both outputs' rise to 1.6 V, with O2 35 mV above O1 at its end, and
  the latch regenerated from there (the samples, at 470-520 points a flip against 416, read
  right). The faster pair let the simulator's step seed the decision, which the design must
  not allow, so the 80/1 pair stays until a comparator both regenerates below 0 V and keeps
  its decision's start slow enough for the step control to follow (a cascode between the pair
  and the outputs held a fixed drop below CS, or a tail that opens over a few ns). The
  residue_offset rows and search_loss_offn stay in signoff/pending; flip_ratio holds in CI,
  but a sample that decides near -0.3 V in can still read wrong. The resoff bench measures
  the offset at -0.5 V in too (residue_offset_cmneg), so that a fix is judged there.

  Closed by the complementary comparator (doc/notes/residue-complementary-inputs.rst): it
  decides from -0.7 to 3.0 V in at every corner, 3 sigma at most 3.44 mV at -0.7 V in.
