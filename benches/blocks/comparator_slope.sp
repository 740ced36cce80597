* comparator_slope: the holding comparator's trip with VH flat and with VH falling at 0.1 and 0.3 V/us, with its bias,
* Q high (boosted) and PD high, so that only Q keeps the bias awake, as in a hold on a sleeping macro.
*
* A hold never replenishes VH, so VH droops through it (~0.7 V/us just after the pulse, 8 to 80 mV/us later): the
* trip must be set by R1, R2 and IREF, not by VH's slope (the architecture's budget: within 10 % at 0.1 and 0.3 V/us).
* Three copies of bias + hold_comparator, each on its own VH: a bench source behind 100 ohm with the 20 pF reservoir.
* Copy 1's VH is flat at 4.6 V. Copies 2 and 3 start at 6.1 V and fall at 0.1 and 0.3 V/us from 15 and 5 us before
* tc, so that each passes 4.6 V there, and go on falling. Each copy's V_SNS is its own PWL source, behind 400
* ohm (the sense finger's Ron) into its own R1: ~24 mV until 20 us, ts2 or ts3 (above V_REF at every corner, ~17 mV
* at most, so each starts in "hold"), then falling at ~1 mV/us (the lag there, under a mV, is the same in the three
* copies): much faster than the threshold moves with VH's level (~0.8 mV/V, tt, schematic: 0.25 mV/us at 0.3 V/us),
* so that a sloped copy is still ~4 mV above its threshold when its slope begins (at 0.5 mV/us, ~2 mV: copy 3 then
* tripped on the slope's onset, tt, the comparator extracted). KS returns to ground through the array's
* 0.15 ohm source bus. RST carries its real load, the latch's reset device MR1 (nfet 6/0.5) and 10 fF of wire.
* Four passes (alterparam and reset keep the sample): the first (tc = 32 us, an estimate) gives copy 1's trip time
* t1, which is tc for the second; the second gives each sloped copy's trip time t2, t3 with its VH near 4.6 V; the
* third starts each sloped copy's ramp t1 - t2 (t1 - t3) later, so that it reaches its trip level at t1, where its VH
* is 4.6 V, whatever the corner's threshold and however far the sloped trip lies from the flat one (each 1 mV is 1 us
* of the ramp: 0.1 V of VH at 0.1 V/us, 0.3 V at 0.3 V/us); the threshold moves with VH's level, so a fourth pass
* moves each ramp by a secant through the second and third. Moving VH's ramp instead, on a 0.25 mV/us ramp, left
* copy 3 at 6.1 V, flat, until its V_SNS reached the threshold there (1.25 mV above the one at 4.6 V, tt, schematic).
* The trip is V_SNS - V_KS read 0.2 us before RST crosses its VH/2 (0.2 mV earlier on the ramp, in all three
* copies): at the edge itself the decision kicks SNS and IREF (RST's edge, the hysteresis switch's charge into R2's
* node).
* Printed: trip_flat_mv, trip_s01_mv, trip_s03_mv; vh_s01_v and vh_s03_v (VH at those trips); vref_flat_mv
* (V_REF - V_KS of copy 1 before the ramp); slope_err_pct = the larger |sloped - flat| / flat x 100. A copy that
* never trips prints no trip, and slope_err_pct is then not printed; nor is it when a sloped copy trips with its VH
* more than 0.25 V from 4.6 V (a sloped trip more than ~2 mV from the flat one: the third pass's ramp then reached
* the threshold at 6.1 V before the slope began, or ran out of VH's ramp).
.param vdd=5
.param tc=32u
.param ts2=20u
.param ts3=20u
.include ../../cells/bias.spice
.include ../../cells/hold_comparator.spice

vpd pdi 0 {vdd}
rpd pdi PD 1k

* V_SNS: each copy's source behind 400 ohm into R1 (~103 ohm): V_SNS ~ 0.205 x the source, 24 mV to 0 in 24 us
vs1 s1 0 pwl(0 117m 20u 117m 44u 0)
vs2 s2 0 pwl(0 117m {ts2} 117m {ts2+24u} 0)
vs3 s3 0 pwl(0 117m {ts3} 117m {ts3+24u} 0)

* copy 1: VH flat at 4.6 V
vh1 h1 0 pwl(0 0 1u 4.6)
rh1 h1 VH1 100
cvh1 VH1 0 20p
rq1 h1 Q1 1k
rs1 s1 SNS1 400
rk1 KS1 0 0.15
xb1 PD Q1 VH1 0 IBN1 IREF1 READY1 bias
xc1 SNS1 KS1 Q1 RST1 VH1 0 IBN1 IREF1 READY1 hold_comparator
xmr1 0 RST1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
crst1 RST1 0 10f
* copy 2: VH 6.1 V, falling at 0.1 V/us from tc - 15 us (4.6 V at tc)
vh2 h2 0 pwl(0 0 1u 6.1 {tc-15u} 6.1 {tc+20u} 2.6)
rh2 h2 VH2 100
cvh2 VH2 0 20p
rq2 h2 Q2 1k
rs2 s2 SNS2 400
rk2 KS2 0 0.15
xb2 PD Q2 VH2 0 IBN2 IREF2 READY2 bias
xc2 SNS2 KS2 Q2 RST2 VH2 0 IBN2 IREF2 READY2 hold_comparator
xmr2 0 RST2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
crst2 RST2 0 10f
* copy 3: VH 6.1 V, falling at 0.3 V/us from tc - 5 us (4.6 V at tc)
vh3 h3 0 pwl(0 0 1u 6.1 {tc-5u} 6.1 {tc+7u} 2.5)
rh3 h3 VH3 100
cvh3 VH3 0 20p
rq3 h3 Q3 1k
rs3 s3 SNS3 400
rk3 KS3 0 0.15
xb3 PD Q3 VH3 0 IBN3 IREF3 READY3 bias
xc3 SNS3 KS3 Q3 RST3 VH3 0 IBN3 IREF3 READY3 hold_comparator
xmr3 0 RST3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
crst3 RST3 0 10f

.control
set num_threads=1
save v(VH1) v(VH2) v(VH3) v(SNS1) v(KS1) v(SNS2) v(KS2) v(SNS3) v(KS3) v(RST1) v(RST2) v(RST3)
save v(IREF1) v(IREF2) v(IREF3)
* first pass: copy 1's trip time (its V_SNS reaches ~2 mV at 42 us)
tran 10n 42u
let t1 = -1
let vh1h = v(VH1)/2
meas tran t1 when v(RST1)=vh1h rise=1 from=20u
if t1 > 21u
  * (a plot's vectors are not seen from the next plot: the trip times go on as variables)
  set tcs = $&t1
  alterparam tc = $tcs
  reset
  * second pass: each sloped copy's trip time with its VH at 4.6 V at t1, to 8 us after t1 (8 mV of the ramp)
  let tend = t1 + 8u
  if tend > 44u
    let tend = 44u
  end
  tran 10n $&tend
  let vh2h = v(VH2)/2
  let vh3h = v(VH3)/2
  let t2 = -1
  let t3 = -1
  meas tran t2 when v(RST2)=vh2h rise=1 from=12u
  meas tran t3 when v(RST3)=vh3h rise=1 from=12u
  if (t2 > 12u) & (t3 > 12u)
    * third pass: each sloped copy's ramp moved by t1 - t2 (t1 - t3), starting at 8 us at the earliest
    let d2 = 20u + $tcs - t2
    let d3 = 20u + $tcs - t3
    if d2 < 8u
      let d2 = 8u
    end
    if d3 < 8u
      let d3 = 8u
    end
    set ts2s = $&d2
    set ts3s = $&d3
    set t2s = $&t2
    set t3s = $&t3
    alterparam ts2 = $ts2s
    alterparam ts3 = $ts3s
    reset
    let tend = $tcs + 5u
    set tends = $&tend
    tran 10n $tends
    * fourth pass: the trip moves with VH's level, so the shift that puts it at t1 is found by a secant through the
    * second and third passes' trips (shift 0: t2; shift d2 - 20 us: this pass's trip), starting at 8 us at the earliest
    let vh2h = v(VH2)/2
    let vh3h = v(VH3)/2
    let u2 = -1
    let u3 = -1
    meas tran u2 when v(RST2)=vh2h rise=1 from=12u
    meas tran u3 when v(RST3)=vh3h rise=1 from=12u
    let s2 = $ts2s - 20u
    let s3 = $ts3s - 20u
    let f2a = $t2s - $tcs
    let f3a = $t3s - $tcs
    if u2 > 12u
      let f2b = u2 - $tcs
      if abs(f2b - f2a) > 10n
        let s2 = s2 - f2b*s2/(f2b - f2a)
      end
    end
    if u3 > 12u
      let f3b = u3 - $tcs
      if abs(f3b - f3a) > 10n
        let s3 = s3 - f3b*s3/(f3b - f3a)
      end
    end
    let d2 = 20u + s2
    let d3 = 20u + s3
    if d2 < 8u
      let d2 = 8u
    end
    if d3 < 8u
      let d3 = 8u
    end
    set ts2s = $&d2
    set ts3s = $&d3
    alterparam ts2 = $ts2s
    alterparam ts3 = $ts3s
    reset
    tran 10n $tends
    let vin1 = v(SNS1) - v(KS1)
    let vin2 = v(SNS2) - v(KS2)
    let vin3 = v(SNS3) - v(KS3)
    let vh1h = v(VH1)/2
    let vh2h = v(VH2)/2
    let vh3h = v(VH3)/2
    let ta = -1
    let tb = -1
    let tcc = -1
    meas tran ta when v(RST1)=vh1h rise=1 from=20u
    meas tran tb when v(RST2)=vh2h rise=1 from=12u
    meas tran tcc when v(RST3)=vh3h rise=1 from=12u
    let vref = v(IREF1) - v(KS1)
    meas tran vref_flat find vref at=14u
    let vref_flat_mv = vref_flat*1e3
    print vref_flat_mv
    let nok = 0
    if ta > 21u
      let ra = ta - 0.2u
      meas tran va find vin1 at=$&ra
      let trip_flat_mv = va*1e3
      print trip_flat_mv
      let nok = nok + 1
    end
    if tb > 12u
      let rb = tb - 0.2u
      meas tran vb find vin2 at=$&rb
      meas tran vhb find v(VH2) at=$&tb
      let trip_s01_mv = vb*1e3
      let vh_s01_v = vhb
      print trip_s01_mv
      print vh_s01_v
      if abs(vh_s01_v - 4.6) < 0.25
        let nok = nok + 1
      end
    end
    if tcc > 12u
      let rc = tcc - 0.2u
      meas tran vc find vin3 at=$&rc
      meas tran vhc find v(VH3) at=$&tcc
      let trip_s03_mv = vc*1e3
      let vh_s03_v = vhc
      print trip_s03_mv
      print vh_s03_v
      if abs(vh_s03_v - 4.6) < 0.25
        let nok = nok + 1
      end
    end
    if nok = 3
      let e2 = abs(trip_s01_mv - trip_flat_mv)/abs(trip_flat_mv)*100
      let e3 = abs(trip_s03_mv - trip_flat_mv)/abs(trip_flat_mv)*100
      let slope_err_pct = e2
      if e3 > e2
        let slope_err_pct = e3
      end
      print slope_err_pct
    end
  end
end
.endc
.end
