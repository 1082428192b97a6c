* known-answer deck for scripts/ratings_ctl.py and scripts/ratings.py
* One NMOS at the top and one PMOS inside a subcircuit, with an internal net.
* Gate G swings 0.5 to 4.5 V (2.5 V + 2 V sine); source S sits at 1.0 V, drain D at 3.5 V,
* body at 0. Expected for XN: |Vgs| 3.5, |Vgd| 3.0, |Vgb| 4.5, |Vds| 2.5.
* XP (inside XW): source on W_TOP = 4.0 V, body on the internal net NW (= 4.0 V through
* 1 ohm), gate G, drain on the internal net MID tied to 0.5 V through 1 ohm:
* |Vgs| = 3.5, |Vgd| = 4.0, |Vgb| = 3.5, |Vds| = 3.5.
* So v_gate_max = 4.5 (XN, Vgb) and v_drain_max = 3.5 (XP, Vds).
.subckt wrap G TOP LOW
XP MID G TOP NW sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
RNW NW TOP 1
RMID MID LOW 1
.ends wrap
XN D G S 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW G TOPN LOWN wrap
VG G 0 sin(2.5 2 1k)
VS S 0 1.0
VDR D 0 3.5
VT TOPN 0 4.0
VL LOWN 0 0.5
