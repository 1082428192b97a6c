* zcd
.param tmax = 0.5u
* every instance's FLIP input (the fifth pin) is held low: no flip in this bench
XZ1 INP HI3 ZC_P1 ZC_N1 0 IBZ1 VDD 0 kf_zcd
XZ2 HI3 INN ZC_P2 ZC_N2 0 IBZ2 VDD 0 kf_zcd
XZ3 INP3 LO5 ZC_P3 ZC_N3 0 IBZ3 VDD 0 kf_zcd
VDD VDD 0 {vdd}
* ---- the bias: kf_ref on supplies of its own; its IBZ through a bench mirror (PMOS as
* kf_zcd's bias diode, W/L 2/8, into an NMOS diode, W/L 2/8) to one NMOS copy a comparator
VHB VHB 0 {vhigh}
VDB VDB 0 {vdd}
XRF IBZ IBOS READY POR_N VHB VDB 0 kf_ref
* IBOS into one unit of the one-shot's input diode (two PMOS W/L 2/20 in series)
XPB1 IBOS IBOS PB VDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB2 PB IBOS VDB VDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMPD IBZ IBZ VDB VDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMPC NB IBZ VDB VDB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMND NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMN1 IBZ1 NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMN2 IBZ2 NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMN3 IBZ3 NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMN4 IBZ4 NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMN5 IBZ5 NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMN6 IBZ6 NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMN7 IBZ7 NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.nodeset v(xrf.G)=0.66 v(xrf.PG)={vhigh-1.1} v(xrf.S)=0.06 v(xrf.X)={vhigh} v(ibos)=0.7
VINP INPS 0 pwl(0 -40m 10.6667m 40m 21.3333m -40m)
RINP INPS INP 1k
RINP3 INPS INP3 1k
VINN INNS 0 pwl(0 -40m 1.06667m 40m 2.13333m -40m)
RINN INNS INN 1k
VHI HI3S 0 3.0
RHI HI3S HI3 1k
VLO LO5S 0 0.5
RLO LO5S LO5 1k
* load: the glue's nand2 (FWD) on each pair of outputs, as in the top level
XL1 ZC_P1 ZC_N1 0 0 VDD VDD F1 sky130_fd_sc_hd__nand2_1
XL2 ZC_P2 ZC_N2 0 0 VDD VDD F2 sky130_fd_sc_hd__nand2_1
XL3 ZC_P3 ZC_N3 0 0 VDD VDD F3 sky130_fd_sc_hd__nand2_1
* ---- qualifier and overload
VDD2 VDD2 0 {vdd}
XZ4 INP4 LO10 ZC_P4 ZC_N4 0 IBZ4 VDD2 0 kf_zcd
XZ5 FW5 QR5 ZC_P5 ZC_N5 0 IBZ5 VDD2 0 kf_zcd
XZ6 FW6 QS6 ZC_P6 ZC_N6 0 IBZ6 VDD2 0 kf_zcd
XZ7 OVP OVN ZC_P7 ZC_N7 0 IBZ7 VDD2 0 kf_zcd
RINP4 INPS INP4 1k
VLO10 LO10S 0 1.0
RLO10 LO10S LO10 1k
VFW FWS 0 -40m
RFW5 FWS FW5 1k
RFW6 FWS FW6 1k
VQR QRS 0 pwl(0 0 1m 0 21m 3.0)
RQR QRS QR5 1k
VQS QSS 0 pwl(0 0 1m 0 1.0001m 3.0)
RQS QSS QS6 1k
VOVP OVP 0 pwl(0 3.0 5m 3.0 5.001m -1.2 5.0012m -1.2 5.00125m -0.7 5.00325m -0.7 5.0033m 0.2m)
VOVN OVN 0 pwl(0 -30m 5m -30m 5.0012m 3.0 5.0015m 3.0 5.0025m 2.5)
XL4 ZC_P4 ZC_N4 0 0 VDD2 VDD2 F4 sky130_fd_sc_hd__nand2_1
XL5 ZC_P5 ZC_N5 0 0 VDD2 VDD2 F5 sky130_fd_sc_hd__nand2_1
XL6 ZC_P6 ZC_N6 0 0 VDD2 VDD2 F6 sky130_fd_sc_hd__nand2_1
XL7 ZC_P7 ZC_N7 0 0 VDD2 VDD2 F7 sky130_fd_sc_hd__nand2_1
.csparam tmax = {tmax}
.csparam vddc = {vdd}
.control
set num_threads=1
save v(vdd) v(zc_p1) v(zc_n2) v(zc_p3) i(vdd) v(zc_p4) v(zc_p5) v(zc_p6) v(zc_p7) v(qr5)
tran 5u 22m 0 $&tmax
let npts = length(time)
meas tran tp_r when v(zc_p1)={vdd/2} rise=1
meas tran tp_f when v(zc_p1)={vdd/2} fall=1
meas tran tn_r when v(zc_n2)={vdd/2} rise=1
meas tran tn_f when v(zc_n2)={vdd/2} fall=1
let vth_rise_mv = 1000*(-40m + 7.5*tp_r)
let vth_fall_mv = 1000*(40m - 7.5*(tp_f-10.6667m))
let vfast_rise_mv = 1000*(-40m + 75*tn_r)
let vfast_fall_mv = 1000*(40m - 75*(tn_f-1.06667m))
let delay_rise_us = (vfast_rise_mv - vth_rise_mv)/75*1000
let delay_fall_us = (vth_fall_mv - vfast_fall_mv)/75*1000
meas tran zc_held_min_v min v(zc_p3) from=1m to=22m
print vth_rise_mv vth_fall_mv delay_rise_us delay_fall_us zc_held_min_v
* supply current of one kf_zcd (three are on the supply)
meas tran idd avg i(vdd) from=3m to=21m
let i_na = -1e9*idd/3
print i_na
* qualifier and overload
let vh = vddc/2
meas tran zc_held_1v_min_v min v(zc_p4) from=1m to=22m
meas tran tq5 when v(zc_p5)=$&vh fall=1
meas tran qual_trip_v find v(qr5) at=$&tq5
meas tran tq6 when v(zc_p6)=$&vh fall=1
let qual_release_us = (tq6 - 1m)*1e6
meas tran overload_zc_min_v min v(zc_p7) from=5.0033m to=5.5m
print zc_held_1v_min_v qual_trip_v qual_release_us overload_zc_min_v
let tmax_us = tmax*1e6
echo "time_points = $&npts"
echo "tmax_us = $&tmax_us"
.endc
.end
