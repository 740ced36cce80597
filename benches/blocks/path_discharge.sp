* path: detector, Schmitt, latch and driver with held_diode, reservoir and clamp_array, behind the 1 A pulse
* (60 V behind 50 ohm and the 50 ohm line, rise {trise}) into an unpowered rail with 1 nF. Prints the peak rail
* and path_ns: from DET crossing V_T+ (given as {vtp}, the Schmitt's static threshold at the corner, from
* schmitt_thresholds) or from TRIG passing half the rail, whichever is first, to 1.05 A in the array. On a fast
* edge the Schmitt trips before DET reaches its static threshold (X lags DET through Rx), and the array then holds
* the rail, and DET, below V_T+ at the cold corners: there DET's crossing is taken at its peak. RST is held low ("hold": the comparator
* is asleep or not READY in an unpowered discharge) through 10 kohm; R1 (100 ohm) joins SNS to KS.
.param vdd=5 trise=10n vtp=2.9
.include ../fixtures/pulse_line.spice
.include ../../cells/rc_detector.spice
.include ../../cells/schmitt.spice
.include ../../cells/sr_latch.spice
.include ../../cells/driver.spice
.include ../../cells/held_diode.spice
.include ../../cells/reservoir.spice
.include ../../cells/clamp_array.spice
xsrc rail pulse_line trise={trise} width=100n tdel=20n vpk=60
crail rail 0 1n
* 0 V source in the array's drain: the array's own current
vsa rail arrd 0
xdet rail 0 det arm rc_detector
xsch det trig rail 0 schmitt
xlat trig rst q qb qa arm vh 0 sr_latch
xdrv q trig gate vh 0 driver
xhd rail vh qa 0 held_diode
xres vh 0 reservoir
xarr arrd gate sns ks 0 clamp_array
rsns sns ks 100
rrst rst 0 10k
* the top level's estimated wire loads
cw_det det 0 20f
cw_gate gate 0 300f
cw_vh vh 0 40f
cw_arm arm 0 20f
* V_T+ as a node, for the crossing
vvtp vtpn 0 {vtp}
.control
set num_threads=1
save rail det trig gate vh vtpn i(vsa)
tran 10p 200n
meas tran peak_v max v(rail)
meas tran det_max max v(det)
* DET's crossing of V_T+, or of its own peak less 1 mV where the clamp holds the rail before DET gets there
let vcross = vtpn[0]
if det_max - 0.001 < vcross
  let vcross = det_max - 0.001
end
let detx = v(det) - vcross
let trigx = v(trig) - 0.5*v(rail)
meas tran t_det when detx=0 rise=1
meas tran t_r1 when v(rail)=1 rise=1
meas tran t_trig when trigx=0 rise=1 td=$&t_r1
meas tran t_1a when i(vsa)=1.05 rise=1
meas tran gate_at_1a find v(gate) at=t_1a
meas tran vh_at_1a find v(vh) at=t_1a
meas tran vh_end find v(vh) at=190n
* the path starts at DET's crossing or at TRIG's rise, whichever is first
let t_start = t_det
if t_trig < t_det
  let t_start = t_trig
end
let path_ns = (t_1a - t_start)*1e9
let trig_lead_ns = (t_det - t_trig)*1e9
echo "peak_v = $&peak_v"
echo "path_ns = $&path_ns"
echo "trig_lead_ns = $&trig_lead_ns"
echo "gate_at_1a_v = $&gate_at_1a"
echo "vh_at_1a_v = $&vh_at_1a"
echo "vh_after_pulse_v = $&vh_end"
.endc
.end
