* kf_bridge: gate-cross-coupled full-bridge rectifier with the output switch S_OUT
.subckt kf_bridge VHAR_P VHAR_N VRECT FWD VDD VSS

* ---- low side: Ron about 1 kohm at Vgs 3 V (W/L 4.4, tt); small, so that the charge N1/N2
* take from the flip ring stays under 0.3 nC
XN1 VHAR_P VHAR_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=0.5 ad=0.64 as=0.64 pd=4.98 ps=4.98 nrd=0.13 nrs=0.13
XN2 VHAR_N VHAR_P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=0.5 ad=0.64 as=0.64 pd=4.98 ps=4.98 nrd=0.13 nrs=0.13

* ---- high side: Ron about 1 kohm at Vsg 3 V (PMOS mobility about a third: W/L 13); n-well on
* VTOP, so the drain-well diode carries the current before the channel turns on
XP1 VHAR_P VHAR_N VTOP VTOP sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5 ad=1.89 as=1.89 pd=13.58 ps=13.58 nrd=0.045 nrs=0.045
XP2 VHAR_N VHAR_P VTOP VTOP sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5 ad=1.89 as=1.89 pd=13.58 ps=13.58 nrd=0.045 nrs=0.045

* ---- output switch: about 500 ohm at Vsg 3 V (W/L 26) so that the bridge's conduction loss
* stays near 2 uW at 60 uA peak; n-well on VRECT: its drain diode conducts forward current
* (VTOP above VRECT) before FWD closes the channel
XSOUT VTOP SG VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.022 nrs=0.022
* estimated wire load of VTOP (the P1/P2/S_OUT node spans the bridge)
CWTOP VTOP VSS 50f

* ---- level shifter VDD -> VRECT for S_OUT's gate. FWDB is the VDD-domain complement.
* Input inverter on VDD: minimum devices, it drives only the shifter's input gates.
XI0P FWDB FWD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XI0N FWDB FWD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* Cross-coupled latch: the NMOS pull-downs (Vgs = VDD, as low as 1.62 V) must beat the PMOS
* loads (Vsg = VRECT): W/L 8 against 0.84 (long PMOS), a 10:1 margin at ss_cold.
XLN1 LSA FWD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XLN2 LSB FWDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XLP1 LSA LSB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XLP2 LSB LSA VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
* Driver on VRECT: FWD = 1 pulls LSA low and lets LSB rise to VRECT, so the inverter's output
* SG is low and S_OUT conducts. Sized to move S_OUT's 30 fF gate in a few ns.
XDP SG LSB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XDN SG LSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends kf_bridge
