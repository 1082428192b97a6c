* kf_zcd unit bench: thresholds, delay at the crossing slope, and the other-terminal qualifier
* XZ1: VHAR_P ramps at 7.5 V/s (static thresholds, under 1 mV of delay error) with VHAR_N at
*      3.0 V (the other low-side device conducting, as in the bridge's state B).
* XZ2: VHAR_N ramps at 75 V/s (60 uA at 200 Hz through the bridge's 1 kohm low side) with
*      VHAR_P at 3.0 V: the threshold difference to XZ1 is the delay.
* XZ3: VHAR_P ramps as in XZ1 but VHAR_N sits at 0.5 V (both low-side devices off, as while
*      VBF passes zero): ZC_P must stay high throughout.
* Ramps from -40 mV to +40 mV and back, through 1 kohm; kf_ref's 20 nA sunk from each IBZ.
XZ1 INP HI3 ZC_P1 ZC_N1 IBZ1 VDD 0 kf_zcd
XZ2 HI3 INN ZC_P2 ZC_N2 IBZ2 VDD 0 kf_zcd
XZ3 INP3 LO5 ZC_P3 ZC_N3 IBZ3 VDD 0 kf_zcd
VDD VDD 0 {vdd}
IBZ1 IBZ1 0 20n
IBZ2 IBZ2 0 20n
IBZ3 IBZ3 0 20n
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
.control
save v(vdd) v(zc_p1) v(zc_n2) v(zc_p3) i(vdd)
tran 5u 22m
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
.endc
.end
