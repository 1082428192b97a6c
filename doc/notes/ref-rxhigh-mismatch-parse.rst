kf_rxhigh: the wrapper failed to parse in the kit's mismatch mode
=================================================================

Seen
  The first `signoff sim ... oneshot` run with mismatch samples stopped every sample with
  "Formula() error ... tc1x=$" in kf_rxhigh; the same netlist ran without mismatch.

Cause
  The wrapper computed tc1 in a subcircuit `.param` from the kit's sheet parameter
  sw_sky130_fd_pr__res_xhigh_po_rs. With MC_MM_SWITCH = 1 the kit's parameters carry
  random functions, and ngspice's numparam left the subcircuit parameter unresolved.

Fix
  The coefficients are written out inside the behavioural source's own expression. The
  values at 0 and 70 C are unchanged (tests/test_rxhigh_tc.py passes), and the mismatch
  runs parse.
