* kf_zcd unit bench: thresholds, delay at the crossing slope, and the other-terminal qualifier
* XZ1: VHAR_P ramps at 7.5 V/s (static thresholds, under 1 mV of delay error) with VHAR_N at
*      3.0 V (the other low-side device conducting, as in the bridge's state B).
* XZ2: VHAR_N ramps at 75 V/s (60 uA at 200 Hz through the bridge's 1 kohm low side) with
*      VHAR_P at 3.0 V: the threshold difference to XZ1 is the delay.
* XZ3: VHAR_P ramps as in XZ1 but VHAR_N sits at 0.5 V (both low-side devices off, as while
*      VBF passes zero): ZC_P must stay high throughout.
* Ramps from -40 mV to +40 mV and back, through 1 kohm; kf_ref's 20 nA sunk from each IBZ.
* Qualifier and overload, on a supply of their own (i_na is XZ1-XZ3's):
* XZ4: as XZ3 with VHAR_N at 1.0 V (a weak flip's end leaves VBF near -1 V): ZC_P held high.
* XZ5: VHAR_P at -40 mV (forward), VHAR_N ramps 0 to 3 V over 20 ms: qual_trip_v, the
*      other terminal's level at which the hold ends and ZC_P falls.
* XZ6: VHAR_P at -40 mV, VHAR_N steps from 0 to 3 V at 1 ms: qual_release_us, from the step
*      to ZC_P's fall.
* XZ7: a flip that opens early: at 5 ms VHAR_P falls from 3.0 V to -1.2 V in 1 us while
*      VHAR_N rises to 3.0 V, 0.2 us there, then the inductor's current holds VHAR_P at -0.7 V
*      in its clamp for 2 us and VHAR_N settles at 2.5 V; VHAR_P then sits at +0.2 mV (no
*      current): ZC_P must stay high (overload_zc_min_v, from the clamp's end to 5.5 ms).
* Deck parameter tmax: the step limit (0.5 us; at 0.2 us the delays move by under 0.5 us, at
* tt 9.9 / 16.9 us against 9.4 / 17.0; without a limit the solver's own steps on the 1 ms
* ramp misread them by up to 2.5 us).
.param tmax = 0.5u
* every instance's FLIP input (the fifth pin) is held low: no flip in this bench
XZ1 INP HI3 ZC_P1 ZC_N1 0 IBZ1 VDD 0 kf_zcd
XZ2 HI3 INN ZC_P2 ZC_N2 0 IBZ2 VDD 0 kf_zcd
XZ3 INP3 LO5 ZC_P3 ZC_N3 0 IBZ3 VDD 0 kf_zcd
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
* ---- qualifier and overload
VDD2 VDD2 0 {vdd}
XZ4 INP4 LO10 ZC_P4 ZC_N4 0 IBZ4 VDD2 0 kf_zcd
XZ5 FW5 QR5 ZC_P5 ZC_N5 0 IBZ5 VDD2 0 kf_zcd
XZ6 FW6 QS6 ZC_P6 ZC_N6 0 IBZ6 VDD2 0 kf_zcd
XZ7 OVP OVN ZC_P7 ZC_N7 0 IBZ7 VDD2 0 kf_zcd
IBZ4 IBZ4 0 20n
IBZ5 IBZ5 0 20n
IBZ6 IBZ6 0 20n
IBZ7 IBZ7 0 20n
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
