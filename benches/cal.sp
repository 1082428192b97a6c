* cal: the flip path with its start-up search, on transistors, and the flip ratio it reaches
* kimflip specification, section 5 (row 3, with mismatch); kimflip architecture, section 6.
* The whole macro (bridge, zero-crossing comparators, glue, one-shot, flip switches, residue
* comparator, reference and the synthesised kf_ctrl) with the specification's CP, RP,
* inductor and sink, and a faster tone: 300 Hz with VP kept at 4.8 V (IP = 90 uA), so a
* flip comes every 6.7 clock periods (1.67 ms). (The plan's three clock periods are too few:
* the arming guard needs four clock edges after the flip, doc/notes/ctrl-arming-latency.rst.)
* Six flips calibrate; the ratio is taken on the seventh and eighth flips, the first two
* with the frozen code.
* ratio = |VBF just after the flip| / |VBF just before it| (just after: 1 us after FLIP
* falls, when the switches are open and LX has settled).
.param ip=90u ftone=300 vd_at=0 vh_at=0 rst_at=50u clk_at=125u en_off=1
.include benches/fixture.inc

.control
save v(vdd) v(vhar_p) v(vhar_n) v(xk.flip) v(cald) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 1u 14.5m 0 2u
let vbf = v(vhar_p) - v(vhar_n)
* flips 7 and 8: VBF at FLIP's rising edge, and 1 us after its falling edge
meas tran t7r when v(xk.flip)={vdd/2} rise=7
meas tran t7f when v(xk.flip)={vdd/2} fall=7
meas tran t8r when v(xk.flip)={vdd/2} rise=8
meas tran t8f when v(xk.flip)={vdd/2} fall=8
let t7a = t7f + 1e-6
let t8a = t8f + 1e-6
meas tran vb7 find vbf at=$&t7r
meas tran va7s find vbf at=$&t7a
meas tran vb8 find vbf at=$&t8r
meas tran va8s find vbf at=$&t8a
let ratio7 = abs(va7s)/abs(vb7)
let ratio8 = abs(va8s)/abs(vb8)
let ratio = (ratio7 lt ratio8)*ratio7 + (ratio7 ge ratio8)*ratio8
meas tran cd find v(cald) at=$&t7r
meas tran d0 find v(d0) at=$&t7r
meas tran d1 find v(d1) at=$&t7r
meas tran d2 find v(d2) at=$&t7r
meas tran d3 find v(d3) at=$&t7r
meas tran d4 find v(d4) at=$&t7r
meas tran d5 find v(d5) at=$&t7r
let code = (d0 gt 0.9) + 2*(d1 gt 0.9) + 4*(d2 gt 0.9) + 8*(d3 gt 0.9) + 16*(d4 gt 0.9) + 32*(d5 gt 0.9)
let cal_done = cd gt 0.9
let w7_us = (t7f - t7r)*1e6
print code cal_done w7_us ratio7 ratio8
* the row's figure only for a frozen code: a search that did not finish gives no ratio
if cal_done
  print ratio
else
  echo "cal: the code was not frozen at the seventh flip; no ratio"
end
.endc
.end
