* comparator_lag: the holding comparator's lag on the real holding ramp, with its bias, Q high (boosted).
*
* Two copies of bias + hold_comparator on one VH. Both start at V_SNS ~40 mV, above V_REF at every corner (up to
* ~32 mV at ff_hot; a start at the level of the 200 mA the holding bench holds before its ramp lay under it there), so
* each starts in "hold" (a start nearer the threshold left the last stage stuck after the reference's start-up
* overshoot at ff_hot: see docs/design-notes.md). Copy 1 sees V_SNS fall at 0.05 mV/us: the level at which its RST
* rises is the static threshold vth_mv (its own lag there is ~0.1 mV). V_SNS is read 0.2 us before
* that edge (0.01 mV earlier on the ramp): at the edge itself the decision kicks SNS by up to ~0.4 mV either way
* (RST's edge, the hysteresis switch's charge into IREF), which moved the reading, and lag_us with it, by up to
* 0.2 us between drawings (vth_edge_mv is the reading at the edge). Copy 2 sees V_SNS fall at 1.6 mV/us, the
* budget's rate (the holding bench's 200 mA limit ramping to zero in 10 us reads 2.7 mV/us on R1's ~206 ohm):
* lag_us is from V_SNS crossing vth_mv to RST crossing VH/2. V_SNS is made by a PWL source behind 400 ohm (the
* sense finger's Ron) into R1; KS returns to ground through the array's 0.15 ohm source bus. PD is high, so only
* Q keeps the bias awake, as in a discharge on a sleeping macro.
.param vdd=5
.include ../../cells/bias.spice
.include ../../cells/hold_comparator.spice

vsup vs 0 {vdd}
vmi vs vsr 0
rsup vsr VH 100
cvh VH 0 20p
vpd pdi 0 {vdd}
vq qi 0 pwl(0 0 0.5u 0 0.51u {vdd})
rq qi Q 1k
rpd pdi PD 1k

* V_SNS at R1 ~206 ohm behind 400 ohm: V_SNS ~ 0.34 x the source
* copy 1: slow ramp, from ~40 mV (t = 10 us) down by 0.05 mV/us to ~7 mV at 670 us
vs1 s1 0 pwl(0 117m 10u 117m 670u 20m)
rs1 s1 SNS1 400
rk1 KS1 0 0.15
xb1 PD Q VH 0 IBN1 IREF1 READY1 bias
xc1 SNS1 KS1 Q RST1 VH 0 IBN1 IREF1 READY1 hold_comparator
crst1 RST1 0 10f
* copy 2: 1.6 mV/us from ~40 mV at t = 10 us to ~-5 mV at t = 38 us
vs2 s2 0 pwl(0 117m 10u 117m 38u -14.6m)
rs2 s2 SNS2 400
rk2 KS2 0 0.15
xb2 PD Q VH 0 IBN2 IREF2 READY2 bias
xc2 SNS2 KS2 Q RST2 VH 0 IBN2 IREF2 READY2 hold_comparator
crst2 RST2 0 10f

.control
set num_threads=1
save v(VH) v(SNS1) v(KS1) v(RST1) v(IREF1) v(SNS2) v(KS2) v(RST2) v(IREF2) v(READY2) i(vmi)
tran 10n 670u
let vin1 = v(SNS1) - v(KS1)
let vin2 = v(SNS2) - v(KS2)
let vh2 = v(VH)/2
meas tran t_trip1 when v(RST1)=vh2 rise=1 from=10u
* the threshold is read 0.2 us before RST1 crosses VH/2 (the slow ramp moves 0.01 mV in that time): at the edge itself
* the decision's kickback (RST's edge, the hysteresis switch's charge into IREF) moves SNS1 by some 0.3 mV either way
let t_read1 = t_trip1 - 0.2e-6
meas tran vth find vin1 at=$&t_read1
meas tran vth_edge find vin1 when v(RST1)=vh2 rise=1 from=10u
meas tran vref1 find v(IREF1) at=9u
meas tran t_trip2 when v(RST2)=vh2 rise=1 from=10u
meas tran iq_q find i(vmi) at=9.9u
if (t_trip1 > 0) & (t_trip2 > 0)
  let vth_mv = vth*1e3
  let vth_edge_mv = vth_edge*1e3
  meas tran t_cross when vin2=$&vth fall=1 from=10u
  let lag_us = (t_trip2 - t_cross)*1e6
  print vth_mv lag_us vth_edge_mv
end
let vref_mv = vref1*1e3
let iq_q_ua = -iq_q*1e6
print vref_mv iq_q_ua
.endc
.end
