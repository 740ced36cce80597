* bias: the reference current of the holding comparator, on the held node VH.
*
* A weak-inversion beta multiplier (MN1 : MN2 = 1 : 8, Rp in MN2's source) makes Ip = n*Ut*ln(8)/Rp, PTAT.
* A CTAT share is added to it: a stack of two NMOS diodes fed with Ip puts NS at 2*Vgs, and the follower MN5
* (at a density far above the stack's) puts X = 2*Vgs(stack) - Vgs(MN5) ~0.26 V across Rc: Ic = X/Rc falls
* steeply with temperature (about -0.6 %/K). The output IREF = Ip + Ic/7 rises with temperature, so that
* V_REF = IREF*R2 (R2 in hold_comparator) follows the sense finger's Ron, which rises with temperature: with Ic/5
* (IREF nearly flat) the holding current fell ~18 % from the cold to the hot corners, with Ic/10 it rose ~10 to 17 %
* (holding, schematic); Ic/7 lies between. Every resistor is res_high_po, so IREF*R2 is a ratio of resistors and
* does not move with the res corner.
* The PMOS mirrors (L = 8 um, only gm/gds ~360) are cascoded: the loop's reference side is a stack of two PMOS
* diodes (PB, PCAS), so IREF and Ip move little with VH from 2.8 to 6.5 V.
*
* EN = !PD | Q: PD (VDD-level) high puts the block to sleep unless the latch's Q (VH-level) is high. Asleep, the
* gate lines are clamped to their off rails (PB, PCAS, PC to VH; NB, NS to VSS): no static current, leakage only.
* Start-up: SU is precharged to VH while asleep (MPPRE) and coupled to VH by Csu (a supply ramp with EN high);
* when EN rises MS (in series with MEN) pulls the PMOS diode line PB onto the NMOS diode line NB, which starts the
* loop from its zero state; the loop's own current, copied by MNSD, then discharges SU and MS turns off. Once
* started the start-up draws no current (SU at VSS, MNSD at Vds = 0).
* READY: a replica of MN2 and Rp (MN2R, RR) against a PMOS copy of ~1.25*Ip (MPR): with K = 8 a copy of r*Ip wins
* once Ip is above ln(8/r)/(r*ln 8) of its settled value, 71 % at r = 1.25; MPR at L = 8 against MP2's 16 copies
* r = 1.35 to 1.43 (plain runs, tt, ss_cold, ff_hot): ~61 %. Y is clamped low asleep. READY = NOR(YB, ZB): Z, a PB
* copy against an NB copy, falls within ~0.2 us when the PMOS side stops and stays low while the loop is dead.
* Restart: while EN is high and READY low a kick of its own limited current (RK, ~1 uA at most at VH = 6.5 V) pulls
* PCAS down, and ends ~0.2 us after READY rises; so a loop stopped or dead with EN high restarts by itself.
*
* Ports: PD (VDD-level CMOS, high = sleep), Q (the latch's output, VH-level), VH (supply, 2.8..6.5 V), VSS,
*        IBN (a sink of ~Ip for the comparator's own PMOS diode: the loop's gate lines stay inside), IREF (current out of the block into R2
*        of hold_comparator, ~0.14 uA at tt), READY (VH-level, high when Ip > ~70 % of its settled value).
* Sized to: Ip ~0.12 uA at tt (0.10 .. 0.15 uA over -40..125 C); IREF within a few % over temperature; the whole
*        block ~0.75 uA at tt; wake (READY) within 1 us of EN rising; zero current asleep.
.subckt bias PD Q VH VSS IBN IREF READY

* ---- enable logic: EN = NAND(PD, !Q), ENB = !EN (minimum 5 V inverters, L = 0.5 um; only gates to drive)
xqn_p QN Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xqn_n QN Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xen_pa EN PD VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
xen_pb EN QN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
xen_na EN PD ENM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xen_nb ENM QN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
xenb_p ENB EN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xenb_n ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.0725 pd=1.58 ps=0.79

* ---- PTAT core (beta multiplier)
* MP2/MPC2: the reference side of the cascoded PMOS mirror, both diodes: PB = VH - Vsg, PCAS = VH - 2*Vsg.
* The PB mirror (MP2, MP1, MP3, MP7) is W/L 8/16: the W/L of the 4/8 it replaced (gmid_pfet L = 8, tt: Vsg 1.1 V
* at 24 nA/um, gm/ID 14, gm/gds 360: moderate inversion) at 4x its area, so each device's threshold sigma is
* 1.06 mV in place of 2.12 mV: MP2's share of the holding threshold fell from 7.30 to 3.66 mA and MP7's from 4.63 to
* 2.35 mA (sizing/apportion.py, ff_cold; docs/design-notes.md, C2 third round). The cascodes stay 4/8: their
* mismatch counts ~0.02 mA. MN2's drain sits at PCAS, ~0.4 V above Rp at VH = 2.8 V and ss_cold: still saturated
xmp2 PB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=1.16 pd=16.58 ps=8.29
xmpc2 PCAS PCAS PB VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
* MP1/MPC1: the copy into MN1, same size; the cascode holds its Vsd near MP2's so the 1:1 ratio does not move with VH
xmp1 A1 PB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xmpc1 NB PCAS A1 VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN1: diode, W/L = 4/4 um: ~30 nA/um at 0.12 uA, weak inversion (gmid_nfet L = 4, tt: Vgs ~0.79 V, gm/ID ~18)
xmn1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN2: 8 x MN1 (8 fingers of 4 um): dVgs = n*Ut*ln 8 ~85 mV at tt. Junctions: MN1 and MN2 drawn as layout/core.py's
* ratio_group B|B|B/B|A|B/B|B|B (each unit its own diffusion, the rows' end columns shared with the dummies)
xmn2 PCAS NB S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 nf=8 ad=7.54 as=7.54 pd=55.77 ps=55.77
* Rp: 700 um of res_high_po w = 0.35 um, ~0.70 Mohm: Ip = 85 mV / 0.70 Mohm ~0.12 uA at tt
xrp S2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=700

* ---- start-up (no static current once started)
* Csu: 256 um2 of MIM, ~0.5 pF, ~25x SU's other capacitance: SU follows a VH ramp while EN is already high, and
* holds the kick on until the loop is near its operating point (64 um2 with a 4x faster MNSD ended the kick within
* 40 ns at ss_cold, and the loop fell back to ~5 nA for microseconds before it crept up again)
xcsu VH SU sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* MPPRE: precharges SU to VH while asleep (EN low); small, L = 1 um
xmppre SU EN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS, MEN: pull PB onto NB while SU is high and EN is high; W/L 1/2: a few uA of kick at VH = 5 V, limited by the
* two diodes it bridges
xms PB SU SX VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
* MS2: pulls the cascode line PCAS (MN2's drain) down with PB, so that both diodes of the reference side conduct
xms2 PCAS SU SX VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xmen SX EN NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNSD: discharges SU with ~1x the loop current once it runs (W/L 4/4, a copy of MN1): with Csu the kick ends
* within ~2 us of EN rising (SU 1.8 V at 0.1 us, 0 by 2 us: comparator_lag bench, ff_hot), when IREF is within ~10 %
* of its settled value, and then draws no static current
xmnsd SU NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29

* ---- sleep clamps (EN low): off rails on every gate line
xslp_pb PB EN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xslp_pcas PCAS EN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xslp_pc PC EN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslp_nb NB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xslp_ns NS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xslp_y Y ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29

* ---- CTAT share
* MP3: feeds the stack with ~Ip (uncascoded: the stack's voltage moves with the log of its current only)
xmp3 NS PB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
* MN3, MN4: the stack, W/L 32/1 each: ~4 nA/sq, deep weak inversion (Vgs ~0.66 V at tt); each 4 fingers of 8 um
* in one diffusion (3 source columns, 2 drain columns)
xmn3 NS NS M34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmn4 M34 M34 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
* MN5: the follower, W/L 1/16: ~3 uA/sq at Ic, 2.3 Vgs-decades above the stack: X = 2Vgs - Vgs5 ~0.26 V at tt
xmn5 PC NS X VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Rc: 1500 um of res_high_po w = 0.35 um, ~1.5 Mohm: Ic ~0.18 uA at tt, 0.27 uA at -40 C, 0.07 uA at 125 C
xrc X VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1500
* MP5: the CTAT mirror's diode, 7 units of 4/8 against MP6's one (Ic/7), each its own instance and draw (copies
* made with m share one draw in ngspice; drawn, ten units average theirs)
xmp5a PC PC VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.6629 as=0.58 pd=4.9029 ps=4.29
xmp5b PC PC VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.6629 as=0.58 pd=4.9029 ps=4.29
xmp5c PC PC VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.6629 as=0.58 pd=4.9029 ps=4.29
xmp5d PC PC VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.6629 as=0.58 pd=4.9029 ps=4.29
xmp5e PC PC VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.6629 as=0.58 pd=4.9029 ps=4.29
xmp5f PC PC VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.6629 as=0.58 pd=4.9029 ps=4.29
xmp5g PC PC VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.6629 as=0.58 pd=4.9029 ps=4.29

* ---- output: IREF = Ip (MP7) + Ic/7 (MP6), both cascoded
xmp7 O7 PB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=1.16 pd=16.58 ps=8.29
xmpc7 IREF PCAS O7 VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xmp6 O6 PC VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmpc6 IREF PCAS O6 VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29

* ---- IBN: ~Ip sunk from the comparator's PMOS diode (a copy of MN1); off when asleep (NB at VSS)
xmnbo IBN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=0.58 pd=8.58 ps=4.29

* ---- READY: replica of MN2 + Rp against 1.25 x Ip
* MPR: W/L 5/8 against MP2's 8/16 (1.25 x its W/L: ~1.25 x Ip, the ratio set across two lengths; the 10/16
* of MP2's length stalled the holding deck's power-up at ss_hot numerically, 0.45 us into the ramp, at pd 0 and 1)
xmpr OR PB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MPCR: MPR's cascode, the W/L of 5/8 at 1/25 of its area. After a wake Y climbs to VH on MPR's excess alone (~0.4 Ip
* into ~0.2 pF drawn: ~15 us at ss_cold), and over its last volt the cascode is in triode: its channel charge
* follows Y and is drawn from its gate PCAS, MN2's drain. At 5/8 that was ~10 nA out of the loop for ~15 us, which
* held Ip and IREF 6 to 8 % low (V_REF 0.8 mV) while the holding ramp crossed the threshold (comparator_lag,
* ss_cold: 1.40 us); at 1/1.6 it is ~0.4 nA (docs/design-notes.md)
xmpcr Y PCAS OR VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN2R, RR: copies of MN2 and Rp (their own draws); MN2R is 8 fingers of 4 um in one diffusion (5 source, 4 drain
* columns)
xmn2r Y NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
xrr SR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=700
* RY1: Y's inverter with a low threshold (~1 V: weak PMOS 0.42/4, NMOS 2/1): Y is lifted by only 0.25*Ip, so
* READY does not wait for Y's full swing
xry1_p YB Y VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry1_n YB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- Z: the dead-loop detector, a PB copy (MZP, W/L 1: ~2 Ip) against an NB copy (MZN, W/L 1: ~1 Ip) on a small
* node. Running, MZP wins and Z sits at VH (MZN's ~Ip is the only static cost). When the PMOS side stops, PB copies
* cut off at once while NB (~1 pF of gates) decays over ~0.5 us, so MZN pulls Z low; a dead loop leaves it low.
xmzp Z PB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzn Z NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
xslp_z Z ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
* ZB: Z's inverter with a high threshold (PMOS 2/0.5 against NMOS 0.42/4): Z need fall only ~1 V below VH
xzb_p ZB Z VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzb_n ZB Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* READY = NOR(YB, ZB): the replica says the loop is near its operating point and Z says it is alive
xry2_pa RN YB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
xry2_pb READY ZB RN VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xry2_n READY YB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.145 pd=0.79 ps=1.58
xry2_nz READY ZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.145 pd=0.79 ps=1.58

* ---- restart: a bounded kick out of PCAS (the reference side's diode stack, as MN2 draws it) while EN is high and
* READY low. Kicking at PCAS (not NB) keeps the NB copies from winning Z. RDB = !READY.
* RDB's pull-down runs through MRDD, an NB copy (W/L 4: ~4 Ip): the kick outlasts READY's rise by ~0.2 us. The kick
* drives the PB side, so Y and Z (PB copies against NB copies) read "ready" while NB still lags (ff_cold: READY rose
* with IREF at 37 % of its value, and the loop crawled back from there for ~4 us: restart 5.7 us, schematic); a
* short tail lets NB catch up (2.9 us). Longer tails (an NB copy of ~Ip, ~1 us) overshot and restarted slower at
* tt, ss_cold and ff_hot. Static current: none (RDB at VSS, MRDD at Vds = 0).
xrdb_p RDB READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdb_n RDB READY RDS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdb_d RDS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45
* MKE: EN's switch (no kick asleep); MKS: RDB's switch; RK: the kick's limit, 4050 um of res_high_po (81 legs of 50
* um, ~3.5 Mohm at tt). The kick is RK's current, V(KR)/RK, not a switch's: PCAS sits two PMOS diodes under VH while
* the kick flows (one with PB held at VH), so the kick stays under ~1.3 uA at VH = 6.5 V (ff_cold, PB held at VH: the
* worst case) and is ~0.4 to 0.9 uA at the corners' supplies. Two nfet 0.42/20 in series on RDB in its place passed
* 1.7 to 16 uA from VH = 2.5 to 6.5 V (square law in VH)
xmke PCAS EN KE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xmks KE RDB KR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrk KR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4050
.ends bias
