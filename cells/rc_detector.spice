* rc_detector: the rail's edge detector. C from VDD to DET, R from DET to VSS: a rail rising fast lifts DET by
* about tau x dV/dt, and the Schmitt reads DET against its absolute threshold V_T+ (2.5..3.2 V). No DC path: at rest
* DET sits at VSS through R. The re-arm shunt (an NMOS across R, gate ARM at the VH level) cuts tau to a few ns for
* the latch's one-shot after each release, so the rail recovering through its supply's current limit cannot
* retrigger the clamp while a discharge edge still does.
*
* Ports: VDD  the rail (C's top plate)
*        VSS  ground
*        DET  the detector node (to schmitt DET)
*        ARM  the re-arm one-shot from sr_latch (VH level, high = shunt on)
*
* Sized to: tau = R x (C + the Schmitt's input) = 80 ns at tt, 60..106 ns over the res/cap corners (the kit's
* res_high_po moves -16 %..+19 % and cap_mim_m3_1 -12 %..+12 %, so 80 ns at tt gives ~59..107 ns); a 20 us power-up
* ramp (0.25 V/us) gives DET = 20 mV; 20 V/us (a 30 mA domain on 1 nF) gives 2.1 V at 106 ns, under V_T+.
* Re-arm: tau about 6 ns at VH = 5 V (10 ns at VH = 3 V, ss_cold), so a 150 V/us recovery gives DET 1.5 V or less.
.subckt rc_detector VDD VSS DET ARM
* C: 2.0 pF of MIM (31 x 31 um, 2.03 fF/um2 read off the kit): large against the Schmitt's ~20 fF of input, so
* tau is set by the kit's passives, and small enough that R stays a 40 k wide resistor
xc VDD DET sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* R: ~39 k of res_high_po, w = 1.41 um (wide: the head resistance is 3 % of R and the corner is the body's);
* l chosen on the det_tau bench for tau = 80 ns at tt with the Schmitt on DET
xr DET VSS VSS sky130_fd_pr__res_high_po w=1.41 l=172
* re-arm shunt: L = 1 um, W = 1 um: Ron ~3.7 k at ARM = 5 V (tt), ~6.6 k at 3 V (ss_cold) (kit Ron x W = 1830 ohm um
* at L 0.5 um, doubled for L = 1 um); in parallel with R and 2 pF that is tau ~6..10 ns; off (gate at VSS) it leaks
* pA only, and its drain junction adds ~2 fF to DET
xmarm DET ARM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rc_detector
