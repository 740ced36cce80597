* schmitt: the trigger's Schmitt comparator with an absolute threshold on DET.
*
* An ordinary CMOS Schmitt on VDD trips at a share of VDD; in an unpowered discharge VDD and DET rise together and
* such a Schmitt would fire at ~1 V. Here the threshold is built from DET alone, from the sum of two gate-source
* voltages biased at densities where their temperature and process drifts cancel:
*   DET -- Rx -- X -- NMOS diode (MND) -- VSS     X = Vgs_n(I), I = (DET - X)/Rx
*   PMOS sense MPS: source and well on DET, gate X: on when DET - X > Vsg_p, i.e. at I = Vsg_p/Rx
* so V_T+ = Vgs_n(Vsg_p/Rx) + Vsg_p. The NMOS diode (L = 2 um at ~25 uA/um) rises with temperature, the PMOS sense
* (L = 1 um at ~0.3 uA/um) falls with it, and the ss/ff shifts of Rx move the diode's current against its Vgs.
* MPS lifts Y1 against a weak pull-down; Y1 turns on MZ, which pulls Z low against a weak always-on pull-up, and the
* output inverter drives TRIG to VDD. TRIG's hysteresis device MNH shorts X to VSS, so MPS stays on until DET falls
* to about Vsg_p: V_T- ~1.2 V.
* Every leg conducts only while DET is above ~1 V: zero static current at rest (DET = 0). While VDD is below its
* working range the output inverter cannot lift TRIG and Z stays at VDD through its pull-up: TRIG stays low.
*
* Ports: DET (from rc_detector), TRIG (to sr_latch and driver, VDD level), VDD, VSS
* Sized to: V_T+ 2.5..3.2 V at every corner, at VDD = 4.5..5.5 V and with VDD = DET; V_T- ~1.2..1.8 V; about 0.5 ns
* from DET crossing V_T+ to TRIG at mid-rail, ss corners, into the latch's set device and the driver's input (~60 fF).
.subckt schmitt DET TRIG VDD VSS
* Rx: ~200 k of res_high_po (w = 0.35 um, l = 200 um): with Vsg_p ~1.1..1.4 V at the trip the diode carries
* ~6 uA; Rx's own corner moves that current against the diode's process shift (ss: R high, ff: R low)
xrx DET X VSS sky130_fd_pr__res_high_po w=0.35 l=200
* MND: NMOS diode, W = 0.5 um, L = 3 um: ~12 uA/um at the trip, near the zero-TC density (gmid_nfet L = 2..4 at
* 1.0e-5..1.8e-5 A/um: Vgs 1.44..1.53 V (L 2) over the corners); X = 1.64..1.73 V at the trip on the bench
xmnd X X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MPS: PMOS sense, source and n-well on DET (no body effect from VDD), W = 2 um, L = 1 um: ~0.3 uA/um at the trip
* (gmid_pfet L = 1: Vsg 1.1..1.3 V); W = 2 um for the speed of Y1 once DET passes the trip
xmps Y1 X DET DET sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNY: Y1's weak pull-down, W = 0.42 um, L = 20 um (the kit's longest), gate on DET, not VDD: the whole threshold
* leg then runs from DET alone and V_T+ is the same at VDD = 5 V and at VDD = DET (a VDD gate moved it 0.1..0.25 V).
* At rest DET = 0 and every node of the leg sits at VSS. ~0.3 uA at Y1 ~1 V: MPS trips near 0.15 uA/um
xmny Y1 DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MZ: Z's pull-down, W = 4 um, L = 0.5 um: sinks ~1 mA at Y1 = 2.5 V, far above Z's pull-up. MZ2 in series, gate on
* DET: at 125 C and VDD = DET = 0.5..1 V, MPS's off-current lifts Y1 to ~0.4 V before MNY wakes, and MZ alone then
* pulled Z down and let TRIG follow VDD (0.5 V at ss_hot); the stack cuts that leakage by an order of magnitude
xmz Z Y1 z1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmz2 z1 DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPZ: Z's always-on pull-up, W = 1 um, L = 1 um: ~0.1 uA at VDD = 0.6 V, far above MZ's 1.2 nA of leakage at 125 C
* (W = 0.42, L = 4 um lost to it and let TRIG follow VDD below 0.8 V at the hot corners); ~100 uA at VDD = 5 V, drawn
* only while DET is above V_T-
xmpz Z VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter on VDD, PMOS 12 um / NMOS 4 um (L = 0.5 um): TRIG's load is the latch's set NMOS and the driver's
* input, ~60 fF; the PMOS is wide for VDD ~3 V at the trip of an unpowered discharge
xmpo TRIG Z VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmno TRIG Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNH: hysteresis, shorts X to VSS while TRIG is high, W = 1 um, L = 0.5 um (~1 k against Rx)
xmnh X TRIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends schmitt
