* driver delay: Q steps 0 -> VH (0.1 ns edge behind 200 ohm), TRIG low; GATE into 13 pF; VH at {vdd} behind 1 ohm
* with the 20 pF reservoir. Then the hold-off: with Q low, 2 pF from a node ramping 0 -> 10 V at 1 V/ns into GATE.
.param vdd=5
.include ../../cells/driver.spice
.include ../../cells/reservoir.spice
vh vhs 0 {vdd}
rvh vhs vh 1
xres vh 0 reservoir
vq qs 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
rq qs q 200
vt ts 0 0
rt ts trig 200
xd q trig gate vh 0 driver
cload gate 0 13p
* the array's drain: 2 pF of gate-drain capacitance driven at 1 V/ns after the driver has released
vdr drs 0 pwl(0 0 500n 0 510n 10)
cgd drs gate 2p
.control
set num_threads=1
save q gate vh
tran 5p 600n
meas tran tq when v(q)=2.0 rise=1
meas tran tg when v(gate)=3.2 rise=1
meas tran tg90 when v(gate)=4.0 rise=1
meas tran gate_hold_v max v(gate) from=495n to=520n
let drv_ns = (tg - tq)*1e9
let drv4_ns = (tg90 - tq)*1e9
echo "driver_delay_ns = $&drv_ns"
echo "driver_delay4v_ns = $&drv4_ns"
echo "driver_hold_v = $&gate_hold_v"
.endc
.end
