* flipcode: control lines that set the flip path's DELAY sources (benches/flippath.inc) to
* the vector code, each bit at VDD (vector vddc) or 0
let b0 = vddc*(code - 2*floor(code/2))
let b1 = vddc*(floor(code/2) - 2*floor(code/4))
let b2 = vddc*(floor(code/4) - 2*floor(code/8))
let b3 = vddc*(floor(code/8) - 2*floor(code/16))
let b4 = vddc*(floor(code/16) - 2*floor(code/32))
let b5 = vddc*floor(code/32)
alter vc0 dc = $&b0
alter vc1 dc = $&b1
alter vc2 dc = $&b2
alter vc3 dc = $&b3
alter vc4 dc = $&b4
alter vc5 dc = $&b5
