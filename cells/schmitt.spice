* schmitt: the trigger's Schmitt comparator with an absolute threshold on DET.
*
* An ordinary CMOS Schmitt on VDD trips at a share of VDD; in an unpowered discharge VDD and DET rise together and
* such a Schmitt would fire at ~1 V. Here the threshold is built from DET alone, from the sum of two gate-source
* voltages biased at densities where their temperature and process drifts cancel:
*   DET -- Rx -- X -- NMOS diode (MND) -- VSS     X = Vgs_n(I), I = (DET - X)/Rx
*   PMOS sense MPS: source and well on DET, gate X: on when DET - X > Vsg_p, i.e. at I = Vsg_p/Rx
* so V_T+ = Vgs_n(Vsg_p/Rx) + Vsg_p. The NMOS diode (L = 2 um at ~25 uA/um) rises with temperature, the PMOS sense
* (L = 1 um at ~0.3 uA/um) falls with it, and the ss/ff shifts of Rx move the diode's current against its Vgs.
* MPS lifts Y1 against a resistor pull-down; Y1 turns on MZ, which pulls Z low against a weak always-on pull-up, and the
* output inverter drives TRIG to VDD. TRIG's hysteresis device MNH shorts X to VSS, so MPS stays on until DET falls
* to about Vsg_p: V_T- ~1.2 V.
* Every leg conducts only while DET is above ~1 V: zero static current at rest (DET = 0). From rest, TRIG stays low
* while DET is below V_T+ at any VDD from 0 V up, on a rail rising at up to 30 V/us (V2); the rule is on DET alone.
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
* RY: Y1's pull-down, ~0.33 Mohm of res_high_po (w = 0.35 um, l = 390 um), to VSS. At rest DET = 0 and every node of
* the leg sits at VSS (zero static current); the leg runs from DET alone, so V_T+ is the same at VDD = 5 V and at
* VDD = DET. MPS trips once it sources ~Vtn(MZ) / RY, 2 to 3 uA: V_T+ 2.62 (ff_hot) to 3.06 V (ss_cold), V_T- 1.55
* to 1.66 V (schmitt_thresholds). It replaces an NMOS of W/L 0.42/20 with its gate on DET (V2): once DET passed that
* NMOS's threshold its gate-channel capacitance (~10 fF) coupled Y1 to DET while its pull-down was still nA, so a
* rail rising at ~29 V/us through a current limit lifted Y1 with DET at only 0.9 to 1.1 V, and at ss_hot and ff_hot
* TRIG followed a 1.4 V rail and set the latch (hot_plug). 1 Mohm put V_T+ at 2.46 V at ff_hot, 0.5 Mohm at 2.59 V.
xry Y1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=390
* CY: ~40 fF of MIM (4.4 x 4.4 um) from DET to Y1, the early trip on a discharge edge: at 1 V/ns it lifts Y1 through
* the divider with Y1's ~40 fF (RY x C ~13 ns >> the edge), so TRIG crosses mid-rail with DET at 1.8 to 2.0 V on an
* unpowered edge and 2.9 to 3.0 V on a powered one, as the NMOS's coupling did (1.8 to 1.9 V and 2.6 V); without it
* the trip lagged to DET 4.2 to 4.4 V and the powered peak rose from 8.3 to 10.0 V (release, tt). At 30 V/us it gives
* Y1 only C x dV/dt x RY ~0.4 V, and MZ's stack with MZ2 stays off: TRIG 0.11 V or less on a 30 V/us rail to 4.5 and
* 5.5 V at every corner (block bench, with the rc_detector)
xcy DET Y1 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
* MZ: Z's pull-down, W = 4 um, L = 0.5 um: sinks ~1 mA at Y1 = 2.5 V, far above Z's pull-up. MZ2 in series, gate on
* DET: at 125 C and VDD = DET = 0.5..1 V, MPS's off-current lifts Y1 to ~0.4 V before its pull-down woke (then an NMOS on DET), and MZ alone then
* pulled Z down and let TRIG follow VDD (0.5 V at ss_hot); the stack cuts that leakage by an order of magnitude
* MZ, MZ2 and MNO are one diffusion (Z | z1 | VSS | TRIG): the shared z1 and VSS columns split between two devices
xmz Z Y1 z1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmz2 z1 DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
* MPZ: Z's always-on pull-up, W = 1 um, L = 1 um: ~0.1 uA at VDD = 0.6 V, far above MZ's 1.2 nA of leakage at 125 C
* (W = 0.42, L = 4 um lost to it and let TRIG follow VDD below 0.8 V at the hot corners); ~100 uA at VDD = 5 V, drawn
* only while DET is above V_T-
xmpz Z VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter on VDD, PMOS 12 um / NMOS 4 um (L = 0.5 um): TRIG's load is the latch's set NMOS and the driver's
* input, ~60 fF; the PMOS is wide for VDD ~3 V at the trip of an unpowered discharge
xmpo TRIG Z VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmno TRIG Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
* MNH: hysteresis, shorts X to VSS while TRIG is high, W = 1 um, L = 0.5 um (~1 k against Rx)
xmnh X TRIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends schmitt
