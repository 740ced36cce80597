* schmitt thresholds: the Schmitt alone, DET swept up and down at VDD = {vdd}, and with VDD and DET rising together
* (the unpowered rail). TRIG drives its real next stage: the driver's first NOR (driver, its GATE into the array's
* 13 pF, Q low) and the latch's four TRIG inputs as sized in sr_latch.spice (the set NMOS MS, the on-time NOR's
* MPE1, MPE1B and MNE2), each with its other terminals on the nodes they see while the latch is reset and its timer
* has run down (QB and the NOR's output high, pulled up through 10 k); with the top level's 15 fF of TRIG wire. The
* driver and the latch's inputs run from VH: at {vdd} behind 1 ohm in part 1, following the rail through 1 k in
* part 2, as the held diode makes it follow an unpowered discharge.
* Prints schmitt_vtp (DET at TRIG = VDD/2 rising, VDD = {vdd}), schmitt_vtm (falling), schmitt_vtp_unpowered (with
* VDD = DET, TRIG against half its own VDD), schmitt_vdd_settled_v (VDD = DET where TRIG is first pulled below
* VDD/4) and schmitt_trig_below_range_v (the largest TRIG while VDD = DET is between 0.8 V and 2.4 V, under the V_T+
* window; it includes TRIG near VDD/2 while every device is still off).
.param vdd=5
.include ../../cells/schmitt.spice
.include ../../cells/driver.spice
* part 1: VDD at {vdd} behind 10 ohm, DET through 1 k: 0 -> 5 V in 10 us (0.5 V/us), back to 0 in 10 us
vs1 vdd1 0 {vdd}
rs1 vdd1 vdda 10
rh1 vdd1 vha 1
vd1 det1s 0 pwl(0 0 1u 0 11u 5 13u 5 23u 0)
rd1 det1s deta 1k
xa deta triga vdda 0 schmitt
cwa triga 0 15f
vqa qa 0 0
xda qa triga gatea vha 0 driver
cga gatea 0 13p
xmsa qba triga 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rqba vha qba 10k
xmpe1a e1a triga vha vha sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe1ba e1ba triga e1a vha sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne2a expna triga 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rexpa e1ba expna 10k
* part 2: VDD = DET, both from one source through 1 k each, 0 -> 5 V in 10 us and back; VH from it through 1 k
vd2 det2s 0 pwl(0 0 1u 0 11u 5 13u 5 23u 0)
rd2 det2s detb 1k
rv2 det2s vddb 1k
rh2 det2s vhb 1k
xb detb trigb vddb 0 schmitt
cwb trigb 0 15f
vqb qb 0 0
xdb qb trigb gateb vhb 0 driver
cgb gateb 0 13p
xmsb qbb trigb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rqbb vhb qbb 10k
xmpe1b e1b trigb vhb vhb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe1bb e1bb trigb e1b vhb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne2b expnb trigb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rexpb e1bb expnb 10k
* VDD / 2 of part 1 as a node
vhalf half 0 {vdd/2}
.control
set num_threads=1
save deta triga detb trigb vddb half
tran 2n 24u
meas tran vtp find v(deta) when v(triga)=v(half) rise=1
meas tran vtm find v(deta) when v(triga)=v(half) fall=1
* part 2: while VDD is under ~1 V every device of the Schmitt is off and TRIG sits near VDD/2 (a divider of leakage
* and capacitance), so V_T+ is read from the first rise of TRIG through VDD/2 after TRIG has been pulled below
* VDD/4 with VDD above 0.8 V (at once where it is already low there, as at the hot corners); a TRIG that never
* settles low first leaves the figure unmeasured (the run fails)
let trigx = v(trigb) - 0.5*v(vddb)
let trigq = v(trigb) - 0.25*v(vddb)
meas tran t08 when v(vddb)=0.8 rise=1
meas tran q08 find trigq at=$&t08
if q08 < 0
  let tlow = t08
else
  meas tran tlow when trigq=0 fall=1 td=$&t08
end
meas tran vtpu find v(detb) when trigx=0 rise=1 td=$&tlow
meas tran vdd_low find v(vddb) at=$&tlow
* the largest TRIG while VDD = DET is between 0.8 V and 2.4 V (below the V_T+ window), and VDD where TRIG settled low
meas tran t24 when v(vddb)=2.4 rise=1
meas tran trig_low_max max v(trigb) from=$&t08 to=$&t24
echo "schmitt_vtp = $&vtp"
echo "schmitt_vtm = $&vtm"
echo "schmitt_vtp_unpowered = $&vtpu"
echo "schmitt_vdd_settled_v = $&vdd_low"
echo "schmitt_trig_below_range_v = $&trig_low_max"
.endc
.end
