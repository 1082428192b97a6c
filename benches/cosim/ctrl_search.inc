* A search of kf_ctrl with a known answer, shared by the co-simulation test
* (tests/cases/cosim_ctrl.sp) and the transistor run of the frozen logic
* (scripts/ctrl_supply.py). The including deck sets .param vdd and instantiates nothing:
* this file places kf_ctrl as XC, with its clock from node CLK.
*
* A 1 MHz clock on CLKA (92 cycles from 0.5 us); RST_N rises at 2 us, READY is high. Each
* 10 us cycle: ZC_P low (forward current on the VHAR_P side, so dir = 1 and early = not
* RES) for 5 us, which arms; then a 1 us FLIP pulse at 6 us into the cycle, with RES set
* before it falls. RES for the six decisions, MSB first: 0 0 1 0 1 1 = early, early, late,
* early, late, late, so the search goes 100000 -> 110000 -> 111000 -> 110100 -> 110110 ->
* 110101 -> 110100 = 52 and CAL_DONE rises; a seventh flip changes nothing. A swapped bit
* order would read 11. A FLIP held high over two clock edges (86-89 us) raises KILL.
VCLKA CLKA 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u 92)
VDDC VDDC 0 {vdd}
VRST RST_N 0 pwl(0 0 2u 0 2.005u {vdd})
VRDY READY 0 {vdd}
VPOR POR_N 0 {vdd}
VZN ZC_N 0 {vdd}
VZP ZC_P 0 pulse({vdd} 0 10u 5n 5n 5u 10u 8)
VFL FLIP 0 pwl(0 0
+ 16u 0 16.005u {vdd} 17u {vdd} 17.005u 0
+ 26u 0 26.005u {vdd} 27u {vdd} 27.005u 0
+ 36u 0 36.005u {vdd} 37u {vdd} 37.005u 0
+ 46u 0 46.005u {vdd} 47u {vdd} 47.005u 0
+ 56u 0 56.005u {vdd} 57u {vdd} 57.005u 0
+ 66u 0 66.005u {vdd} 67u {vdd} 67.005u 0
+ 76u 0 76.005u {vdd} 77u {vdd} 77.005u 0
+ 86u 0 86.005u {vdd} 89u {vdd} 89.005u 0)
VRES RES 0 pwl(0 0 35u 0 35.005u {vdd} 45u {vdd} 45.005u 0 55u 0 55.005u {vdd}
+ 75u {vdd} 75.005u 0)
* the logic's supply through a 0 V source, so that its current can be read apart
VIC VDDC VDDL 0
XC CLK RST_N READY POR_N ZC_P ZC_N FLIP RES D0 D1 D2 D3 D4 D5 CALD ARMED KILL VDDL 0 kf_ctrl
