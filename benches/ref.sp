* ref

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
* READY's and POR_N's loads: one logic input each
xrl  ready 0 0 vdd vdd readyb sky130_fd_sc_hd__inv_1
xprl por_n 0 0 vdd vdd por_b sky130_fd_sc_hd__inv_1

* VHIGH first, then VDD (slow ramp, a dip at 3.0 ms)
vhsv vhsv 0 pwl(0 0 100u {vhigh})
rhsv vhsv vhv 10
vdsv vdsv 0 pwl(0 0 300u 0 700u {vdd} 3.0m {vdd} 3.4m 0.5 3.45m 0.5 3.55m {vdd})
rdsv vdsv vdv 10
xv   vibz vibos vready vpor_n vhv vdv 0 kf_ref
xvpz vibz vibz vdv vdv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xvpo vibos vibos vdv vdv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xvrl vready 0 0 vdv vdv vreadyb sky130_fd_sc_hd__inv_1
xvpl vpor_n 0 0 vdv vdv vpor_b sky130_fd_sc_hd__inv_1

* VDD first, then VHIGH
vhsd vhsd 0 pwl(0 0 300u 0 400u {vhigh})
rhsd vhsd vhd 10
vdsd vdsd 0 pwl(0 0 100u {vdd})
rdsd vdsd vdd2 10
xd   dibz dibos dready dpor_n vhd vdd2 0 kf_ref
xdpz dibz dibz vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdpo dibos dibos vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdrl dready 0 0 vdd2 vdd2 dreadyb sky130_fd_sc_hd__inv_1
xdpl dpor_n 0 0 vdd2 vdd2 dpor_b sky130_fd_sc_hd__inv_1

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
cina acai xla.G 1p
vacb acb 0 dc 0 ac 1
vimb acb acbi 0
cinb acbi xlb.G 1p
cgpb xlb.PG vhl 1p
* the copies' operating point: the reference state, not the zero-current one nor the
* kit resistor's false one
.nodeset v(xla.G)=0.5 v(xla.PG)={vhigh-1.1} v(xla.S)=0.05 v(xla.X)={vhigh}
.nodeset v(xlb.G)=0.5 v(xlb.PG)={vhigh-1.1} v(xlb.S)=0.05 v(xlb.X)={vhigh}

* the corner's values for the control section
.csparam vddc = {vdd}
.csparam vhighc = {vhigh}

.control
set num_threads=1
save v(vhigh) v(vdd) i(vmo) i(vmz) v(ready) v(por_n) i(vhs) i(vds) i(vima) i(vimb)
save v(vdv) v(vpor_n) v(xv.dv) v(vhd) v(dpor_n)
* 6.5 ms: the dip's POR_N returns at about 5.6 ms at ss_cold, 0 C; the step limit of 2 us
* keeps the run near 3,300 points
tran 2u 6.5m 0 2u
* accepted time points of the transient (budget 5,000 a run)
let time_points = length(time)
echo "time_points = $&time_points"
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
let nt = length(tt)
let tl = 0
let k = 0
while k < nt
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
* the last rise past VDD/2 of READY and POR_N, and of POR_N in the supply-order copies
* (before the dip, 3.0 ms, and over the whole run): 0 if none
let hd = vddc/2
let vr = v(ready)
let vp = v(por_n)
let vpv = v(vpor_n)
let vpd = v(dpor_n)
let tr_ready = 0
let tr_por = 0
let tr_vh = 0
let tr_dip = 0
let tr_vd = 0
let k = 1
while k < nt
  if vr[k] > hd
    if vr[k-1] <= hd
      let tr_ready = tt[k]
    end
  end
  if vp[k] > hd
    if vp[k-1] <= hd
      let tr_por = tt[k]
    end
  end
  if vpv[k] > hd
    if vpv[k-1] <= hd
      let tr_dip = tt[k]
      if tt[k] < 3.0m
        let tr_vh = tt[k]
      end
    end
  end
  if vpd[k] > hd
    if vpd[k-1] <= hd
      let tr_vd = tt[k]
    end
  end
  let k = k + 1
end
let t_ready_us = 9999
if tr_ready > 0
  let t_ready_us = (tr_ready - t_min)*1e6
end
let t_por_us = 9999
if tr_por > 0
  let t_por_us = (tr_por - t_min)*1e6
end
* VHIGH first: from VDD reaching its minimum, on the way up and after the dip
meas tran t_vdv1 when v(vdv)=1.6119 rise=1
meas tran t_vdv2 when v(vdv)=1.6119 rise=2
let t_por_vh_us = 9999
if tr_vh > 0
  let t_por_vh_us = (tr_vh - t_vdv1)*1e6
end
let t_por_dip_us = 9999
if tr_dip > 0
  let t_por_dip_us = (tr_dip - t_vdv2)*1e6
end
* the detector's trips, read on its node DV
let hh = vhighc/2
meas tran vdd_on_v find v(vdv) when v(xv.dv)=hh fall=1
meas tran vdd_off_v find v(vdv) when v(xv.dv)=hh rise=1 from=3.0m
* VDD first: from VHIGH reaching its minimum
meas tran t_vhd when v(vhd)=4.4775 rise=1
let t_por_vd_us = 9999
if tr_vd > 0
  let t_por_vd_us = (tr_vd - t_vhd)*1e6
end
let n = nt - 1
let imz = i(vmz)
let ihs = i(vhs)
let ids = i(vds)
let i_ibos_na = ifin*1e9
let i_ibz_na = imz[n]*1e9
let p_total_uw = (-ihs[n]*vhighc - ids[n]*vddc)*1e6
echo "t_start_us = $&t_start_us"
echo "t_ready_us = $&t_ready_us"
echo "t_por_us = $&t_por_us"
echo "t_por_vh_us = $&t_por_vh_us"
echo "t_por_vd_us = $&t_por_vd_us"
echo "t_por_dip_us = $&t_por_dip_us"
echo "i_ibos_na = $&i_ibos_na"
echo "i_ibz_na = $&i_ibz_na"
echo "p_total_uw = $&p_total_uw"
* the break capacitors at 1 F for the ac analysis (its operating point does not see them)
alter cina = 1
alter cinb = 1
alter cgpb = 1
ac lin 1 1 1
let ia = i(vima)
let ib = i(vimb)
let tl = 1 - ia/ib
let loop_gain = mag(tl)
echo "loop_gain = $&loop_gain"
.endc
.end
