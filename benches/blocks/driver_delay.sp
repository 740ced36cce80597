* driver delay: the driver alone into the clamp array's gate, on VH at {vdd} behind 1 ohm with the 20 pF reservoir.
*
* The load is the array itself (clamp_array, 1000 + 1 fingers) with the top level's 300 fF of gate wire. Its drain
* is the rail: 1 nF at {vdd} (a supply behind 50 ohm holds it there at rest) and the discharge's 1 A stepped into it
* as Q rises, so the array's gate sees the drain rise at ~1 V/ns and then fall as the array takes the current (its
* gate-drain charge included). TRIG is low; Q steps 0 -> VH (0.1 ns edge behind 200 ohm, the latch's output).
* Prints driver_delay_ns, from Q at VH/2 to GATE at 3.2 V (the path budget's driver share is 1.6 ns), and the time
* to 4 V. Then the hold-off: with Q low again, 1 A for 4 ns into the rail with the array off lifts the drain at
* 1 V/ns; driver_hold_v is the highest GATE while the driver holds it low (its last NMOS against the array's Cgd).
.param vdd=5
.include ../../cells/driver.spice
.include ../../cells/reservoir.spice
.include ../../cells/clamp_array.spice
vh vhs 0 {vdd}
rvh vhs vh 1
xres vh 0 reservoir
vq qs 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
rq qs q 200
vt ts 0 0
rt ts trig 200
xd q trig gate vh 0 driver
* the array's gate: the array and the top level's estimated gate wire
xarr rail gate sns ks 0 clamp_array
rsns sns ks 100
cw_gate gate 0 300f
* the rail: 1 nF at {vdd} through 50 ohm; 1 A from Q's step for 100 ns, and again for 4 ns at 500 ns (array off)
vsup sup 0 {vdd}
rsup sup rail 50
crail rail 0 1n
iesd 0 rail pwl(0 0 100n 0 100.1n 1 200n 1 200.1n 0 500n 0 500.1n 1 504n 1 504.1n 0)
.control
set num_threads=1
save q gate vh rail
tran 5p 600n 0 1n
let qx = v(q) - 0.5*v(vh)
meas tran tq when qx=0 rise=1
meas tran tg when v(gate)=3.2 rise=1
meas tran tg4 when v(gate)=4.0 rise=1
meas tran gate_hold_v max v(gate) from=495n to=540n
meas tran rail_hold_v max v(rail) from=495n to=540n
let drv_ns = (tg - tq)*1e9
let drv4_ns = (tg4 - tq)*1e9
echo "driver_delay_ns = $&drv_ns"
echo "driver_delay4v_ns = $&drv4_ns"
echo "driver_hold_v = $&gate_hold_v"
echo "driver_hold_rail_v = $&rail_hold_v"
.endc
.end
