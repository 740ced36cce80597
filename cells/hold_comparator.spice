* hold_comparator: the holding-current comparator, on the held node VH.
*
* R1 (~100 ohm, SNS to KS) carries the sense finger's current: V_SNS = I_sense*R1. R2 (IREF to KS) turns the
* bias's reference current into V_REF = IREF*R2 (~8 mV). Both are returned to the array's Kelvin source KS.
* Stage 1: a PMOS pair (MPA on SNS, MPB on V_REF; inputs at 0..10 mV above VSS), n-wells on VH so that body effect
* lifts the tail node T to ~1.6 V and leaves room for an NMOS mirror load in moderate inversion (its offset then
* counts ~1/3 of the pair's). Stage 2: NMOS common source MN6 against a PMOS current source. Last stage: the
* inverter INA with a current-limited positive feedback (MPF through MPFS) that pulls O2 up once it has started
* to rise: the "below" decision regenerates instead of crawling at the stage-2 current.
* V_SNS < V_REF ("below") -> O1 low -> O2 high -> RST high (if READY). Not READY (asleep or waking): O2 is
* clamped low and RST is forced low ("hold").
* While Q is high the tail and the stage-2 current are boosted (MPTB, MP8B through switches on QN).
*
* Ports: SNS (sense finger's source), KS (Kelvin source), Q (latch output, VH level), RST (to sr_latch, VH level,
*        high = reset request), VH, VSS, IBN (bias's sink of ~Ip, feeds the PMOS diode MPD), IREF (bias current in),
*        READY (from bias).
* Sized to: V_REF ~8 mV (threshold ~95 mA of array current at tt); input offset sigma ~1 mV (pair 40/8 um, over
*        the 0.4 mV budget: see docs/design-notes.md); tail ~0.45 uA idle, ~1.6 uA with Q high; lag on a 1.6 mV/us ramp 1 us or less.
.subckt hold_comparator SNS KS Q RST VH VSS IBN IREF READY

* ---- R1, R2
* R1: four 5.73 x 6 um res_high_po in parallel, ~103 ohm (head-dominated: 2 x 59 ohm a piece); ~0.1 mA at 1 A peak
xr1 SNS KS VSS sky130_fd_pr__res_high_po w=5.73 l=6 m=4
* R2: 53 um of res_high_po w = 0.35 um, ~54 kohm: V_REF = IREF*R2 ~8 mV at tt, for a holding threshold near 95 mA
* static on the 1:1000 sense finger (48 um, tuned for a 1:1100 array, gave the same threshold there)
xr2 IREF KS VSS sky130_fd_pr__res_high_po w=0.35 l=53

* ---- local inverters: QN = !Q (boost switches), READYB = !READY (hold clamp)
xqn_p QN Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn_n QN Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb_p READYB READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_n READYB READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- current sources: MPD, the PMOS diode on IBN (~0.11 uA), and its copies, units of W/L 1/1: small gates
* (~3 fF a unit), so that IBN settles in a fraction of a us after the bias wakes; their ratio need not be exact
xmpd IBN IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- stage 1
* MPT: idle tail, 3 units (~0.35 uA)
xmpt T IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPTB + MPTS: tail boost, 6 more units while Q is high (QN low): ~1 uA in all
xmptb TB IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpts T QN TB VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPA, MPB: the input pair, W = 40 um, L = 8 um (WL = 320 um2 each, for an offset sigma near 0.4 mV); weak
* inversion at 0.2..0.8 uA a side
xmpa DA SNS T VH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=46 ps=46
xmpb O1 IREF T VH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=46 ps=46
* MN3A (diode), MN3B: 1:1 mirror load, W/L 2/16: strong inversion (low gm/ID) so that their mismatch counts less
* than the pair's
xmn3a DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3b O1 DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPF0 + MND: a quarter unit (W/L 1/4, ~25 nA) into a diode on O1 (W/L 0.5/2): at the balance MND carries
* MPF0's current whatever the tail; it bounds O1 to ~+/-100 mV about the balance with a gain of ~(I_tail/2)/I_F0,
* ~7 idle and ~20 boosted, tau ~0.1 us: O1 never rails, and a decision starts from the balance, not a 0.5 V slew
xmpf0 O1 IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd O1 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- stage 2
* MN6: common source, W/L 6/2 = 12 x MND: at O1's balance it carries ~12 x MPF0's current, MP8's 3 units; small
* (12 um2) to keep O1's capacitance down
xmn6 O2 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.5 l=2 nf=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
* MP8: stage-2 current source, 3 units (~0.33 uA), not boosted (the balance of MN6 against MND holds either way)
xmp8 O2 IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNCL: holds O2 low ("hold") while not READY
xmncl O2 READYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- regenerative last stage and output
* INA: O2 -> O2B with a low threshold (~1.2 V: PMOS 0.42/2, NMOS 2/1), so that O2 need rise only a quarter of VH
* before the feedback takes over
xina_p O2B O2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xina_n O2B O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPFS + MPF: positive feedback, 2 units (~0.2 uA) into O2 once O2B falls
xmpfs FS IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf O2 O2B FS VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INB: O2B -> O3
xinb_p O3 O2B VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinb_n O3 O2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NAND(O3, READY) -> RSTB, then the output inverter (drives the latch's reset gate, ~5 fF plus wire)
xnd_pa RSTB O3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd_pb RSTB READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd_na RSTB O3 NDM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd_nb NDM READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p RST RSTB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n RST RSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hold_comparator
