Gate ratings at ff_hot: the residue comparator's floating tail node and a gate on VHIGH
=======================================================================================

Seen
  Schematic, the harvest bench at ff_hot (VHIGH 5.5 V, 70 C), once the run finished there
  (doc/notes/flipsw-clamp-body-resistance.rst, doc/notes/flipsw-dnw-diode-noise.rst):
  rating_gate 5.86 V, over the 5.5 V of the g5v0d10v5 gate.

  - kf_residue XMT (the tail PMOS, gate TG at VHC, drain CS): 5.86 V from gate to drain.
    A scratch copy of the deck showed CS at -0.64 V through the whole first flip: as the
    switches close, LX falls by 2.4 V in 1 ns, the input pair's gate capacitance takes the
    floating CS (the pair's source and n-well) down with it, and the pair's drain junctions
    (drains held at VSS in reset) catch it at -0.64 V. VHC was 5.22 V.
  - kf_residue XLP1 (level shifter PMOS, gate TGB): 5.72 V from gate to source. As the
    strobe's window opens TG falls by VHC in 0.3 ns and EVB by VDD; through XLP2's and
    XLN2's gate-drain capacitance they pulled TGB to -0.54 V for about a nanosecond.
  - kf_flipsw XMSS2 (the command sink's cascode, gate on VHIGH, body VSS): 5.5036 V from
    gate to body: VHIGH itself, which the 2 us step limit let overshoot the end of its
    supply ramp by 3.6 mV (5.5000 V with 0.2 us steps). A gate on VHIGH with its body at
    VSS sits at the rating with no margin at the top of the supply range.

Cause
  A node left floating in reset (CS), a small node between two fast edges (TGB), and a gate
  biased at the supply rail: each within a few hundred mV of the rating at the top of the
  supply range.

Fix
  - kf_residue: CS is held at VSS in reset by XMR5 (gate EVB, W 10 um), like the pair's
    drains and the outputs; the tail lifts it at the window's start. With W 1 um CS still
    dipped to -0.41 V, with 4 um to -0.28 V (XMT's gate to drain 5.506 V).
  - kf_residue: TGB carries 20 fF of MIM (XCTB).
  - kf_flipsw: XMSS2's gate is VCG, VHIGH through a p+/n-well junction onto 0.2 pF
    (as kf_residue's VHC), 0.18 V below VHIGH.

  Harvest bench, ff_hot, 2 us step limit, the cells of doc/runs.rst: XMT 5.40 V (gate to
  drain), XLP1 5.31 V, XMSS2 5.33 V; the largest of all, 5.44 V, is kf_ref's XMPI/XMNI
  (gate on VHIGH less 0.06 V). rating_gate met at every corner. The same CS reset also
  settled the comparator's decisions near zero current (doc/notes/residue-common-mode-
  decision.rst).
