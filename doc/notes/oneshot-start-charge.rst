kf_oneshot: a start charge fixed per group of the DAC
====================================================

Seen
  The cell before this change switched each group of units (SD0-SD5, SI0, SLV) onto RAMP
  or LEV with one 1/0.5 PMOS a group at the drain side. Between pulses a group net sat at
  VDD; as a pulse started its charge went onto RAMP. That charge is fixed per group, not
  per unit: with an estimated wire load on each group net (oneshot bench, nominal,
  schematic) step_min was 14.46 ns with none, -16.5 ns with 20 fF and -62.6 ns with 40 fF
  at tt, at the major carry 31 to 32 where four more nets switch on. Without wire the
  smallest step fell at codes 4-6 in 28 of 31 runs, where the start charge dominated, and
  W(0) rested on it (0.783 us at ss against about 1.11 us from R*C alone).

  Tried first, switches at the source side (every unit drain on RAMP, each group's sources
  switched from VDD by switches scaled with the group): the oneshot bench at tt (schematic,
  40 fF on each array net, first mismatch sample) gave W(0) = 4.11 us and widths falling
  from code 0 to 19 (step_min -973 ns). Between pulses the units' sources fall to about
  1 V; as a pulse starts they rise by about 0.8 V, and through the gate capacitance of
  some 90 units that lifts the gate line IBOS far more than its 10 pF can hold: the units
  nearly turn off and recover through the bias diode's 20 nA over tens of microseconds.

  Then every unit on all the time with its drain steered (below), first with one switch
  pair a group (m = 2^i): ff_hot, nominal, 100 ns step limit, step_min 2.7 ns, the steps
  alternating 3-5 ns (odd codes) and 8-15 ns (even codes) at the short end. Near the end
  of a ramp (above about 0.86 V at ff_hot, where LEV is 1.16 V) RAMP rises above the
  level at which the switches hold a group net, and the switched-on groups' nets follow
  it: their capacitance then adds to the ramp's. A group net's wire is fixed per group,
  so the step from n to n - 1 units loses one net's share whenever a group turns off and
  fewer turn on (from odd n: group 0 off).

Cause
  A charge or a capacitance that does not grow with the count of units a code turns on,
  on a node that moves during the pulse: a group net's wire, or a unit whose channel
  forms or collapses at every pulse (the gate line then takes that channel charge).

Fix
  - Every unit runs all the time; its drain is steered onto RAMP while its bit is on and
    to VSS (the ramp's starting level) otherwise, by a pair of 1/0.5 PMOS switches of
    equal size, so the drain node sits at the same source-follower level on either side
    and nothing in the array swings as a pulse starts; the gate line carries the same
    channels at every instant.
  - Bits 0-4 (31 units) have a switch pair of their own per unit: each drain node follows
    RAMP at the ramp's end with its own junctions only, a share in proportion to the
    count, which only adds a constant to every width. Bit 5 and I0 keep one pair a group
    (m = 32, m = 13): I0 is on at every code, and bit 5's net, which crosses the array
    with 40 fF, changes only at the major carry (D 31 to 32), where the unit step is 2.2%
    of the width and the net's share about 0.6%. ff_hot, nominal, 10 ns step limit (ramp
    MIM 24.2 um): that step is 12.7 ns against 21.5 and 23.1 ns beside it, step_min 7.9 ns
    at codes 2-3; with bit 4 also one pair a group the same dip fell at D 15 to 16 (6.1 ns
    against 11.5).
    One pair a unit everywhere doubles the transistors: 15.4 against 7.4 CPU s for the
    same four pulses.
  - The level's 14 units are always on into R, so LEV holds its value between pulses; a
    2 pF MIM on LEV keeps the comparator's turn-on kick to about 10 mV, back within 1 mV
    before the next pulse (oneshot-comparator-idle.rst).
  - The ramp capacitor is 23.5 x 23.5 um (28.7 before): W(0) had rested on the start
    charge (oneshot-dac-ratio.rst).

  Cost: 90 units at about 20 nA run all the time: the oneshot bench's p_avg_uw at tt is
  3.49 uW (0.17 uW before), inside the 6 uW for the whole macro after the code freezes
  (0.78 uW there before this change).
