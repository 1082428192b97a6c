* flip

.param wflip = 2.15u
.param tfl = 0.3u

* ---- harvester capacitance and parallel loss, no piezo current
CP VHAR_P VHAR_N 10n
RP VHAR_P VHAR_N 1meg
* ---- inductor off core: 47 uH with 3.4 ohm (Q 20 at 232 kHz)
L1 VHAR_P LXL 47u ic=0
RL LXL LX 3.4
* ---- rectifier node held at 3.0 V by a sink with series R and decoupling
VREC VRS 0 3.0
RREC VRS VRECT 10
CREC VRECT 0 1u
* ---- supplies through source resistance
VVH VHS 0 {vhigh}
RVH VHS VHIGH 10
CVH VHIGH 0 100n
VVD VDS 0 {vdd}
RVD VDS VDD 10
CVD VDD 0 10n
* ---- FLIP (= STROBE) and FLIP_G from one bench pulse, 10 ns edges, through 100 ohm each
VFL FLS 0 pulse(0 {vdd} {tfl} 10n 10n {wflip} 100u)
RFL1 FLS STROBE 100
RFL2 FLS FLIP_G 100

XBR VHAR_P VHAR_N VRECT VSS VDD 0 kf_bridge
XFS FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD 0 kf_flipsw
XRS STROBE LX VHAR_N RES VHIGH VDD 0 kf_residue
VSSN VSS 0 0

.ic v(VHAR_P)=3.0 v(VHAR_N)=0 v(LX)=3.0 v(LXL)=3.0 v(VRECT)=3.0
.ic v(xrs.qb)={vdd} v(res)=0

