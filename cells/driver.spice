* driver: the tapered gate driver of the clamp array, on the held node VH.
*
* GATE = Q OR TRIG. The first stage is a NOR of Q and TRIG, so the Schmitt's TRIG starts the gate without waiting for
* the latch, and the latch's Q keeps it on; three inverters follow, each skewed for the rising edge of GATE (the
* NOR's and the third stage's NMOS, the second and last stages' PMOS are the wide ones). TRIG is a VDD-level signal:
* it drives an NMOS and a PMOS in series with Q's PMOS; a TRIG above VH only turns that PMOS off harder.
* When off, the last stage's NMOS (gate at VH) holds GATE low against the drain's dV/dt: 1 V/ns on ~2 pF of
* gate-drain capacitance is 2 mA, ~40 mV on its ~20 ohm.
*
* Ports: Q (from sr_latch, VH level), TRIG (from schmitt, VDD level), GATE (to clamp_array, 12..15 pF), VH, VSS
* Sized to: GATE to 3.2 V within about 1.6 ns of Q (or TRIG) at ss corners into 13 pF, with VH following the rail;
* input load ~10 fF on Q and on TRIG, so the latch is not slowed. Stage ratio ~5..6 from 11 um of input devices
* to 720 um of output devices (driver_delay bench, into the array's own gate).
* Junction figures (ad, as, pd, ps) are the drawing's (layout/core.py) as Magic extracts them: each source/drain
* column (0.29 um) with its area and its whole perimeter, gate edges included, summed over the fingers.
.subckt driver Q TRIG GATE VH VSS
* stage 1, N1 = NOR(Q, TRIG): NMOS 3 um each for N1's fall (the critical edge), series PMOS 8 um each (release only)
xmp1a n1a TRIG VH VH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp1b N1 Q n1a VH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn1a N1 TRIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1b N1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stage 2: PMOS 24 um for N2's rise into stage 3's 120 um of gate (~0.17 pF)
xmp2 N2 N1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmn2 N2 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* stage 3: NMOS 80 um for N3's fall into the last stage's 720 um of gate (~1 pF); PMOS 40 um keeps N3 with VH
* while VH follows a rising rail, so the last stage stays off until the trigger
xmp3 N3 N2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn3 N3 N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* stage 4: PMOS 600 um: ~60 mA at |Vgs| 3.5 V, 13 pF to 3.2 V in ~0.7 ns at ss; NMOS 120 um: ~20 ohm hold-off
xmp4 GATE N3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
xmn4 GATE N3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
.ends driver
