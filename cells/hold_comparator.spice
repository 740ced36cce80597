* hold_comparator: the holding-current comparator, on the held node VH.
*
* R1 (~206 ohm, SNS to KS) carries the sense finger's current: V_SNS = I_sense*R1. R2 (IREF to KS) turns the
* bias's reference current into V_REF = IREF*R2 (~24 mV). Both are returned to the array's Kelvin source KS.
* Stage 1: a PMOS pair (MPA on SNS, MPB on V_REF; inputs at 0..12 mV above VSS), n-wells on VH so that body effect
* lifts the tail node T to ~1.8 V and leaves room for an NMOS mirror load in strong inversion (its offset then
* counts ~1/3 of the pair's). Stage 2: NMOS common source MN6 against a PMOS current source, O1 held near its
* balance by the diode MND. Decision: the inverter INA, its pull-up starved to four units, then INB, the NAND with
* READY and the output inverter. Hysteresis acts on V_REF and on the return to "hold" only: while the output says
* "below", MPH adds an eighth of a unit into R2 (~+1 mV); in "hold" it is off, so the release trip is V_REF itself
* (V4). The step is larger than the input span over which O2 moves between the rails, so a decision regenerates
* to a rail, and INA's starved pull-up bounds its current wherever O2 rests (C3: the last stage of the first cut
* rested with O2 at 2 to 3 V and ~14 to 45 uA of crowbar current at 1 to 2 mV of overdrive).
* V_SNS < V_REF ("below") -> O1 low -> O2 high -> O2B low -> RST high (if READY). Not READY (asleep or waking): O2
* is clamped low, O2B high and RST is forced low ("hold").
* Recovery from "below": O1's catch (MCA) and O2's follower stop (MNF) keep both stages near their balance in "below",
* so that after a discharge the return to "hold" comes inside the latch's minimum on-time (see the devices).
* While Q is high the tail is boosted (MPTB through a switch on QN).
*
* Ports: SNS (sense finger's source), KS (Kelvin source), Q (latch output, VH level), RST (to sr_latch, VH level,
*        high = reset request), VH, VSS, IBN (bias's sink of ~Ip, feeds the PMOS diode MPD), IREF (bias current in),
*        READY (from bias).
* Sized to: V_REF ~24 mV at tt; static threshold sigma 14.6 mA of 169.5 mA at tt with R1 at 103 ohm (8.6 %: pair
*        96/12 um, every ratio unit its own instance; apportioned in docs/design-notes.md; R1 at 206 ohm reads every
*        offset against 1.66 times the mV per mA, not apportioned again); tail ~0.35 uA idle, ~0.9 uA with Q high;
*        lag on a 1.6 mV/us ramp 1 us or less; return trip ~1 mV above the release trip (comparator_dc); after a
*        discharge, back in "hold" before the minimum on-time runs out wherever V_SNS stands above the trip by then
*        (holding_at_pulse with the limit's ramp 1 to 1.5 us after the pulse).
.subckt hold_comparator SNS KS Q RST VH VSS IBN IREF READY

* ---- R1, R2
* R1: two 5.73 x 6 um res_high_po in parallel, ~206 ohm (head-dominated: 2 x 59 ohm a piece); ~0.1 mA at 1 A peak;
* two instances, each leg its own draw as drawn (layout/core.py res_group). The finger (Ron_s ~400 ohm at tt, in
* its linear region with the array) and R1 divide the array's drain-source voltage: V_SNS = I*R1/1000/(1 + R1/Ron_s),
* 0.136 mV/mA at 206 ohm against 0.082 at 103. Every offset of the comparator is read in mV against that slope, so
* the holding current's sigma in mA falls by about that 1.66 (holding, ss_hot, pd 1, 12 fixed seeds, extracted:
* 10.2 -> 6.8 mA),
* while R2 scaled with it keeps the threshold in mA (docs/design-notes.md)
xr1a SNS KS VSS sky130_fd_pr__res_high_po w=5.73 l=6
xr1b SNS KS VSS sky130_fd_pr__res_high_po w=5.73 l=6
* R2: 170 um of res_high_po w = 0.35 um (four legs of 42.5 um in series), ~171 kohm: V_REF = IREF*R2 ~24 mV at tt,
* with the bias's CTAT share at Ic/7 (IREF ~0.145 uA). 102 um with R1 at 103 ohm, scaled by R1's 1.66 in V_SNS
* per mA: the corners' holding current stays between the lowest (ss_hot, pd 1) and the highest (ff_cold, pd 0)
* (docs/design-notes.md). 53 um at 103 ohm (~8 mV, Ic/5) put ss_hot at 44 / 35 mA (pd 0 / 1), under 40 mA
xr2 IREF KS VSS sky130_fd_pr__res_high_po w=0.35 l=170
* ---- local inverters: QN = !Q (boost switches), READYB = !READY (hold clamp)
xqn_p QN Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn_n QN Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb_p READYB READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb_n READYB READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- current sources: MPD, the PMOS diode on IBN (~0.11 uA, one unit), and its copies. The tail's copies are
* units of W/L 1/1 (small gates, so that IBN settles in a fraction of a us after the bias wakes; their mismatch moves
* the pair's gm only, not the threshold). Every unit is its own instance: copies made with m share one mismatch draw
* in ngspice, where drawn units average theirs (MP8's three units: 6.5 mA of threshold sigma as one draw, 3.7 mA as
* three). Each unit is one finger in its own diffusion (a ratio group with breaks), so its junctions are its own;
* the four MPTB units at the rows' ends share one column with the row's dummy, and carry Magic's half of it.
xmpd IBN IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- stage 1
* MPT: idle tail, 3 units (~0.35 uA)
xmpta T IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmptb T IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmptc T IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPTB + MPTS: tail boost, 5 more units while Q is high (QN low): ~0.9 uA in all. Five, not six: the unit that MP8
* gained (below) is taken from here, so that the comparator draws from VH in a hold what it drew before (with six and
* MP8 at four, VH at the release stood 0.26 V over V_UV at ff_cold, pd 1, against the holding row's 0.3 V)
xmptba TB IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xmptbb TB IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
xmptbc TB IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xmptbd TB IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
xmptbe TB IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpts T QN TB VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPA, MPB: the input pair, W = 96 um, L = 12 um (1152 um2 each: sigma 0.35 mV a device, 0.5 mV for the pair, ~3.7
* mA of holding current); weak inversion at 0.2..0.5 uA a side. The inputs sit on R1 (SNS) and R2 (V_REF): the
* gate's ~3 pF on R2 settles in ~0.5 us. Junctions: drawn as layout/core.py's diff_pair ABBA/BAAB (two rows, two
* 12 um fingers a place, the source T shared between neighbours): 4 drain and 4 source columns a side.
xmpa DA SNS T VH sky130_fd_pr__pfet_g5v0d10v5 w=96 l=12 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32
xmpb O1 IREF T VH sky130_fd_pr__pfet_g5v0d10v5 w=96 l=12 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32
* MN3A (diode), MN3B: 1:1 mirror load, W/L 2/16: strong inversion (low gm/ID) so that their mismatch counts ~1/3
* of a weak-inversion load's (1.45 mV a device, ~0.5 mV at the input: the largest share after the pair's, see
* docs/design-notes.md). A 32/8 load degenerated by 0.4 Mohm counted ~1/6 but its 0.5 pF on DA and the pair's drain
* asymmetry (DA 0.4 V above O1) cost ~0.3 us of lag. A stack of two 2/16 a side (its share ~1/4 of this one's, the
* same lag) lifted DA by ~0.16 V: at ss_hot with VH at 3 V, DA then sat 0.07 V under the tail node and MPA starved,
* so the comparator never decided (holding, ss_hot, pd 1: no reset). Drawn as layout/core.py's mirror ABBA (two 1 um
* fingers a side, the source shared).
xmn3a DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3b O1 DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPF0 + MND: a quarter unit (W/L 1/4, ~20 nA) into a diode on O1 (W/L 0.5/2): at the balance MND carries MPF0's
* current whatever the tail; it bounds O1 to ~+/-100 mV about the balance with a gain of ~(I_tail/2)/I_F0, ~7 idle and
* ~20 boosted, tau ~0.1 us: O1 never rails, and a decision starts from the balance, not a 0.5 V slew. Larger, matched
* stage-2 devices (MPF0 16/16, MND 3/12, MN6 6/12, MP8 64/16) cut this stage's share of the offset to ~1/3 but
* crawled out of MN6's triode at ~80 nA: 1.5 to 2.3 us of lag (see docs/design-notes.md).
xmpf0 O1 IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd O1 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- O1's catch: in "below" stage 1 pulls O1 down with up to the whole tail (~0.9 uA boosted), MND turns off and O1
* fell to ~0.05 V; after a discharge it then climbed back to the balance at the few tens of nA that a few mV of
* overdrive give (~0.27 V/us into O1's ~150 fF with Miller), and the return to "hold" came after the on-time ran out
* (holding_at_pulse, tt, mismatch, ramp 1 us after the pulse: 154 mA). MCA, an NMOS follower from VH with its source
* on O1, sources current into O1 once O1 falls under CG - Vgs. CG = Vgs(MCB) + Vgs(MCC), the lower end of an eighth
* unit's chain (MPVC, ~14 nA, below): MCC at 32x MND's W/L sits ~0.14 V under MND's Vgs at MPF0's ~20 nA (weak
* inversion, n*Ut ~36 mV a factor e), and MCA at 2x MCB's W/L holds O1 ~36 mV lower still for every e-fold of
* current over 2 x 14 nA: at rest in "below" O1 sits at ~0.47 V, ~0.3 V under its balance (tt). At the balance MCA
* carries ~1 nA, which MND takes with MPF0's. The same type and length as MND (L = 2 um), so CG (~1.4 V at rest,
* tt) tracks MND's Vgs over corners. Wider, MCA added O1's capacitance to the release:
* comparator_lag at ss_cold 0.998 us with MCA at 4/2, 0.986 at 2/2 (extracted); with the 2/2 catch every tt sample
* of holding_at_pulse (PD 0 and 1, the ramp 1 and 1.5 us after the pulse) was still released by the comparator.
xmcb CG CG CM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcc CM CM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmca VH CG O1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- stage 2
* MN6: common source, W/L 4.25/1 = 17 x MND: at O1's balance it would carry ~17 x MPF0's current against MP8's 4
* units; the stage-1 current left in O1 at zero input (the pair's drains at unequal Vsd) sets the balance near zero
* input. L = 1 um, not 2: its gate (O1's largest load) and its gate-drain overlap (Miller on O1 through stage 2's gain)
* are a quarter and a half of 8.5/2's; comparator_alone_lag 0.96 against 1.16 us at tt, extracted, and the threshold
* within 0.1 mV (tt) and +0.7 mV (ss_cold). Its sigma share of the holding current, ~1.3 mA at 8.5/2, about doubles.
xmn6 O2 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=1 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
* MP8: stage-2 current source, 4 units (~0.44 uA), not boosted (the balance of MN6 against MND holds either way). Four
* units, not three: with R2 at 171 kohm the tail's motion on the ramp reaches V_REF through MPB's gate for longer,
* and O2 rising a third faster took comparator_lag at ss_hot from 1.005 to 0.928 us (extracted, with the tail's boost
* at five units); INA's pull-up went from five units to four so that the comparator's settled VH current stays under
* its 4 uA row (comparator_dc)
xmp8a P8 IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp8b P8 IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp8c P8 IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp8d P8 IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNF: O2's follower stop. MP8 reaches O2 through MNF, whose gate VC is the top of a chain on an eighth unit (MPVC, W/L
* 1/8, ~14 nA): MC1 (1/4) over CG, so VC = CG + Vgs(MC1), 2.6 V at rest and up to 3.0 V after a pulse (tt). In "below"
* O2 stops 0.8 to 0.9 V under VC (1.7 to 2.1 V) and MP8's current falls to nothing there, in place of O2 riding up to
* VH: on the return to "hold" MN6 pulls O2 down ~1 to 1.4 V to INA's threshold, not ~5 V (with O2 at VH the fall alone
* took ~1 us at a few mV of overdrive). INA conducts its starved current while O2 rests at the stop, as it did on the
* steps next to the trip before (comparator_dc). Two diodes from VSS (O2 at ~1.1 V) were tried: no faster, as the
* stage-1 recovery then set the decision. One chain on an eighth unit for the catch and the stop, not two quarter units:
* every nA of it is drawn from VH through the hold (holding_vh_margin at ff_cold, pd 1: 0.304 V with two quarter units,
* 0.329 V with one and its mismatch row 0.298 V, missed; 0.352 V and 0.418 V with this eighth unit; limit 0.3). O2's
* fall at the decision pulls VC and CG down by ~0.6 V through MNF's gate, and the chain's current brings them back over
* microseconds: the catch is weaker then, but it serves only a return from "below". On the release O2 rises from VSS to
* INA's threshold with MNF fully on (Vgs ~2 V), so MP8's current reaches O2 as before, but P8's ~10 fF of drawn wire is
* charged with O2. 1/0.5: a few fF on O2
xmnf P8 VC O2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpvc VC IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MC1: 1/4, its body on VSS with its source on CG, so ~1.2 V of Vgs at the chain's ~14 nA (tt): it sets O2's stop
* (VC less MNF's Vgs) 1 to 1.4 V over INA's threshold, and ~3 V under VH
xmc1 VC VC CG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNCL: holds O2 low ("hold") while not READY
xmncl O2 READYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- decision: INA with a current-starved pull-up, and hysteresis on V_REF on the return to "hold" only
* INA: O2 -> O2B. Its pull-up is four units (MPIS), so whatever level O2 rests at, INA draws ~0.5 uA at most (at
* ff_hot O2 rests between the rails over ~2 mV of "below", and six units read 4.08 uA in comparator_dc against its
* 4 uA row with MP8 at three units; four with MP8 at four and the boost at five read 3.65 uA); its NMOS (W/L 4,
* 2/0.5) sinks them with O2 a little under 0.7 V (~0.9 V at ss_cold): O2 need rise only a little before it. The
* NMOS was 2/1: its gate was ~4 fF of O2's ~30 fF, which MP8's few tens of nA over MN6's lift, and 1/0.5 took 0.03
* us off comparator_lag at ss_cold (extracted, docs/design-notes.md). With O2's follower stop and P8's wire on the
* release's load, 2/0.5 (a lower threshold for a little more gate) read 0.988 / 0.989 us at ss_hot / ss_cold
* against 1/0.5's 0.999 / 0.992 (extracted). Fewer pull-up units lifted O2B (~60 fF drawn) too slowly on the return
* to "hold" after a set: O2B sat between the rails while VH collapsed, INB, the NAND and the output inverter
* crowbarred VH down, and the reset acted at 200 mA (holding, pd 0: one unit at tt, three at ff_cold).
xmpisa IS IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpisb IS IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpisc IS IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpisd IS IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xina_p O2B O2 IS VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xina_n O2B O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPCL: holds O2B high ("hold") while not READY (its starved pull-up is off while the bias sleeps)
xmpcl O2B READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPH + MPHS: while the output says "below" (O2B low), an eighth of a unit (W/L 1/8, ~14 nA) more into R2 lifts
* V_REF by ~9 % (~1.3 to 2.2 mV): the return to "hold" needs that much more input, and the step it gives at the
* decision is larger than the input span over which O2 moves between the rails, so the decision regenerates and O2
* settles at a rail (comparator_dc). In "hold" MPHS is off: the release trip is V_REF itself. A quarter unit (1/4,
* ~1.5 mV with R2 at 103 kohm) left the drawn comparator too little overdrive to return to "hold" within the
* latch's on-time after a set at 200 mA (holding, tt, pd 0: the set left V_SNS ~2 mV above V_REF with the step added).
xmph HS IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmphs IREF O2B HS VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INB: O2B -> O3, L = 4 um: O2B rises at the starved unit's current, and INB's crowbar while it crosses stays at a
* few uA
xinb_p O3 O2B VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinb_n O3 O2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND(O3, READY) -> RSTB, then the output inverter (drives the latch's reset gate, ~5 fF plus wire). Every device
* that O3 or RSTB drives is long and narrow, so that no stage after INB draws more than ~10 uA from VH while its input
* crosses: O2B and O3 cross slowly (O2B at the starved pull-up's current), and with 1/0.5 NAND devices and a 2/0.5
* and 1/0.5 output inverter the decision to "hold" drew up to ~0.44 mA from VH for ~50 ns (holding_at_pulse,
* ff_cold, pd 0): VH stepped down ~0.25 V (~14 V/us), which threw V_REF to about -0.1 V and the bias's loop towards
* its zero-current state (docs/design-notes.md). The NAND's O3 devices are INB's size (0.42/4: ~5 uA at mid-rail),
* its READY devices stay 1/0.5 (READY switches fast); the output inverter 0.42/2 (~10 uA at mid-rail) still moves
* RST's ~15 fF in a few ns once RSTB has crossed
xnd_pa RSTB O3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_pb RSTB READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd_na RSTB O3 NDM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_nb NDM READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p RST RSTB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_n RST RSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hold_comparator