* Trapezoidal integration, as every other bench (the configuration's xmu 0.45). With the
* level-controlled driver of kf_flipsw the run passes the VRECT crossing and the opening
* without the stall that once needed Gear (doc/notes/flipsw-trap-ringing.rst), and Gear at
* this bench's 1 ns steps read the flip ratio 0.017 low (0.832 against 0.851 at 2.15 us;
* Gear at a 0.1 ns limit 0.848): doc/notes/flipsw-gear-flip-ratio.rst
.control
set wr_singlescale
let widths = vector(5)
let widths[0] = 1.95u
let widths[1] = 2.05u
let widths[2] = 2.15u
let widths[3] = 2.25u
let widths[4] = 2.35u
let vgsmax = 0
let vgdmax = 0
let vgbmax = 0
let vdsmax = 0
let k = 0
while k < 5
  let wk = widths[k]
  alterparam wflip = $&wk
  reset
  let tend = 0.3u + wk + 1.6u
  tran 1n $&tend
  let wns = floor(wk*1e9 + 0.5)
  let vbf = v(vhar_p) - v(vhar_n)
  let vgsw = v(xfs.g) - v(xfs.s)
  let vlxn = v(lx) - v(vhar_n)
  let dlx = abs(v(lx) - v(vhar_p))
  let pvh = -v(vhs)*i(vvh)
  * failed measures keep old values inside the loop: preset each one
  let vbf0 = 0
  let vbf1 = 0
  let topen = 0
  let tstb = 0
  let isw = 0
  let resv = 0
  let evh = 0
  let tls = 0
  let ipk = 0
  let vsw = 0
  let tbeg = 0.3u + wk
  meas tran vbf0 find vbf at=0.25u
  meas tran vbf1 find vbf at=$&tend
  let ratio = abs(vbf1)/abs(vbf0)
  * opening: G-S falls through 1 V after the pulse's falling edge
  meas tran topen when vgsw=1.0 fall=1 from=$&tbeg
  meas tran isw find i(l1) at=$&topen
  meas tran tstb when v(strobe)=0.9 fall=1 from=$&tbeg
  let topen_ns = (topen - tstb)*1e9
  meas tran resv find v(res) at=$&tend
  * energy from VHIGH over the flip (no static current to subtract)
  meas tran evh integ pvh from=0.2u to=$&tend
  * the bootstrap is refilled through its charge diode more slowly than the run lasts: the
  * charge still missing at the end (C_BOOT = 80 pF times the drop of BT-BB) is counted as
  * drawn from VHIGH too
  let vbt = v(xfs.bt) - v(xfs.bb)
  let vb0 = 0
  let vb1 = 0
  meas tran vb0 find vbt at=0.25u
  meas tran vb1 find vbt at=$&tend
  let evh = evh + v(vhs)[0]*80p*(vb0 - vb1)
  * LX settling: the last time |V(LX) - V(VHAR_P)| leaves 0.1 V
  meas tran tls when dlx=0.1 fall=last
  let settle = (tls - topen)*1e6
  * R(M1)+R(M2)+wiring (0.4 ohm of it) at the ring's peak current, a quarter ring period
  * (1.07 us) after the switches close
  meas tran ipk find i(l1) at=1.36u
  meas tran vsw find vlxn at=1.36u
  let ron = vsw/ipk
  let e_nj = evh*1e9
  let isw_ma = isw*1e3
  let resn = resv/v(vdd)[0]
  echo "ratio_$&wns = $&ratio"
  echo "isw_open_ma_$&wns = $&isw_ma"
  echo "res_$&wns = $&resn"
  echo "e_vhigh_nj_$&wns = $&e_nj"
  echo "t_open_ns_$&wns = $&topen_ns"
  echo "lx_settle_us_$&wns = $&settle"
  if k = 2
    let ipk_ma = ipk*1e3
    echo "ron_ohm = $&ron"
    echo "ipk_ma = $&ipk_ma"
  end
  * device voltages: flip switches, bootstrap devices, driver, residue input pair
  let gs1 = vecmax(abs(vgsw))
  let gs2 = vecmax(abs(v(xfs.n4) - v(xfs.bt)))
  let gs3 = vecmax(abs(v(xfs.n4) - v(xfs.s)))
  let gs4 = vecmax(abs(v(xfs.bt) - v(xfs.bb)))
  let gs5 = vecmax(abs(v(xrs.cs) - v(lx)))
  let gs6 = vecmax(abs(v(xrs.cs) - v(vhar_n)))
  let gs7 = vecmax(abs(v(xfs.g) - v(xfs.bb)))
  let gs8 = vecmax(abs(v(xfs.bt) - v(xfs.g)))
  let gsv = vector(8)
  let gsv[0] = gs1
  let gsv[1] = gs2
  let gsv[2] = gs3
  let gsv[3] = gs4
  let gsv[4] = gs5
  let gsv[5] = gs6
  let gsv[6] = gs7
  let gsv[7] = gs8
  let gs = vecmax(gsv)
  let gd1 = vecmax(abs(v(xfs.g) - v(xfs.lxi)))
  let gd2 = vecmax(abs(v(xfs.g) - v(xfs.vni)))
  let gd3 = vecmax(abs(v(xfs.n4) - v(xfs.g)))
  let gd4 = vecmax(abs(v(vhigh) - v(xfs.ins)))
  let gd5 = vecmax(abs(v(xfs.bt) - v(xfs.n1)))
  let gd6 = vecmax(abs(v(xfs.bbg) - v(xfs.bb)))
  let gdv = vector(6)
  let gdv[0] = gd1
  let gdv[1] = gd2
  let gdv[2] = gd3
  let gdv[3] = gd4
  let gdv[4] = gd5
  let gdv[5] = gd6
  let gd = vecmax(gdv)
  let gbv = vector(4)
  let gbv[0] = gs1
  let gbv[1] = gs3
  let gbv[2] = gs5
  let gbv[3] = gs6
  let gb = vecmax(gbv)
  let dsv = vector(5)
  let dsv[0] = vecmax(abs(v(xfs.lxi) - v(xfs.s)))
  let dsv[1] = vecmax(abs(v(xfs.vni) - v(xfs.s)))
  let dsv[2] = vecmax(abs(v(xfs.ins) - v(xfs.ys)))
  let dsv[3] = vecmax(abs(v(xfs.bt) - v(xfs.g)))
  let dsv[4] = vecmax(abs(v(xfs.bb)))
  let ds = vecmax(dsv)
  let vgsmax = vgsmax*(vgsmax ge gs) + gs*(gs gt vgsmax)
  let vgdmax = vgdmax*(vgdmax ge gd) + gd*(gd gt vgdmax)
  let vgbmax = vgbmax*(vgbmax ge gb) + gb*(gb gt vgbmax)
  let vdsmax = vdsmax*(vdsmax ge ds) + ds*(ds gt vdsmax)
  let smin = vecmin(v(xfs.s))
  echo "s_min_v_$&wns = $&smin"
  let k = k + 1
end
echo "vgs_max = $&vgsmax"
echo "vgd_max = $&vgdmax"
echo "vgb_max = $&vgbmax"
echo "vds_max = $&vdsmax"
.endc
.end
