* resoff

VVH VHS 0 {vhigh}
RVH VHS VHIGH 10
CVH VHIGH 0 100n
VVD VDS 0 {vdd}
RVD VDS VDD 10
CVD VDD 0 10n
VFL FLS 0 pulse(0 {vdd} 20n 1n 1n 1u 2u)
RFL FLS STROBE 100
* the inputs (set by alter from the control section)
VN VNS 0 0
RN VNS VHN 1
VL VLS 0 0
RL VLS LX 1
XRS STROBE LX VHN RES VHIGH VDD 0 kf_residue
* RES's load: the logic's input buffer and wire, as in the top level
XLR RES 0 0 VDD VDD RESB sky130_fd_sc_hd__buf_1
CW5 RES 0 10f
.ic v(xrs.qb)={vdd} v(res)=0
.options method=gear
.csparam vhalf = {vdd/2}
* step limit (`--at tmax=5n` checks the decisions at a ten times smaller one)
.param tmax = 50n
.csparam tmaxc = {tmax}

.control
save v(res)
* every vector that lives across a transient is made here, before the first one
let cms = vector(5)
let cms[0] = -0.7
let cms[1] = 0
let cms[2] = 1.2
let cms[3] = 2.5
let cms[4] = 3.0
let lo = 0
let hi = 0
let vdx = 0
let vl = 0
let vc = 0
let off = 0
let np = 0
let npmax = 0
let k = 0
let j = 0
while k < 5
  let vc = cms[k]
  let lo = -0.025
  let hi = 0.025
  let j = 0
  while j < 8
    let vdx = (lo + hi)/2
    let vl = vc + vdx
    alter vn dc = $&vc
    alter vl dc = $&vl
    tran 1n 1.08u 0 $&tmaxc
    let np = length(time)
    let npmax = npmax*(npmax ge np) + np*(np gt npmax)
    let rr = -1
    meas tran rr find v(res) at=1.08u
    if rr lt 0
      echo "resoff: no RES reading"
      quit 1
    end
    if rr gt vhalf
      let hi = vdx
    else
      let lo = vdx
    end
    let j = j + 1
  end
  let off = (lo + hi)/2*1e3
  if k = 0
    echo "off_cmneg_mv = $&off"
  end
  if k = 1
    echo "off_cm0_mv = $&off"
  end
  if k = 2
    echo "off_cm12_mv = $&off"
  end
  if k = 3
    echo "off_cm25_mv = $&off"
  end
  if k = 4
    echo "off_cm30_mv = $&off"
  end
  let k = k + 1
end
echo "pts_max = $&npmax"
.endc
.end
