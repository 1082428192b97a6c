Benches: ngspice's reset forgets the save list
==============================================

Seen
  The flip-path benches set a flip's direction (or the cal bench its code, CAL_DONE and
  state) with ``alterparam`` and ``reset`` before each transient. A four-line deck with
  ``save v(a)``: the first transient kept a and time; after ``reset`` the second kept every
  node and branch (a, b, v1#branch, time). In the sweep bench of the landing before this
  one (reset at the start of each direction and before each search flip), the run at tt
  held 672 MB and took about 20 CPU s a flip late in the run; the same flips with no reset
  held 451 MB and took about 10 s a flip on the same loaded machine.

Cause
  ``reset`` reloads the circuit, and with it the analysis' output list, which ``save``
  commands in the control section had set.

Fix
  The single-flip benches read the circuit once and set each flip with ``alter`` only
  (benches/flippath.inc: the direction by VPRE through a bench switch, the code, CAL_DONE
  and the forced offset by sources). The cal bench, whose direction is also a state of the
  zero-crossing comparators (``.ic``), still resets before each flip and repeats its
  ``save`` line after each ``reset``.
