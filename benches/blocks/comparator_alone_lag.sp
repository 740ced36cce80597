* comparator_alone_lag: the holding comparator alone, its lag on the holding ramp (1.6 mV/us) with Q high (boosted),
* its row in signoff/core.toml (extracted, every corner).
*
* As comparator_lag, without the bias: IBN and IREF come from bench current sources that follow the bias's figures
* over temperature (cells/bias.spice: Ip 0.10 uA at -40 C, 0.12 uA at 27 C, 0.15 uA at 125 C; Ic 0.27, 0.18 and
* 0.07 uA), each behind 10 kohm with 50 fF on the pin (the bias's output drain and the wire between the blocks):
* IBN sinks Ip from the comparator's PMOS diode MPD, IREF = Ip + Ic/7 flows into R2. Ip and Ic are taken linear in
* temperature between those points (behavioural sources: the bench's fixture, standing for the bias). READY (the bias's flag)
* rises at 1 us through 1 kohm, Q (the latch's output) at 0.5 us through 1 kohm. VH: {vdd} through 100 ohm with
* the 20 pF reservoir. RST carries its real load, the latch's reset device MR1 (nfet 6/0.5) and 10 fF of wire.
* Two copies on one VH, each from V_SNS ~40 mV (above V_REF at every corner, ~32 mV at most, so each starts in
* "hold"). Copy 1 sees V_SNS fall at 0.05 mV/us: the level at which its RST rises is the static threshold vth_mv.
* V_SNS is read 0.2 us before that edge (0.01 mV earlier on the ramp): at the edge itself the decision kicks SNS by up
* to ~0.4 mV either way (RST's edge, the hysteresis switch's charge into IREF), which moved the reading, and lag_us
* with it, by up to 0.2 us between drawings (vth_edge_mv is the reading at the edge). Copy 2 sees V_SNS fall at 1.6
* mV/us, the budget's rate (the holding bench's 200 mA limit ramping to zero in 10 us reads 2.7 mV/us on the 1:1000
* finger and R1's ~206 ohm: 1.6 mV/us lags longer): lag_us is from V_SNS crossing vth_mv to RST crossing VH/2. V_SNS
* is made by a PWL source behind 400 ohm (the sense finger's Ron) into R1; KS returns to ground through the array's
* 0.15 ohm source bus.
* The architecture's budget: a lag of 1 us or less on this ramp at every corner (20 mA of holding current).
.param vdd=5
.include ../../cells/hold_comparator.spice

vsup vs 0 {vdd}
rsup vs VH 100
cvh VH 0 20p
vq qi 0 pwl(0 0 0.5u 0 0.51u {vdd})
rq qi Q 1k
vrdy ri 0 pwl(0 0 1u 0 1.01u {vdd})
rrdy ri READY 1k

* copy 1: slow ramp, from ~40 mV (t = 10 us) down by 0.05 mV/us to ~7 mV at 670 us
vs1 s1 0 pwl(0 117m 10u 117m 670u 20m)
rs1 s1 SNS1 400
rk1 KS1 0 0.15
bibn1 ib1 0 i = (temper < 27 ? 0.10u + (temper + 40)*0.02u/67 : 0.12u + (temper - 27)*0.03u/98)
ribn1 IBN1 ib1 10k
cibn1 IBN1 0 50f
biref1 0 ir1 i = (temper < 27 ? 0.10u + (temper + 40)*0.02u/67 : 0.12u + (temper - 27)*0.03u/98) + (temper < 27 ? 0.27u - (temper + 40)*0.09u/67 : 0.18u - (temper - 27)*0.11u/98)/7
riref1 ir1 IREF1 10k
ciref1 IREF1 0 50f
xc1 SNS1 KS1 Q RST1 VH 0 IBN1 IREF1 READY hold_comparator
xmr1 0 RST1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
crst1 RST1 0 10f
* copy 2: 1.6 mV/us from ~40 mV at t = 10 us to ~-5 mV at t = 38 us
vs2 s2 0 pwl(0 117m 10u 117m 38u -14.6m)
rs2 s2 SNS2 400
rk2 KS2 0 0.15
bibn2 ib2 0 i = (temper < 27 ? 0.10u + (temper + 40)*0.02u/67 : 0.12u + (temper - 27)*0.03u/98)
ribn2 IBN2 ib2 10k
cibn2 IBN2 0 50f
biref2 0 ir2 i = (temper < 27 ? 0.10u + (temper + 40)*0.02u/67 : 0.12u + (temper - 27)*0.03u/98) + (temper < 27 ? 0.27u - (temper + 40)*0.09u/67 : 0.18u - (temper - 27)*0.11u/98)/7
riref2 ir2 IREF2 10k
ciref2 IREF2 0 50f
xc2 SNS2 KS2 Q RST2 VH 0 IBN2 IREF2 READY hold_comparator
xmr2 0 RST2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
crst2 RST2 0 10f

.control
set num_threads=1
save v(VH) v(SNS1) v(KS1) v(RST1) v(IREF1) v(SNS2) v(KS2) v(RST2) v(IBN1) v(ib1)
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
meas tran vks1 find v(KS1) at=9u
meas tran t_trip2 when v(RST2)=vh2 rise=1 from=10u
meas tran rst1_pre max v(RST1) from=5u to=10u
let vth_mv = vth*1e3
meas tran t_cross when vin2=$&vth fall=1 from=10u
let lag_us = (t_trip2 - t_cross)*1e6
let vref_mv = (vref1 - vks1)*1e3
echo "comparator_alone_vth_mv = $&vth_mv"
let vth_edge_mv = vth_edge*1e3
echo "comparator_alone_vth_edge_mv = $&vth_edge_mv"
echo "comparator_alone_lag_us = $&lag_us"
echo "comparator_alone_vref_mv = $&vref_mv"
echo "comparator_alone_rst_before_v = $&rst1_pre"
let ibn_ua = (v(IBN1) - v(ib1))/10k*1e6
meas tran ibn_set find ibn_ua at=9u
echo "comparator_alone_ibn_ua = $&ibn_set"
.endc
.end
