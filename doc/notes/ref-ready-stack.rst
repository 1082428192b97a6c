kf_ref: READY never rose (VHIGH threshold stack)
================================================

Seen
  The first READY detector compared VHIGH with a stack of six NMOS diodes fed with 10 nA.
  In the first benches/ref.sp runs (tt, schematic) READY stayed low at 0 C with VHIGH at
  5.0 V; a slow VHIGH ramp to 5.5 V showed the stack top at 5.49 V: it never conducted.
  A second try used PMOS diodes with the n-well tied to the lower terminal, which forward-
  biases the source-well junction: the stack conducted through the junctions, not the
  channels.

Cause
  NMOS diodes stacked on the common p-substrate: each one's threshold rises with its
  source voltage (body effect), so six of them need far more than 5 V at 10 nA. A PMOS
  diode's well must sit at its source, the higher terminal.

Fix
  Three PMOS diodes, each in its own n-well tied to its source (two W/L 1/48, one 1/4).
  The threshold on a slow VHIGH ramp at tt came out at 4.21, 4.06 and 3.83 V at 0, 27 and
  70 C (schematic; a private ramp deck, not a project bench): below the 4.5 V supply
  minimum, with a temperature coefficient of about -5 mV/K. READY's time is printed by
  benches/ref.sp as t_ready_us.

Open
  The threshold runs below the 4.3 V of the plan (4.06 V at 27 C) and falls about 5 mV/K. A
  narrower stack that moves it to 4.3 V at 27 C would reach about 4.5 V at 0 C and more at
  ss, where VHIGH may be 4.5 V and READY would then never rise; a threshold with a smaller
  temperature coefficient (a PTAT term against the diodes) is the next step.
