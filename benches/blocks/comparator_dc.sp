* comparator_dc: the holding comparator's DC transfer in steps, with its bias, Q high as in a hold (boosted).
*
* VH from {vdd} through 100 ohm with the 20 pF reservoir; Q high from 0.5 us; PD high, so only Q keeps the bias awake.
* RST carries its real load: the gate of the latch's reset device (nfet 6/0.5, sr_latch MR1) and the core's 10 fF
* of wire. KS returns to ground through the array's 0.15 ohm source bus. V_SNS is a bench source on SNS (R1 is
* its load): V_SNS - V_KS = vref0 + od, where vref0 is V_REF - V_KS read in "hold" (first run: vref0 = 35 mV and
* od = +8 mV for 30 us, V_SNS above V_REF at every corner, ~32 mV at most with R1 ~206 ohm and R2 ~171 kohm; a
* first run from 16 mV, under ff_hot's V_REF with the return step added, started in "below") and od is a staircase: +3 mV down to -3 mV, then back up to +5 mV, in 0.25 mV steps, each held 10 us
* (the comparator settles within ~3 us at a quarter mV of overdrive; the DC steps hold its state far longer).
* Printed: mid_us, the longest time RST spends between 20 and 80 % of VH (an edge lasts nanoseconds; a rest
* between the rails lasts a whole step, 10 us); ivh_max_ua, the comparator's largest VH current settled on a step
* (mean over the last half of each step); trip_below_mv, the overdrive of the step on which RST rises ("below")
* going down; trip_hold_mv, the one on which it falls ("hold") going up; vref_mv, V_REF - V_KS in "hold".
.param vdd=5
.param vref0=35m
.param tstep=10u
.include ../../cells/bias.spice
.include ../../cells/hold_comparator.spice

vsup vs 0 {vdd}
rsup vs VH 100
cvh VH 0 20p
* the comparator's own VH lead, read by a 0 V source
vmc VH VHC 0
vpd pdi 0 {vdd}
rpd pdi PD 1k
vq qi 0 pwl(0 0 0.5u 0 0.51u {vdd})
rq qi Q 1k
rk KS 0 0.15
* the staircase od (V): from t = 30 us, 25 levels down (+3 .. -3 mV), then 32 levels up (-2.75 .. +5 mV)
vod od 0 pwl(0 8m 29.99u 8m
+ 30u 3m 40u 3m 40.01u 2.75m 50u 2.75m 50.01u 2.5m 60u 2.5m 60.01u 2.25m 70u 2.25m 70.01u 2m 80u 2m
+ 80.01u 1.75m 90u 1.75m 90.01u 1.5m 100u 1.5m 100.01u 1.25m 110u 1.25m 110.01u 1m 120u 1m 120.01u 0.75m 130u 0.75m
+ 130.01u 0.5m 140u 0.5m 140.01u 0.25m 150u 0.25m 150.01u 0 160u 0 160.01u -0.25m 170u -0.25m 170.01u -0.5m 180u -0.5m
+ 180.01u -0.75m 190u -0.75m 190.01u -1m 200u -1m 200.01u -1.25m 210u -1.25m 210.01u -1.5m 220u -1.5m
+ 220.01u -1.75m 230u -1.75m 230.01u -2m 240u -2m 240.01u -2.25m 250u -2.25m 250.01u -2.5m 260u -2.5m
+ 260.01u -2.75m 270u -2.75m 270.01u -3m 280u -3m
+ 280.01u -2.75m 290u -2.75m 290.01u -2.5m 300u -2.5m 300.01u -2.25m 310u -2.25m 310.01u -2m 320u -2m
+ 320.01u -1.75m 330u -1.75m 330.01u -1.5m 340u -1.5m 340.01u -1.25m 350u -1.25m 350.01u -1m 360u -1m
+ 360.01u -0.75m 370u -0.75m 370.01u -0.5m 380u -0.5m 380.01u -0.25m 390u -0.25m 390.01u 0 400u 0
+ 400.01u 0.25m 410u 0.25m 410.01u 0.5m 420u 0.5m 420.01u 0.75m 430u 0.75m 430.01u 1m 440u 1m
+ 440.01u 1.25m 450u 1.25m 450.01u 1.5m 460u 1.5m 460.01u 1.75m 470u 1.75m 470.01u 2m 480u 2m
+ 480.01u 2.25m 490u 2.25m 490.01u 2.5m 500u 2.5m 500.01u 2.75m 510u 2.75m 510.01u 3m 520u 3m
+ 520.01u 3.25m 530u 3.25m 530.01u 3.5m 540u 3.5m 540.01u 3.75m 550u 3.75m 550.01u 4m 560u 4m
+ 560.01u 4.25m 570u 4.25m 570.01u 4.5m 580u 4.5m 580.01u 4.75m 590u 4.75m 590.01u 5m 600u 5m)
bsns SNS 0 v = v(KS) + {vref0} + v(od)
xb PD Q VH 0 IBN IREF READY bias
xc SNS KS Q RST VHC 0 IBN IREF READY hold_comparator
* RST's load: the latch's reset device MR1 (its drain and source on VSS here) and the core's wire
xmr 0 RST 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
crst RST 0 10f

.control
set num_threads=1
save v(VH) v(RST) v(IREF) v(KS) v(od) i(vmc)
* first run: V_REF in "hold"
tran 10n 30u 0 10n
meas tran vrefks find v(IREF) at=29.9u
meas tran vksr find v(KS) at=29.9u
let vref_v = vrefks - vksr
set vrefs = $&vref_v
alterparam vref0 = $vrefs
reset
tran 10n 600u 0 10n
let vref_mv = $vrefs * 1e3
let rstn = v(RST) / max(v(VH), 0.1)
let tv = time
let n = length(tv)
* longest stay of RST between 20 and 80 % of VH, from the staircase's start
let mid_us = 0
let tin = -1
let k = 1
while k < n
  if tv[k] gt 30u
    if (rstn[k] gt 0.2) & (rstn[k] lt 0.8)
      if tin lt 0
        let tin = tv[k-1]
      end
      let stay = (tv[k] - tin) * 1e6
      if stay gt mid_us
        let mid_us = stay
      end
    else
      let tin = -1
    end
  end
  let k = k + 1
end
* the comparator's VH current settled on each step (mean over its last half): the largest
let ivh_max_ua = 0
let j = 0
while j < 57
  let ta = 35u + j * 10u
  let tb = 39.9u + j * 10u
  meas tran ivstep avg i(vmc) from=$&ta to=$&tb
  let iv = ivstep * 1e6
  if iv gt ivh_max_ua
    let ivh_max_ua = iv
  end
  let j = j + 1
end
let vh2 = v(VH) / 2
meas tran t_below when v(RST)=vh2 rise=1 from=30u to=280u
meas tran t_hold when v(RST)=vh2 fall=1 from=280u to=600u
meas tran od_below find v(od) at=$&t_below
meas tran od_hold find v(od) at=$&t_hold
let trip_below_mv = od_below * 1e3
let trip_hold_mv = od_hold * 1e3
print vref_mv mid_us ivh_max_ua trip_below_mv trip_hold_mv
.endc
.end
