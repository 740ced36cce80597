* schmitt thresholds: DET swept up and down at VDD = {vdd}, and with VDD and DET rising together (the unpowered
* rail). Each Schmitt drives ~60 fF, the latch's set NMOS and the driver's NOR input.
.param vdd=5
.include ../../cells/schmitt.spice
* part 1: VDD at {vdd} behind 10 ohm, DET through 1 k: 0 -> 5 V in 10 us (0.5 V/us), back to 0 in 10 us
vs1 vdd1 0 {vdd}
rs1 vdd1 vdda 10
vd1 det1s 0 pwl(0 0 1u 0 11u 5 13u 5 23u 0)
rd1 det1s deta 1k
xa deta triga vdda 0 schmitt
cla triga 0 60f
* part 2: VDD = DET, both from one source through 1 k each, 0 -> 5 V in 10 us and back
vd2 det2s 0 pwl(0 0 1u 0 11u 5 13u 5 23u 0)
rd2 det2s detb 1k
rv2 det2s vddb 1k
xb detb trigb vddb 0 schmitt
clb trigb 0 60f
* VDD / 2 of part 1 as a node
vhalf half 0 {vdd/2}
.control
set num_threads=1
save deta triga detb trigb vddb half
tran 2n 24u
meas tran vtp find v(deta) when v(triga)=v(half) rise=1
meas tran vtm find v(deta) when v(triga)=v(half) fall=1
* part 2: TRIG against half of its own VDD, from VDD = 0.8 V on (below that no gate in the macro conducts)
let trigx = v(trigb) - 0.5*v(vddb)
meas tran t08 when v(vddb)=0.8 rise=1
meas tran vtpu find v(detb) when trigx=0 rise=1 td=$&t08
* the largest TRIG while VDD = DET is between 0.8 V and 2.4 V (below the V_T+ window): must stay near VSS
meas tran t24 when v(vddb)=2.4 rise=1
meas tran trig_low_max max v(trigb) from=$&t08 to=$&t24
echo "schmitt_vtp = $&vtp"
echo "schmitt_vtm = $&vtm"
echo "schmitt_vtp_unpowered = $&vtpu"
echo "schmitt_trig_below_range_v = $&trig_low_max"
.endc
.end
