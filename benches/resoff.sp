* resoff: the residue comparator's input offset at the two common modes of its decisions
* kimflip specification, section 6 (the residue comparator's offset); kimflip architecture,
* section 3 (row kf_residue: 3 sigma <= 5 mV) and section 5 (search budget); design review S2
* and T1.
*
* kf_residue alone with one mismatch sample a run (`--samples N`): VHAR_N at vcm and LX at
* vcm + vd, each from a source through 1 ohm; STROBE (FLIP) a 100 ns pulse from a source
* through 100 ohm with 1 ns edges; VHIGH and VDD through 10 ohm. RES is read 140 ns after
* STROBE falls. A binary search over vd (13 decisions, +-250 mV, 0.06 mV at the end) finds
* the input at which RES changes: the offset, RES = 1 once V(LX) - V(VHAR_N) exceeds it.
* Three common modes, those of the strobe at the end of a flip: 2.5 V (a flip from VBF = +3 V
* ends with VHAR_N near +2.6 V, the sweep's direction p), 0 V (from -3 V, VHAR_N held at
* VSS by the bridge, direction n) and -0.5 V (a late opening from -3 V drives VHAR_N below
* VSS, doc/notes/residue-negative-common-mode.rst). Gear, as the flip-path benches
* (doc/notes/residue-trapezoidal-decision.rst).
* Printed: off_cm25_mv, off_cm0_mv, off_cmneg_mv (mV).

VVH VHS 0 {vhigh}
RVH VHS VHIGH 10
CVH VHIGH 0 100n
VVD VDS 0 {vdd}
RVD VDS VDD 10
CVD VDD 0 10n
VFL FLS 0 pulse(0 {vdd} 50n 1n 1n 100n 1u)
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

.control
save v(res)
* every vector that lives across a transient is made here, before the first one
let cms = vector(3)
let cms[0] = 2.5
let cms[1] = 0
let cms[2] = -0.5
let lo = 0
let hi = 0
let vdx = 0
let vl = 0
let vc = 0
let off = 0
let k = 0
let j = 0
while k < 3
  let vc = cms[k]
  let lo = -0.25
  let hi = 0.25
  let j = 0
  while j < 13
    let vdx = (lo + hi)/2
    let vl = vc + vdx
    alter vn dc = $&vc
    alter vl dc = $&vl
    tran 0.2n 300n 0 2n
    meas tran rr find v(res) at=290n
    if rr gt vhalf
      let hi = vdx
    else
      let lo = vdx
    end
    let j = j + 1
  end
  let off = (lo + hi)/2*1e3
  if k = 0
    echo "off_cm25_mv = $&off"
  end
  if k = 1
    echo "off_cm0_mv = $&off"
  end
  if k = 2
    echo "off_cmneg_mv = $&off"
  end
  let k = k + 1
end
.endc
.end
