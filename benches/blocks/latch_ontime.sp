* latch minimum on-time: the sr_latch block alone (its row in signoff/core.toml, extracted, every corner), with its
* TRIG-to-Q delay and the re-arm window printed beside it.
*
* VH: {vdd} behind 1 ohm with the 20 pF reservoir, ramped up in 1 us (the latch powers up reset). RST is held high
* from t = 0 through 1 kohm (the comparator asking for reset all the time), so Q stays high for the minimum on-time
* only and latch_ontime_us is the time from Q's rise to its fall (Q at 2 V both ways). TRIG: a 20 ns pulse to {vdd}
* at 4 us, 0.3 ns edges behind 500 ohm (the Schmitt's output stage). Loads as in the core: the driver on Q and TRIG
* (its GATE into 13 pF, the array's gate), the detector's re-arm shunt (rc_detector on {vdd}) on ARM, 25 fF of the
* bypass PMOS's gate on QA. The architecture's budget for the minimum on-time is 1.5 to 5 us at every corner: long
* enough to outlast the discharge and the comparator's wake on the held node, short enough that the main function's
* release (10 us from the pulse's end) keeps its margin.
.param vdd=5
.include ../../cells/sr_latch.spice
.include ../../cells/driver.spice
.include ../../cells/rc_detector.spice
.include ../../cells/reservoir.spice
vvh vhs 0 pwl(0 0 1u {vdd})
rvh vhs vh 1
xres vh 0 reservoir
vvdd vdd 0 {vdd}
vtr ts 0 pwl(0 0 4u 0 4.0003u {vdd} 4.0203u {vdd} 4.0206u 0)
rtr ts trig 500
vrst rs 0 pwl(0 0 1u {vdd})
rrst rs rst 1k
xl trig rst q qb qa arm vh 0 sr_latch
xd q trig gate vh 0 driver
cg gate 0 13p
xdet vdd 0 det arm rc_detector
cqa qa 0 25f
.control
set num_threads=1
save trig q qb qa arm vh gate
tran 2n 12u
meas tran ttr when v(trig)=2.0 rise=1
meas tran tqr when v(q)=2.0 rise=1
meas tran tqf when v(q)=2.0 fall=1
meas tran tar when v(arm)=2.0 rise=1
meas tran taf when v(arm)=2.0 fall=1
meas tran qa_on min v(qa) from=4.1u to=4.5u
let q_delay_ns = (tqr - ttr)*1e9
let ontime_us = (tqf - tqr)*1e6
let arm_us = (taf - tar)*1e6
let arm_lag_ns = (tar - tqf)*1e9
echo "latch_trig_to_q_ns = $&q_delay_ns"
echo "latch_ontime_us = $&ontime_us"
echo "latch_arm_us = $&arm_us"
echo "latch_arm_lag_ns = $&arm_lag_ns"
echo "latch_qa_min_while_on_v = $&qa_on"
.endc
.end
