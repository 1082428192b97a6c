* oneshot
.param t0 = 5u
* the 64 codes one a slot of 9.5 us in one transient
.param ts = 9.5u
* step limit (`--at tmax=100n,10n` compares it with one ten times smaller)
.param tmax = 100n
vhs  vhs 0 {vhigh}
rhs  vhs vhigh 10
vds  vds 0 {vdd}
rds  vds vdd 10
* board decoupling on both supplies, as in the whole-macro benches
cdd  vdd 0 100n
chh  vhigh 0 100n
* the one-shot's own supply, measured apart
vdo  vddo vdd 0
xref ibz ibos ready por_n vhigh vdd 0 kf_ref
* IBZ goes to the zero-crossing comparators' input diode (a PMOS diode, W/L = 1/20)
xpz  ibz ibz vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdut trig d0 d1 d2 d3 d4 d5 cald flip ibos vddo 0 kf_oneshot
* CAL_DONE: frozen = 1 (the default, no half unit) or 0 (searching, the half unit on);
* `--at frozen=0,1` gives both
.param frozen = 1
vcd scd 0 {frozen*vdd}
rcd scd cald 1k

* codes: bit i high for 2^i slots, low for 2^i slots (a binary count, one code a slot)
vb0 s0 0 pulse(0 {vdd} {t0 + 1*ts} 10n 10n {1*ts - 10n} {2*ts})
vb1 s1 0 pulse(0 {vdd} {t0 + 2*ts} 10n 10n {2*ts - 10n} {4*ts})
vb2 s2 0 pulse(0 {vdd} {t0 + 4*ts} 10n 10n {4*ts - 10n} {8*ts})
vb3 s3 0 pulse(0 {vdd} {t0 + 8*ts} 10n 10n {8*ts - 10n} {16*ts})
vb4 s4 0 pulse(0 {vdd} {t0 + 16*ts} 10n 10n {16*ts - 10n} {32*ts})
vb5 s5 0 pulse(0 {vdd} {t0 + 32*ts} 10n 10n {32*ts - 10n} {64*ts})
rb0 s0 d0 1k
rb1 s1 d1 1k
rb2 s2 d2 1k
rb3 s3 d3 1k
rb4 s4 d4 1k
rb5 s5 d5 1k
* TRIG 1 us into each slot, 10 ns edges, 50 ns high: a repeated PWL, whose corners are
* breakpoints (doc/notes/oneshot-trig-breakpoints.rst)
vtr st 0 pwl(0 0 1u 0 1.01u {vdd} 1.06u {vdd} 1.07u 0 {ts} 0) td={t0} r=0
rtr st trig 1k

* FLIP's next stage: the residue comparator's strobe input (a buf_1 input and an and2b_1
* A_N input) and 20 fF of wire
xls  flip 0 0 vdd vdd lsx sky130_fd_sc_hd__buf_1
xla  flip lb 0 0 vdd vdd lax sky130_fd_sc_hd__and2b_1
vlb  lb 0 0
cwl  flip 0 20f

* start from the operating point with the reference running (not its zero-current state
* nor the kit resistor's false one): the bias line settles in about 0.3 ms from a ramp
.nodeset v(xref.G)=0.66 v(xref.PG)={vhigh-1.1} v(xref.S)=0.06 v(xref.X)={vhigh} v(ibos)=0.7
* the one-shot idle and armed, as its capacitors wake it from a supply ramp (keeper-held
* nodes have no defined DC state)
.nodeset v(xdut.q)=0 v(xdut.a)={vdd}


* trtol 3: the smallest step at ss_cold reads 11.6-12.7 ns against 13.1-13.5 at trtol 1
* (three samples), at 230 points a pulse against 324 and 85% of the CPU, which CI's time
* needs; the default trtol read -3.8 ns in one of them (doc/notes/oneshot-point-budget.rst)
.option trtol=3

* the corner's values for the control section
.csparam vddc = {vdd}
.csparam t0c = {t0}
.csparam tsc = {ts}
.csparam tmax = {tmax}

.control
set num_threads=1
save v(flip) i(vdo)
tran 50n 614u 3u $&tmax
let npts = length(time)
echo "time_points = $&npts"
rusage trantime
let vth = vddc/2
let w = vector(64)
let tstart = vector(64)
let nbad = 0
* rises and falls of FLIP, one pair a slot (meas interpolates the crossing)
let k = 0
while k < 64
  let kk = k + 1
  let tr = -1
  let tf = -1
  meas tran tr when v(flip)=$&vth rise=$&kk
  meas tran tf when v(flip)=$&vth fall=$&kk
  let tstart[k] = tr
  let w[k] = tf - tr
  * a slot whose FLIP did not both rise and fall gives no width
  if tr < 0
    let nbad = nbad + 1
  end
  if tf < tr
    let nbad = nbad + 1
  end
  let k = k + 1
end
* every pulse must start in its own slot, 1 us after the slot's start (TRIG's edge)
let j = 0
while j < 64
  let lag = tstart[j] - (t0c + j*tsc + 1u)
  if lag < 0
    let nbad = nbad + 1
  end
  if lag > 0.2u
    let nbad = nbad + 1
  end
  let j = j + 1
end
echo "bad_pulses = $&nbad"
let w0_us = w[0]*1e6
let w32_us = w[32]*1e6
let w63_us = w[63]*1e6
let stepv = vector(63)
let j = 0
while j < 63
  let stepv[j] = (w[j+1] - w[j])*1e9
  let j = j + 1
end
let step_min_ns = minimum(stepv)
let step_max_ns = maximum(stepv)
* average power at 400 pulses a second (code 63): the idle current (slot 63, before its
* TRIG) all the time, plus the charge of one pulse beyond it, 400 times a second
let io = -i(vdo)
meas tran i_idle avg io from=603.6u to=604.4u
meas tran q_slot integ io from=604.4u to=614u
let q_pulse = q_slot - i_idle*9.6u
let p_avg_uw = (i_idle + 400*q_pulse)*vddc*1e6
echo "p_avg_uw = $&p_avg_uw"
* the widths only when every slot gave one pulse in its place: otherwise no figure
if nbad > 0
  echo "oneshot: FLIP did not give one pulse a slot; no width figure"
else
  echo "w0_us = $&w0_us"
  echo "w32_us = $&w32_us"
  echo "w63_us = $&w63_us"
  echo "step_min_ns = $&step_min_ns"
  echo "step_max_ns = $&step_max_ns"
end
let pts_pulse = npts/64
let tmax_ns = tmax*1e9
echo "pts_pulse = $&pts_pulse"
echo "tmax_ns = $&tmax_ns"
* FLIP's width at each code (ns), for comparing runs
let k = 0
while k < 64
  let wk = w[k]*1e9
  echo "code $&k width_ns $&wk"
  let k = k + 1
end
.endc
.end
