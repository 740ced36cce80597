* sr_latch: the clamp's set-dominant set-reset latch on the held node VH, with its minimum on-time, its power-up
* state and the re-arm one-shot.
*
* Core: two cross-coupled inverters (Q = INV_A(QB), QB = INV_B(Q)). Set: MS (gate TRIG) pulls QB low, INV_A lifts Q.
* Reset: MR1 (gate RST) in series with MR2 (gate EXP) pulls Q low. EXP = NOR(TM, TRIG): reset is possible only when
* the on-time timer TM has run down and TRIG is low, so set overrides reset and RST is ignored during the minimum
* on-time. TRIG is a VDD-level signal above or below VH: it drives NMOS gates only (and one PMOS of the EXP NOR,
* which is off whenever TRIG is at or above VH - |Vtp|, and only makes EXP weaker when it is not).
* Minimum on-time: TM is held at VH while Q is low (MPT); when Q rises it runs down through RT into CT (~2 us) and
* EXP rises once TM falls below an NMOS threshold (the NOR's pull-up is 20 times weaker than its TM input). Reading
* TM against a threshold and not against VH/2 keeps the time right when VH rises after the set (unpowered rail).
* Re-arm one-shot: AD is charged to VH while Q is high (MPD) and runs down through RA into CA after Q falls;
* ARM = NOR(ADB, Q) is high from Q's fall until AD passes an NMOS threshold; QA = NAND(QB, ADB) = Q OR (AD high)
* = Q OR ARM holds the bypass PMOS off while the clamp is on and through the re-arm window.
* Fail-safe release (C1): the latch holds only while its control can act. UV is high whenever VH is below V_UV, the
* lowest VH at which the bias and the comparator are valid (with margin), and MR1B (gate UV) in parallel with MR1
* (gate RST) resets the latch through MR2 (gate EXP), with QB driven to VH (MQH, gate REQB, below): so the
* release below V_UV needs neither the bias nor READY, and acts only once the minimum on-time has run out and never
* while TRIG is high (an unpowered discharge at ss_cold keeps VH under V_UV for the whole pulse, V1). The detector compares VH with the sum of two PMOS diode voltages (copies of
* the bias's reference-side diodes, so that V_UV follows the bias's floor over corners) and an NMOS turn-on; it runs
* only while Q is high (header MUH, gate QB) and draws nothing at rest. It is fail-safe in polarity: OKB is held high
* ("VH low") at rest and while the detector wakes, and only a conducting stack pulls it low.
* The fail-safe regenerates (D1): on a slow droop through V_UV a detector without feedback and a reset ratioed
* against INV_A's pull-up let Q stall between the rails; the driver's stages and the latch's PMOS then crowbarred VH
* down, and the array, its gate at VH, carried the supply with VH fed from the rail through the held diode (43 us at
* ss_cold). So (1) the detector has ~0.34 V of hysteresis: once its output starts to say "VH low", it senses a lower
* tap of its load and needs VH ~0.34 V higher to say "good" again, so a droop of any rate gives one clean UV edge at
* the same V_UV; (2) the request REQ = UV AND EXP AND NOT TRIG drives QB to VH (MQH), which turns INV_A's pull-up
* off, so Q falls to VSS through MNA and the reset stack with nothing fighting it, whatever VH has drooped to, and
* GATE (= Q OR TRIG, TRIG low) falls with it: Q is low whenever REQ is high, so no state has the array on with its
* gate at VH while the request acts.
* Power-up: reset, by skew: INV_B's PMOS is 5x its NMOS in W/L and INV_A's NMOS equals its PMOS (2.5x stronger), so
* each inverter favours Q low; 20 fF of MIM from QB to VH and from Q to VSS hold that state on a fast ramp.
* Zero static current: every leg is complementary or a capacitor; TM and AD leave their resistors at VSS or VH.
*
* Ports: TRIG (from schmitt, VDD level), RST (from hold_comparator, VH level, high = reset request), Q (to driver,
*        VH level), QB, QA (to held_diode's bypass gate), ARM (to rc_detector's shunt), VH, VSS
* Sized to: minimum on-time 1.5..5 us over corners; ARM 0.5..2 us; on a droop of VH through V_UV at 1 to 100 mV/us
* with the on-time run out, Q from VH to VSS in nanoseconds (latch_droop); V_UV within 0.05 V of the bias's floor (IREF
* at 95 %: 2.43 V ff_hot .. 2.99 V ss_cold) or above it, and 0.3 V or more above READY's fall (2.07 .. 2.66 V), at
* every corner; the detector ~0.45 uA of VH load while latched (VH 4.5 V, tt),
* the on-time NOR and its squaring stage a few nA once the timer has run down; TRIG to Q about 0.4 ns at ss corners with the
* driver's input (~15 fF) on Q; power-up reset on a 20 us and a 100 ns ramp of VH with TRIG low, in mismatch.
* Junction figures (ad, as, pd, ps) are the drawing's (layout/core.py, every device one finger) as Magic extracts them.
.subckt sr_latch TRIG RST Q QB QA ARM VH VSS
* --- latch core
* MS: set, W = 4 um: pulls QB down against INV_B's 1 um PMOS (10x in current) in ~0.1 ns
xms QB TRIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* INV_A (QB -> Q): PMOS 4 um lifts Q (~30 fF with the driver's input) in ~0.2 ns; NMOS 4 um, as strong as 10 um of
* PMOS, favours Q low at power-up
xmpa Q QB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MQH: the fail-safe request (REQB low, below) drives QB to VH: MPA is then off and MNA and the reset stack pull Q to
* VSS with nothing pulling it up, whatever VH has drooped to. 2 um against INV_B's 0.42/2 NMOS (~15x in current,
* and that NMOS turns off as Q falls); a set overrides it, as TRIG clears the request in ~0.3 ns and MS (4 um) is
* the stronger meanwhile. Off the set's path: a PMOS in series with MPA (8 um, gate REQ) did the same, but TRIG to Q
* went from 0.60 to 0.78 ns (ss_cold, extracted)
xmqh QB REQB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* INV_B (Q -> QB): PMOS 1 um / NMOS 0.42 um x 2 um: favours QB high at power-up and lets MS win the set
xmpb QB Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-up skew capacitors, 20 fF each (3.1 x 3.1 um of MIM)
xcqb QB VH sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcq Q VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
* reset stack, 6 um each: two in series (~7 um of PMOS equivalent) pull Q below INV_B's threshold (~0.65 VH) against
* MPA's 4 um; INV_B then turns MPA off
xmr1 Q RST r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MR1B: the fail-safe reset, gate UV, in parallel with MR1 and the same size: either request resets the latch
* through MR2 once EXP is high
xmr1b Q UV r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr2 r1 EXP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* --- minimum on-time
* MPT: holds TM at VH while Q is low; MNT: lets TM run down through RT while Q is high (1 um: ~5 k, << RT)
xmpt TM Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnt tm1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RT x CT ~1.7 us: CT 2.3 pF (33.25 x 33.25 um of MIM), RT ~0.75 Mohm of res_high_po w = 0.35 um in three 250 um
* legs (four legs with the weak EXPN pull-up below gave 4.8 us at ss_hot, near the 5 us bound). CT at 31 x 31 um
* (2.3 to 4.1 us) left the comparator too little time after a pulse at 200 mA: with V_REF thrown up by VH's rise in
* the pulse, a mismatch sample whose static threshold sits near 190 mA decided "hold" 0.03 us after the on-time ran
* out (holding, tt, pd 0, sample 5: a release at 203 mA); 15 % more on-time holds it (2.6 to 4.7 us, latch_ontime).
* On-time ~ RT CT ln(TM0 / Vtn) plus EXPN's rise: TM0 = VH at the set, 2.8..5.5 V; Vtn 0.7..1.0 V
xct TM VSS sky130_fd_pr__cap_mim_m3_1 w=33.25 l=33.25
xrt1 TM rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrt3 rt2 tm1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
* EXPN = NOR(TM, TRIG): pull-up four 0.42 x 20 um PMOS in series (two on each input; 20 um is the kit's longest L),
* pull-downs 1 um: TM trips it near Vtn. The pull-up conducts while TM runs down from VH - |Vtp| to Vtn (~2 us): with
* two of L = 4 um that crowbar drew 3 to 7 uA from VH (VH droop while latched, in docs/design-notes.md), with two of
* L = 20 um still 1.5 to 2.5 uA (holding, tt); at L = 80 um in all it is ~10x less than at first. EXPN rises
* slowly (TM runs down at ~0.5 V/us): two inverters square it up, so MR2's gate is at VH once the time is up (a
* slow, half-high EXP let the reset stack fight MPA to a standstill with Q at 4.1 V and TM held at 1.1 V by MPT).
xmpe1 e1 TRIG VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe1b e1b TRIG e1 VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe2 e2 TM e1b VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe2b EXPN TM e2 VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne1 EXPN TM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne2 EXPN TRIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first squaring inverter, L = 8 um (current-starved): EXPN crosses its threshold slowly, and at L = 2 um its
* crowbar stayed near 10 uA for ~0.2 us
xmpe3 EXPB EXPN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne3 EXPB EXPN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter drives MR2's 6 um gate
xmpe4 EXP EXPB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne4 EXP EXPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- re-arm one-shot
* MPD charges AD to VH while Q is high (QB low); MNDA lets it run down through RA once Q falls
xmpd AD QB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnda ad1 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RA x CA ~0.65 us: CA 1 pF (22 x 22 um of MIM), RA ~650 kohm of res_high_po w = 0.35 um in two 325 um legs.
* ARM width ~ RA CA ln(VH / Vtn): 1.1..2.2 x RA CA
xca AD VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xra1 AD ra1 VSS sky130_fd_pr__res_high_po w=0.35 l=325
xra2 ra1 ad1 VSS sky130_fd_pr__res_high_po w=0.35 l=325
* ADB = NOT AD, threshold near Vtn (weak 0.42 x 4 um PMOS against a 1 um NMOS)
xmpad ADB AD VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnad ADB AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ARM = NOR(ADB, Q): 2 um series PMOS lift the shunt's gate and ~20 fF of wire in a few ns
xmpr1 ar1 ADB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr2 ARM Q ar1 VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnr1 ARM ADB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnr2 ARM Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* QA = NAND(QB, ADB): 2 um devices drive the bypass PMOS's gate (20 um x 0.5 um, ~25 fF) in ~1 ns
xmpq1 QA QB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpq2 QA ADB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnq1 QA QB qa1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnq2 qa1 ADB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- fail-safe V_UV detector (C1), on while Q is high
* MUH: header, gate QB: the stack conducts only while the latch is set (zero current at rest); 1 um, L 0.5: a
* switch, its drop is millivolts at ~0.4 uA
xmuh st QB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MU1, MU2: two PMOS diodes, W/L 4/8 each: the size of the bias's MP2 and MPC2 (its reference-side stack, whose
* headroom sets the bias's floor), so V_UV moves with that floor over process. MU2's n-well is on its own source
* (its own well in layout): with it on VH, as MPC2's, the body effect put V_UV 0.25 to 0.34 V higher, and the
* holding bench's release at ss_cold, pd 1, came from the fail-safe and not from the comparator
xmu1 u1 u1 st VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2 b b u1 u1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RB: ~8 Mohm of res_high_po (w = 0.35 um, 8000 um, folded): the stack's load, b = I x RB = VH - 2 Vsg. It sets the
* detector's current while latched, (VH - 2 Vsg) / RB, with MUP's: ~0.45 uA at VH = 4.5 V (tt); 5 Mohm gave 0.6
* to 0.9 uA. Tapped at t = 0.8 b (RBA 1600 um over RBB 6400 um) for the hysteresis
xrba b t VSS sky130_fd_pr__res_high_po w=0.35 l=1600
xrbb t VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6400
* MUS: senses b, W/L 1/4: it sinks more than the pull-up once b passes ~0.6 V (its weak-inversion turn-on), so
* V_UV ~ 2 Vsg + 0.6 V: 2.99 V tt, 3.41 ss_cold, 2.57 ss_hot, 3.22 ff_cold, 2.39 V ff_hot (block bench, VH ramped
* down at 20 mV/us). V_UV falls ~5 mV/K against the floor's ~2.5 mV/K, so it sits on the floor at the hot corners
* and 0.23 to 0.42 V above it elsewhere; a wider MUS (4/1) moved the hot corners most, the wrong way.
* Hysteresis: MUS acts through MUSX (gate UVB) while the detector says "good"; once OKB starts to rise, UVB falls and
* MUS2 (gate on the tap t, through MUS2X, gate UV) takes over: it needs b = 0.6 V / 0.8, so VH must rise ~0.34 V
* above V_UV (0.32 ff_hot .. 0.35 V ss_cold, schematic) for OKB to fall again; the loop (OKB up, UVB down, the
* pull-down weaker) makes the edge regenerative. The falling trip is MUS's alone, as before (within 4 mV). With
* MUS2 always on (no MUS2X) it added to MUS's pull-down and moved V_UV 20 mV lower at the hot corners (ff_hot 2.36 V,
* under the bias's floor by more than 0.05 V); with the tap at 0.7 b the hysteresis was 0.52 to 0.55 V
xmus OKB b us VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmusx us UVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmus2 OKB t us2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmus2x us2 UV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MUP: OKB's pull-up, a copy of MU1 at a quarter of its W/L (1/8): ~I/4, so the crossing is set by MUS's turn-on
* and not by a ratio of currents; MUSW (gate QB) opens it at rest, where OKB at VH would drive MUP backwards into
* the stack
xmup pu u1 st VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmusw OKB QB pu VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MUR: holds OKB at VH ("VH low") while Q is low: at rest, and while the detector wakes after a set (during the
* minimum on-time, where EXP blocks any reset); minimum size
xmur OKB Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* UV = OKB squared by two inverters: the first starved (L = 4 um), as OKB crosses its threshold slowly while VH
* droops; the second drives MR1B's 6 um gate
xmui1p UVB OKB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmui1n UVB OKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmui2p UV UVB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmui2n UV UVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* REQ = NOR(UVB, EXPB, TRIG) = UV AND EXP AND NOT TRIG: the fail-safe request as it may act, once the on-time has
* run out and never while TRIG is high; REQB, its inverse, drives MQH. Series PMOS 1 um, NMOS 0.42 um (TRIG's 1 um,
* so a set clears the request in ~0.1 ns)
xmprq1 rq1 UVB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprq2 rq2 EXPB rq1 VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprq3 REQ TRIG rq2 VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnrq1 REQ UVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrq2 REQ EXPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrq3 REQ TRIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpri REQB REQ VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnri REQB REQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sr_latch
