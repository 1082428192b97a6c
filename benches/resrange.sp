* resrange

VVH VHS 0 {vhigh}
RVH VHS VHIGH 10
CVH VHIGH 0 100n
VVD VDS 0 {vdd}
RVD VDS VDD 10
CVD VDD 0 10n
VFL FLS 0 pulse(0 {vdd} 20n 1n 1n 1u 1.2u)
RFL FLS STROBE 100
VN VNS 0 0
RN VNS VHN 1
VL VLS 0 0
* the differential input: +5 mV, -5 mV from 1.1 us, +5 mV again from 2.3 us
VDF VLX VLS pulse(5m -5m 1.1u 1n 1n 1.2u 2.4u)
RL VLX LX 1
XRS STROBE LX VHN RES VHIGH VDD 0 kf_residue
XLR RES 0 0 VDD VDD RESB sky130_fd_sc_hd__buf_1
CW5 RES 0 10f
.ic v(xrs.qb)={vdd} v(res)=0
.options method=gear
.csparam vhalf = {vdd/2}
.param tmax = 20n
.csparam tmaxc = {tmax}

.control
save v(res) v(strobe) v(xrs.o1) v(xrs.o2)
let cms = vector(12)
let cms[0] = -0.7
let cms[1] = -0.4
let cms[2] = -0.1
let cms[3] = 0.2
let cms[4] = 0.5
let cms[5] = 0.8
let cms[6] = 1.1
let cms[7] = 1.4
let cms[8] = 1.8
let cms[9] = 2.2
let cms[10] = 2.6
let cms[11] = 3.0
let vc = 0
let nw = 0
let np = 0
let npmax = 0
let tdm = 0
let tst = vector(3)
let tst[0] = 1.021u
let tst[1] = 2.221u
let tst[2] = 3.421u
let k = 0
let s = 0
let tsf = 0
let tdc = 0
let rr = 0
while k < 12
  let vc = cms[k]
  alter vn dc = $&vc
  alter vl dc = $&vc
  tran 1n 3.5u 0 $&tmaxc
  let np = length(time)
  let npmax = npmax*(npmax ge np) + np*(np gt npmax)
  let dO = abs(v(xrs.o2) - v(xrs.o1))
  let s = 0
  while s < 3
    let t0 = tst[s] - 10n
    let tr = tst[s] + 60n
    let rr = -1
    let tsf = -1
    let tdc = -1
    meas tran rr find v(res) at=$&tr
    meas tran tsf when v(strobe)=vhalf fall=1 from=$&t0
    meas tran tdc when dO=vhalf rise=1 from=$&tsf
    if rr lt 0
      echo "resrange: no RES reading"
      quit 1
    end
    let want = 1 - (s eq 1)
    let ok = (want eq 1)*(rr gt vhalf) + (want eq 0)*(rr lt vhalf)
    let nw = nw + 1 - ok
    let td = (tdc - tsf)*1e9
    if tdc lt 0
      let td = 99
    end
    let tdm = tdm*(tdm ge td) + td*(td gt tdm)
    echo "cm $&vc V, strobe $&s: RES $&rr V (want $&want), outputs apart after $&td ns"
    let s = s + 1
  end
  let k = k + 1
end
echo "n_wrong = $&nw"
echo "t_dec_max_ns = $&tdm"
echo "pts_max = $&npmax"
.endc
.end
