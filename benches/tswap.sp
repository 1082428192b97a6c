* tswap

.param tmx = 200n
.csparam tmx = {tmx}
.csparam vhalf = {vdd/2}
.csparam vddc = {vdd}

.include benches/flippath.inc

.control
save v(vhar_p) v(vhar_n) v(flip) v(res) v(xos.lev) v(xos.xrl.rtc)
* every vector that lives across a transient is made here, before the first one: a vector
* made later belongs to that transient's plot and is gone after the next
let vh = vhalf
let cs = 0
let ts = 0
let tm = 0
let code = 0
let under = 0
let dir = 0
let dirb = 0
let resn = 0
let early = 0
let vpre = 0
let wlast = 0
let clast = 0
let kk = 0
let tk = 0
let rmin = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let tend = 0
let pts_mean = 0
let ptsmax = 0
let ptssum = 0
let nflip = 0
let tlist = vector(2)
let tlist[0] = 0
let tlist[1] = 70
let cs = 0
while cs < 2
  let ts = tlist[cs]
  let tm = tlist[1 - cs]
  * ---- the search at ts
  let code = 32
  let under = 32
  let dirb = 0
  * the width bound: W(code) = W(63)*13/(76 - code) (kf_oneshot), from the last width
  let wlast = 8u*13/44
  let clast = 32
  option temp = $&ts
  alter vcd dc = 0
  while under ge 1
    let vpre = 3.0 - 6.0*dirb
    alter vpre dc = $&vpre
.include benches/flipcode.inc
    let tend = 0.2u + 1.3*wlast*(76 - clast)/(76 - code) + 1.3u
    tran 10n $&tend 0 $&tmx
    let npts = length(time)
    let ptssum = ptssum + npts
    let nflip = nflip + 1
    let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
    meas tran tr when v(flip)=$&vh rise=1
    meas tran tf when v(flip)=$&vh fall=1
    let ta = tf + 1.0u
    if ta gt tend
      echo "tswap: FLIP fell at $&tf s, less than 1 us before the run's end $&tend s"
      quit 1
    end
    let wlast = tf - tr
    let clast = code
    meas tran resv find v(res) at=$&ta
    let resn = resv gt vh
    echo "search at $&ts C: dir $&dirb, code $&code, res $&resn"
.include benches/ctrl_rule.inc
    let dirb = 1 - dirb
  end
  if cs = 0
    echo "code_0 = $&code"
  else
    echo "code_70 = $&code"
  end
  * ---- the frozen code, CAL_DONE high, at ts then at tm, both directions
  let kk = 0
  while kk < 2
    let tk = ts*(kk eq 0) + tm*(kk eq 1)
    if cs = 0
      if kk = 0
        set rname = ratio_0to0
        set wname = w_ns_0at0
      else
        set rname = ratio_0to70
        set wname = w_ns_0at70
      end
    else
      if kk = 0
        set rname = ratio_70to70
        set wname = w_ns_70at70
      else
        set rname = ratio_70to0
        set wname = w_ns_70at0
      end
    end
    let rmin = 10
    option temp = $&tk
    alter vcd dc = $&vddc
.include benches/flipcode.inc
    let dir = 0
    while dir < 2
      let vpre = 3.0 - 6.0*dir
      alter vpre dc = $&vpre
      let tend = 0.2u + 1.4*wlast*(76 - clast)/(76 - code) + 1.3u
      tran 10n $&tend 0 $&tmx
      let npts = length(time)
      let ptssum = ptssum + npts
      let nflip = nflip + 1
      let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
      let vbf = v(vhar_p) - v(vhar_n)
      meas tran tr when v(flip)=$&vh rise=1
      meas tran tf when v(flip)=$&vh fall=1
      let ta = tf + 1.0u
      if ta gt tend
        echo "tswap: FLIP fell at $&tf s, less than 1 us before the run's end $&tend s"
        quit 1
      end
      meas tran vbf0 find vbf at=0.19u
      meas tran vbf1 find vbf at=$&ta
      let ratio = abs(vbf1)/abs(vbf0)
      echo "frozen at $&ts C, flip at $&tk C, dir $&dir: ratio $&ratio"
      let rmin = rmin*(rmin le ratio) + ratio*(ratio lt rmin)
      if dir = 0
        let wns = (tf - tr)*1e9
        echo "$wname = $&wns"
        * kf_rxhigh's restored temperature term in the one-shot's resistor (xrl, LEV to VSS),
        * as a share of the kit device's own voltage, 50 ns before the trip:
        * tc1*(T - 25) + tc2*(T - 25)^2
        let tq = tf - 50n
        let vkv = v(xos.lev) - v(xos.xrl.rtc)
        let vtv = v(xos.xrl.rtc)
        meas tran vk find vkv at=$&tq
        meas tran vt find vtv at=$&tq
        let rx_tc = vt/vk
        echo "kf_rxhigh temperature term at $&tk C: $&rx_tc of the kit voltage"
      end
      let dir = dir + 1
    end
    echo "$rname = $&rmin"
    let kk = kk + 1
  end
  let cs = cs + 1
end
let pts_mean = ptssum/nflip
echo "pts_max = $&ptsmax"
echo "pts_mean = $&pts_mean"
echo "n_flips_run = $&nflip"
.endc
.end
