* ctrl_rule: kf_ctrl's search rule (rtl/kf_ctrl.sv) for one flip, as control lines. The
* search starts at code = 32, under = 32 (DELAY = 100000, CAL_DONE low); under is the bit
* under test. In: resn (RES after the strobe, 0 or 1), dirb (0 for a flip from state A,
* VBF > 0; 1 from state B). Early (the switch current still in the flip's direction at
* FLIP's fall: early = RES xor dirb) keeps the bit, late clears it; the next lower bit is
* set. After six flips under = 0 and code is frozen.
let early = (resn + dirb) eq 1
if early = 0
  let code = code - under
end
let under = floor(under/2)
let code = code + under
