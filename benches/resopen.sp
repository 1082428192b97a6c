* resopen

.param wflip = 2.15u
.param tfl = 0.3u
.param tmax = 1n
.param vbf0 = 3
.csparam tmaxc = {tmax}
.csparam vhalf = {vdd/2}

CP VHAR_P VHAR_N 10n
RP VHAR_P VHAR_N 1meg
L1 VHAR_P LXL 47u ic=0
RL LXL LX 3.4
VREC VRS 0 3.0
RREC VRS VRECT 10
CREC VRECT 0 1u
VVH VHS 0 {vhigh}
RVH VHS VHIGH 10
CVH VHIGH 0 100n
VVD VDS 0 {vdd}
RVD VDS VDD 10
CVD VDD 0 10n
VFL FLS 0 pulse(0 {vdd} {tfl} 10n 10n {wflip} 100u)
RFL1 FLS STROBE 100
RFL2 FLS FLIP_G 100

XBR VHAR_P VHAR_N VRECT VSS VDD 0 kf_bridge
XFS FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD 0 kf_flipsw
XRS STROBE LX VHAR_N RES VHIGH VDD 0 kf_residue
VSSN VSS 0 0
.ic v(VHAR_P)={max(vbf0,0)} v(VHAR_N)={max(-vbf0,0)} v(LX)={max(vbf0,0)} v(LXL)={max(vbf0,0)}
.ic v(VRECT)=3.0 v(xrs.qb)={vdd} v(res)=0

.control
save v(strobe) v(res) v(xrs.o1) v(xrs.o2) v(xfs.g) v(xfs.s) i(l1)
let margin = 1000
let npmax = 0
let d = 0
while d < 2
  if d = 1
    alterparam vbf0 = -3
  end
  reset
  tran 1n 2.6u 0 $&tmaxc
  let np = length(time)
  let npmax = npmax*(npmax ge np) + np*(np gt npmax)
  let vgsw = v(xfs.g) - v(xfs.s)
  let dO = abs(v(xrs.o2) - v(xrs.o1))
  let tstb = -1
  let topen = -1
  let tdec = -1
  let isw = 0
  let resv = -1
  meas tran tstb when v(strobe)=vhalf fall=1 from=2.4u
  meas tran topen when vgsw=1.0 fall=1 from=2.4u
  meas tran tdec when dO=vhalf rise=1 from=2.4u
  if topen lt 0
    echo "resopen: the switches did not open"
    quit 1
  end
  meas tran isw find i(l1) at=$&topen
  meas tran resv find v(res) at=2.59u
  if tdec lt 0
    echo "resopen: the comparator took no decision"
    quit 1
  end
  let td = (tdec - tstb)*1e9
  let to = (topen - tstb)*1e9
  let m = to - td
  let margin = margin*(margin le m) + m*(m lt margin)
  let isw_ma = isw*1e3
  let resn = resv/v(vdd)[0]
  if d = 0
    echo "t_dec_ns_p = $&td"
    echo "t_open_ns_p = $&to"
    echo "res_p = $&resn"
    echo "isw_open_ma_p = $&isw_ma"
  end
  if d = 1
    echo "t_dec_ns_n = $&td"
    echo "t_open_ns_n = $&to"
    echo "res_n = $&resn"
    echo "isw_open_ma_n = $&isw_ma"
  end
  let d = d + 1
end
echo "open_margin_ns = $&margin"
echo "pts_max = $&npmax"
.endc
.end
