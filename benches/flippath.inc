* flippath: the flip path of the single-flip benches (sweep, sweepoff, tswap) and its fixture.
* The including deck sets .param tmx and sets, from its control section, the sources marked
* "(alter)". Each transient is one flip from the state the deck sets with those sources.

* ---- harvester capacitance and parallel loss; its charge before the flip: VPRE (alter:
* +3.0 V for a flip from VBF = +3 V, direction p; -3.0 V for direction n) through a 10 ohm
* bench switch that opens 0.1 us into the run, before TRIG. No piezo current during the flip.
CP VHAR_P VHAR_N 10n
RP VHAR_P VHAR_N 1meg
VPRE PRE VHAR_N 3.0
VREL REL 0 pwl(0 1 0.1u 1 0.12u 0)
SPRE PRE VHAR_P REL 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e12
* ---- inductor off core: 47 uH with 3.4 ohm (Q 20 at 232 kHz)
L1 VHAR_P LXL 47u
RL LXL LX 3.4
* ---- rectifier node held at 3.0 V
VREC VRS 0 3.0
RREC VRS VRECT 10
CREC VRECT 0 1u
* ---- supplies through source resistance; VIVH reads the current into the macro's VHIGH
VVH VHS 0 {vhigh}
RVH VHS VHB 10
CVH VHB 0 100n
VIVH VHB VHIGH 0
VVD VDS 0 {vdd}
RVD VDS VDD 10
CVD VDD 0 10n
* ---- trigger 0.2 us into the run (10 ns edges, through 1 kohm); code and CAL_DONE (alter)
* as DC levels through 1 kohm
VTR TRS 0 pulse(0 {vdd} 0.2u 10n 10n 0.5u 100u)
RTR TRS TRIG 1k
VC0 DS0 0 0
VC1 DS1 0 0
VC2 DS2 0 0
VC3 DS3 0 0
VC4 DS4 0 0
VC5 DS5 0 {vdd}
VCD DSC 0 {vdd}
RC0 DS0 D0 1k
RC1 DS1 D1 1k
RC2 DS2 D2 1k
RC3 DS3 D3 1k
RC4 DS4 D4 1k
RC5 DS5 D5 1k
RCD DSC CALD 1k

* ---- the flip path: kf_bridge with FWD tied low (S_OUT open during a flip), kf_flipsw,
* kf_residue, kf_oneshot with its bias from kf_ref, the glue gate FLIP_G = FLIP and not KILL
XRF IBZ IBOS READY POR_N VHIGH VDD 0 kf_ref
* IBZ goes to the zero-crossing comparators' bias diode (kf_zcd's XMB, W/L = 2/8)
XPZ IBZ IBZ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XOS TRIG D0 D1 D2 D3 D4 D5 CALD FLIP IBOS VDD 0 kf_oneshot
XG3 KILL FLIP 0 0 VDD VDD FLIP_G sky130_fd_sc_hd__and2b_1
VKILL KILL 0 0
XBR VHAR_P VHAR_N VRECT 0 VDD 0 kf_bridge
XFS FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD 0 kf_flipsw
* the residue comparator's offset (alter), in series with its LX input: RES = 1 once
* V(LX) - V(VHAR_N) > V(VROF)
VROF LX LXR 0
XRS FLIP LXR VHAR_N RES VHIGH VDD 0 kf_residue
* estimated wire loads between blocks, as in the top level
CW3 FLIP 0 15f
CW4 FLIP_G 0 10f
CW5 RES 0 10f

.ic v(VRECT)=3.0
.ic v(xrs.qb)={vdd} v(res)=0
* the one-shot idle and armed; the reference's running state (not its zero-current one nor
* the kit resistor's false one)
.nodeset v(xos.q)=0 v(xos.a)={vdd}
* the one-shot's compare level LEV near its idle level, 0.8-1.3 V over the corners (its kit
* xhigh_po resistor otherwise gave a false operating point of -1895 V at ff_hot)
.nodeset v(xos.lev)=0.9
.nodeset v(xrf.G)=0.66 v(xrf.PG)={vhigh-1.1} v(xrf.S)=0.06 v(xrf.X)={vhigh} v(ibos)=0.7

* Gear: under the trapezoidal rule the step ran over the residue comparator's decision and
* RES read late at +115 mV of input (doc/notes/residue-trapezoidal-decision.rst)
.options method=gear
