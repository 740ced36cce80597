* held_diode: charges the held node VH from the rail, bypasses the diode at rest, and bounds VH from above.
*
* Ports: VDD  the rail (anode side)
*        VH   the held node (cathode side): supply of latch, driver, comparator and bias
*        QA   Q OR ARM from sr_latch, a VH-level signal: high holds the bypass PMOS off while the clamp is latched
*             and through the re-arm window, so VH is not dumped into the collapsed rail at release
*        VSS  ground, the substrate
*
* The diode is an n+ diffusion in an isolated p-well (diode_pw2nd_05v5 in deep n-well; p-well and deep n-well on
* VDD, cathode VH). Its parasitic NPN (emitter n+ = VH, base p-well = VDD, collector deep n-well = VDD) has its
* base and collector joined, so all of its current goes from VDD into VH: unlike a p+/n-well diode, whose vertical
* PNP would send most of the current into the substrate and give VH only the base current.
* The bypass PMOS's p+ drain on VDD sits in an n-well on VH: that junction is the kit's vertical PNP (pnp_05v5),
* drawn here as a device so that its substrate current is simulated.
* The VH limiter is a diode-connected PMOS stack that turns on a shunt NMOS; see the note beside it.
* Junction figures (ad, as, pd, ps) are the drawing's (layout/core.py) as Magic extracts them: each source/drain
* column's area and its whole perimeter, gate edges included.
.subckt held_diode VDD VH QA VSS
* Held diode: 50 mA at 1 V or less at every corner (20 pF of reservoir plus ~13 pF of gate charged at ~1 V/ns).
* The kit's model gives 25 um2 (5 x 5 um) 0.56 A at 1.0 V (tt, 27 C) and 0.21 A at -40 C (one .op each), four
* times the need at the cold end, and no more reverse leakage than ~0.1 pA at 27 C. rs_int = 0, as the kit's own ESD
* variant of this diode sets it: the kit's default gives the 25 um2 diode ~4e-11 ohm of series resistance, whose
* 2.5e10 S in the matrix left ~10 uA of rounding error in every current at 5 V (a false standby figure)
xd1 VDD VH sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20 rs_int=0
* Bypass PMOS, gate QA: on at rest, so VH equals VDD and the standby currents come from the rail without the diode's
* drop; 20 um x 0.5 um gives ~1 kohm at |Vgs| 5 V, ample for microamps; small, so its drain junction (the PNP's
* emitter) stays small. Its n-well is on VH: on VDD it would drain VH into the collapsed rail through the p+ source.
xmbyp VDD QA VH VH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The bypass's p+ drain (emitter, VDD) in the n-well (base, VH) over the substrate (collector, VSS): ~6 um2 of
* junction, as the kit's smallest vertical PNP (0.68 x 0.68 um emitter) times 12. It conducts only while VDD is more
* than ~0.6 V above VH, early in a discharge, and then sends most of its current to VSS.
* In layout these are 12 drawn kit PNPs (0.68 um p+ emitters on VDD, each in its own n-well island on VH, ringed by
* a p+ collector ring on VSS), which the extractor reads as the 12 devices here; the bypass's own drain stays an
* ordinary MOS drain (ad/pd below), whose vertical PNP the extractor cannot see. The silicon so holds about twice
* the PNP simulated (5.5 um2 drawn plus the drain's 5.8 um2): harmless, since its collector current discharges the
* rail to VSS and its base current charges VH.
xq1 VSS VH VDD sky130_fd_pr__pnp_05v5_W0p68L0p68 m=12
* VH limiter: six diode-connected PMOS (W 0.5, L 2; source and n-well up, gate and drain down) from VH to G and
* 500 kohm of res_high_po from G to VSS; above about six PMOS thresholds the stack current lifts G and the shunt NMOS
* (W 100, L 0.5) turns on. Sized for the standby leakage: G at 2 mV (4 nA) at VH 5 V, 27 C, and 18 nA at 5.5 V
* (over the 10 nA budget), 35 mV (70 nA) at 5 V, 125 C. A passive stack cannot also clamp at 6.5 V: G reaches only
* 80 mV at 6.5 V (tt, 27 C) and the shunt wakes above ~9 V; see docs/design-notes.md (VH limiter).
xpl1 n1 n1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl2 n2 n2 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl3 n3 n3 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl4 n4 n4 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl5 n5 n5 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl6 G G n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 500 kohm pull-down of G: 0.35 um x 580 um of res_high_po (~300 ohm/sq body plus two heads); drawn as 10 straight
* legs of 58 um joined by metal 1, which the extractor reads as 10 res_high_po of 58 um: 18 more heads, 586.7
* against 578.0 kohm (one .op at tt)
xrl G VSS VSS sky130_fd_pr__res_high_po w=0.35 l=580
* Shunt: 100 um, L 0.5 (10 fingers of 10 um as drawn): sinks tens of mA once G passes its threshold; off-current
* ~0.3 nA at 27 C
xmsh VH G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.ends held_diode
