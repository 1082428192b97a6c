* fixture: the whole macro with the harvester, inductor and sink, supplies through source
* resistance, a 4 kHz clock with 10 ns edges, reset and flip enable (harvest, phase, order,
* weak). The including deck sets, as .param:
*   ip      piezo current amplitude (A)       ftone   its frequency (Hz)
*   vd_at   VDD's ramp start (s)              vh_at   VHIGH's ramp start (s)
*   rst_at  RST_N's rise (s)                  clk_at  the clock's first rising edge (s)
*   en_off  FLIP_EN's fall (s; past the end = never)
.include top/kimflip.spice
* kf_ctrl co-simulated (benches/cosim/kf_ctrl_cosim.spice): its gate-level netlist runs in
* Icarus (build/rtl/kf_ctrl_cosim.vvp, made by `make`), its edge cells are transistors
.include benches/cosim/kf_ctrl_cosim.spice
.model kf_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kf_ctrl_cosim.vvp"]
* Gear, and trtol 7 as in every other bench: ngspice lowers trtol to 1 for decks with XSPICE
* devices, meant for analog code models; the bridges and the co-simulated logic integrate
* nothing, and with 1 the trapezoidal rule's alternation on stiff nodes held the step at ns
* (doc/notes/whole-macro-integration.rst)
.option method=gear xtrtol=7

XK VHAR_P VHAR_N LX VRECT VHIGH VDD 0 CLK RST_N FLIP_EN D0 D1 D2 D3 D4 D5 CALD kimflip

* ---- the harvester: a sinusoidal current in parallel with 10 nF and 1 Mohm
IP VHAR_N VHAR_P sin(0 {ip} {ftone})
CP VHAR_P VHAR_N 10n
RP VHAR_P VHAR_N 1meg
* ---- the shared inductor off the core: 47 uH with Q = 20 at 232 kHz (3.4 ohm), from VHAR_P
* to LX, with 1 pF of package and board capacitance at LX
LF VHAR_P LXI 47u
RLF LXI LX 3.4
CLXB LX 0 1p
* ---- the sink that holds the rectifier node at 3.0 V: a 3.0 V source behind 10 ohm, with a
* 100 nF decoupling capacitor on the node
VS VS 0 3.0
RS VS VRECT 10
CD VRECT 0 100n
* ---- supplies through source resistance, with board decoupling; 10 us ramps
VH VHS 0 pwl(0 0 {vh_at+1n} 0 {vh_at+10u} {vhigh})
RH VHS VHIGH 10
CH VHIGH 0 100n
VD VDS 0 pwl(0 0 {vd_at+1n} 0 {vd_at+10u} {vdd})
RD VDS VDD 10
CDD VDD 0 100n
* ---- 4 kHz clock with 10 ns edges, reset and flip enable, each through 100 ohm
VCLK CLKS 0 pulse(0 {vdd} {clk_at} 10n 10n 125u 250u)
RCLK CLKS CLK 100
VRST RSTS 0 pwl(0 0 {rst_at} 0 {rst_at+10n} {vdd})
RRST RSTS RST_N 100
VEN ENS 0 pwl(0 {vdd} {en_off} {vdd} {en_off+10n} 0)
REN ENS FLIP_EN 100
