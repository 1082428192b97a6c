Calibration logic in SPICE: wrong flop states from the integration, not from the logic
======================================================================================

Seen
  Schematic, tt, 1.8 V, 27 C: ``build/rtl/kf_ctrl.spice`` (the 67 synthesised cells) in
  plain ngspice with the kit's cell netlists; 4 kHz clock, inputs through 1 kohm with
  10 ns edges; a scripted 3.8 ms sequence (leave reset, arm, one flip in each direction).
  Expected: code 32, then 48 at the clock edge at 2.26 ms, then 40 at 3.51 ms, and a
  quiescent supply current of a few nA. Runs of the same deck:

  ============================== ======================================================
  integration, step limit        outcome
  ============================== ======================================================
  trapezoidal, 5 us and 2 us     right codes at the right edges; 2.8 nA average
  trapezoidal, 0.1 us            right codes; but one synchroniser flop sat with its
                                 internal nodes at 0.8-1.1 V from a clock edge to the
                                 next falling edge (125 us), drawing 17 uA
  trapezoidal, 10 us and 25 us   second decision lost: the toggle flop clocked by FLIP's
                                 falling edge went to 0 and back to 1 within 3 ns
  trapezoidal, 25 us, trtol=1    no decision at all
  gear, 2 us, 5 us and 25 us     positive-edge flops also took their inputs at falling
                                 clock edges; codes 32, 48, 56; 3.8 uA average
  gear, 5 us, trtol=1            no decision at all
  ============================== ======================================================

  The same netlist is right in Icarus with the kit's cell models
  (``tests/test_ctrl.py``), and the input of each failing flop was steady for
  microseconds around its clock edge.

Cause
  Numerical. At the first short steps after a long quiet stretch the integration put the
  internal nodes of the master-slave flops through a one-step jump or a step-to-step
  oscillation (seen on the toggle flop's output and on the slave node of a set flop),
  enough to open a latch whose clock is still mid-swing, or to hold a latch at its balance
  point. A flop whose input is fed back from its own output (the toggle, the SAR
  registers) shows it as a wrong state.

Fix
  Benches that include ``kf_ctrl`` use the default trapezoidal integration with the step
  limited to 2-5 us (``tran TSTEP TSTOP 0 TMAX``, TMAX between 2u and 5u), the setting
  that gave the right sequence and the nA supply current here. A bench that reads supply
  power from a run with the logic checks that no flop sits mid-rail (a quiescent current
  far above the few nA of the 67 cells is the sign). CPU on this machine: about 9 s per
  simulated ms at 5 us, 12 s at 2 us, 100 s at 0.1 us, for the logic alone.

Covered by
  The scratch runs listed above, all from one deck; a bench whose code sequence disagrees
  with ``tests/test_ctrl.py`` points here first.
