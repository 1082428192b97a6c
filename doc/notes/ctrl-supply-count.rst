kf_ctrl's own supply power in the co-simulated macro
====================================================

Seen
  Schematic, tt. With kf_ctrl co-simulated (its gate-level netlist in Icarus inside
  ngspice), the logic between its port buffers draws no current, so the harvest bench's
  VHIGH and VDD power lacks it. A transistor run of the synthesised netlist
  (83 cells, the search of ``benches/cosim/ctrl_search.inc`` on a 1 MHz clock, 20 ns step
  limit, 100 us) took 4.6 minutes and froze code 63 where the co-simulated logic, given the
  same inputs, freezes 52 (``tests/test_cosim.py``); it read 12.9 nW of leakage and 1.23 pJ
  a clock cycle.

Cause
  The kit's flip-flops as transistors take states that depend on the time step
  (doc/notes/ctrl-spice-timestep.rst): a transistor run does not define the frozen state it
  is meant to measure, and it costs minutes a corner.

Fix
  kf_ctrl's share is counted from the kit's typical Liberty by ``scripts/ctrl_power.py``
  (tested in ``tests/test_ctrl_power.py``): the cells' leakage (0.46 nW) plus, at 4 kHz,
  the largest internal energy of every pin on the clock net with its C*VDD^2 and the clock
  buffer's own (1.62 pJ a cycle): 6.9 nW, written to ``build/rtl/kf_ctrl_power.inc`` and
  added to the macro's measured power as ``p_supply_uw``; the bench prints both parts. The
  transistor run's 12.9 nW of leakage, had it been counted, would add 0.013 uW against the
  row's 6 uW.
