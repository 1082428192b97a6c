* kf_ref bench: start-up from a 100 us supply ramp, then the loop gain (schematic)
*
* Start-up: VHIGH and VDD ramp from 0 to their corner values in 100 us through 10 ohm; IBZ
* and IBOS are each taken by a diode-connected PMOS to VDD, as in the VDD blocks; READY
* drives one logic inverter. t_start_us runs from the moment both supplies reach their
* minimum (VHIGH 4.5 V, VDD 1.62 V, less 0.5%: at ss_cold the ramps end there) to the
* moment the IBOS current enters, for good, the band of 5% about its final value (the value
* at 1.5 ms; 9999 if it stays under 5 nA). t_ready_us: READY's last rise, from the same
* moment (negative: READY rose before both supplies reached their minimum; 9999: never).
* p_total_uw: VHIGH and VDD power at 1.5 ms, the IBZ and IBOS currents included.
* Loop gain: two more copies of kf_ref on steady supplies. In each, a 1 F capacitor from
* the gate line G to an ac source forces v(G) at ac while leaving the operating point free.
* Copy A: the capacitor carries (Y1 - A)*v, Y1 the admittance of the M1 side at G, A the
* loop's own current fed back into G. Copy B: PG is also held at ac ground (1 F), which cuts
* the loop (M2's current no longer reaches MP1): it carries Y1*v. The positive feedback
* loop gain is T = A/Y1 = 1 - iA/iB, at 1 Hz (the gate line draws no current, so breaking
* the loop there is exact).

* supplies for the start-up copy: 100 us ramps through a real source resistance
vhs  vhs 0 pwl(0 0 100u {vhigh})
rhs  vhs vhigh 10
vds  vds 0 pwl(0 0 100u {vdd})
rds  vds vdd 10
xref ibz ibos ready por_n vhigh vdd 0 kf_ref
* the VDD blocks' input diodes (a PMOS diode of the one-shot's unit size, W/L = 1/20)
vmz  ibzd ibz 0
xpz  ibzd ibzd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vmo  ibosd ibos 0
xpo  ibosd ibosd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* READY's load: one logic input
xrl  ready 0 0 vdd vdd readyb sky130_fd_sc_hd__inv_1

* loop-gain copies on steady supplies
vhl  vhl 0 {vhigh}
vdl  vdl 0 {vdd}
xla  aibz aibos aready apor_n vhl vdl 0 kf_ref
xlb  bibz bibos bready bpor_n vhl vdl 0 kf_ref
xpaz aibz aibz vdl vdl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpao aibos aibos vdl vdl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpbz bibz bibz vdl vdl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpbo bibos bibos vdl vdl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vaca aca 0 dc 0 ac 1
vima aca acai 0
cina acai xla.G 1
vacb acb 0 dc 0 ac 1
vimb acb acbi 0
cinb acbi xlb.G 1
cgpb xlb.PG vhl 1
* the copies' operating point: the reference state, not the zero-current one nor the
* kit resistor's false one
.nodeset v(xla.G)=0.5 v(xla.PG)={vhigh-1.1} v(xla.S)=0.05 v(xla.X)={vhigh}
.nodeset v(xlb.G)=0.5 v(xlb.PG)={vhigh-1.1} v(xlb.S)=0.05 v(xlb.X)={vhigh}

* the corner's values for the control section
.csparam vddc = {vdd}
.csparam vhighc = {vhigh}

.control
set num_threads=1
save v(vhigh) v(vdd) i(vmo) i(vmz) v(ready) i(vhs) i(vds) i(vima) i(vimb)
tran 0.5u 1.5m
let iout = i(vmo)
let ifin = iout[length(iout)-1]
meas tran t_vh when v(vhigh)=4.4775 rise=1
meas tran t_vd when v(vdd)=1.6119 rise=1
let t_min = t_vh
if t_vd > t_vh
  let t_min = t_vd
end
* last moment outside the 5% band
let outside = abs(iout - ifin) gt 0.05*abs(ifin)
let tt = time
let tl = 0
let k = 0
while k < length(tt)
  if outside[k] > 0
    let tl = tt[k]
  end
  let k = k + 1
end
let t_start_us = (tl - t_min)*1e6
if t_start_us < 0
  let t_start_us = 0
end
* a reference that never started reads 9999
if abs(ifin) < 5n
  echo "error: the reference current is under 5 nA at the end of the run"
  let t_start_us = 9999
end
* READY's last rise past VDD/2 (9999 if it never rises)
let vr = v(ready)
let t_ready_us = 9999
let k = length(tt) - 1
while k > 0
  if vr[k] > vddc/2
    if vr[k-1] <= vddc/2
      let t_ready_us = (tt[k] - t_min)*1e6
      let k = 0
    end
  end
  let k = k - 1
end
let n = length(iout) - 1
let imz = i(vmz)
let ihs = i(vhs)
let ids = i(vds)
let i_ibos_na = ifin*1e9
let i_ibz_na = imz[n]*1e9
let p_total_uw = (-ihs[n]*vhighc - ids[n]*vddc)*1e6
echo "t_start_us = $&t_start_us"
echo "t_ready_us = $&t_ready_us"
echo "i_ibos_na = $&i_ibos_na"
echo "i_ibz_na = $&i_ibz_na"
echo "p_total_uw = $&p_total_uw"
ac lin 1 1 1
let ia = i(vima)
let ib = i(vimb)
let tl = 1 - ia/ib
let loop_gain = mag(tl)
echo "loop_gain = $&loop_gain"
.endc
.end
