* slow_droop: a hold that the supply could keep up for good, ended by the fail-safe release on VH's own slow droop.
* {vdd} through a 200 mA limit with 1 nF (set point ramped in 5 us), above any holding current, so the comparator
* holds; the 1 A pulse with a 1 ns rise (at 15 us) sets the latch. VH is not replenished while the clamp is latched:
* it droops through the whole hold, by the core's own current and 0.1 uA of bench load on VH (a leak), at ~8 mV/us
* as it reaches V_UV at ss_cold (~3.4 V), until the fail-safe releases the clamp. Once released, the rail recovers to
* {vdd} and the clamp stays off (the re-arm window holds the detector through the rail's rise).
* release_us: from Q's first fall (Q / VH through 0.5, from 16 us) to the release, the first time after it that the
* clamp current (the macro's VDD pin, the control's microamps included) is under 1 mA. A fall that is no release (Q
* stalled between the rails, the array held on by its gate at VH and VH fed from the rail through the held diode)
* reads as the time it lasts; a Q that never falls, or a release that never comes within 30 us of the fall, prints
* release_us = 1000 and says so, so the row fails. rail_end: the lowest rail in the last microsecond of the run (10 us
* after the release), over {vdd}. Also printed: t_qfall_us and vh_qfall_v (the time of Q's first fall and VH there),
* vh_min_v (VH's lowest from the fall to the release), iclamp_fall_ma (the clamp current just before the fall) and
* sets_after (sets of the latch after the release).
.param pd=0 vrail={vdd} tramp=5u trise=1n tpulse=15u
.include fixtures/powered_rail.spice
vlim lim 0 pwl(0 0.2 14u 0.2 145u 0.2)
* the bench's load on VH: 0.1 uA, eased off below ~0.1 V so that it does not pull VH under VSS at power-up
bvhl xdut.vh 0 i = 0.1u * tanh(v(xdut.vh) / 0.1)
* Q and the array's gate as shares of VH (the floor of 1 V, as in holding), and the clamp current as a node (for the
* stop conditions)
bqn qn 0 v = v(xdut.xcore.q) / max(v(xdut.vh), 1)
bgn gn 0 v = v(xdut.gate) / max(v(xdut.vh), 1)
bic icl 0 v = i(vsense)
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(qn) v(gn) v(icl) v(set)
* The largest step: ngspice's own (nostepsizelimit: a fiftieth of the run) through the power-up to 14 us; 1 ns from
* there through the set, the whole hold, Q's fall, the release and 10 us of recovery (with 10 ns one step of the
* solver could flip the latched latch with no reset acting, and a coarse step could jump over the fall itself).
* The run ends 10 us after the release, 30 us after a fall with no release, or at 145 us with no fall.
set nostepsizelimit
stop when time > 13.99u
tran 1n 145u
delete all
unset nostepsizelimit
stop when time > 16u when v(qn) < 0.5
resume
let tv = time
let tfall = tv[length(tv) - 1]
let fell = 0
if tfall lt 144.99u
  let fell = 1
  * from the fall to the release (clamp current under 1 mA), at most 30 us
  delete all
  let tlate = tfall + 30u
  stop when v(icl) < 1m
  stop when time > $&tlate
  resume
  let tv = time
  let trel = tv[length(tv) - 1]
  let ilast = v(icl)[length(tv) - 1]
  if (ilast lt 1m) & (trel lt 144.99u)
    * 10 us of recovery
    delete all
    let tend = trel + 10u
    stop when time > $&tend
    resume
  end
end
meas tran vset find v(set) at=14u
meas tran tqset when v(qn)=0.5 rise=1 from=14.9u
let tv = time
let qv = v(qn)
let ic = i(vsense)
let vhv = v(xdut.vh)
let vr = v(rail)
let n = length(tv)
let tlast = tv[n - 1]
* Q's first fall, the release after it, the lowest VH between them and the sets after the release
let kfall = 0
let krel = 0
let sets_after = 0
let k = 1
while k < n
  if (kfall eq 0) & (tv[k] gt 16u) & (qv[k] lt 0.5) & (qv[k-1] ge 0.5)
    let kfall = k
  end
  if (kfall gt 0) & (krel eq 0) & (k gt kfall) & (ic[k] lt 1m)
    let krel = k
  end
  if (krel gt 0) & (k gt krel) & (qv[k] gt 0.5) & (qv[k-1] le 0.5)
    let sets_after = sets_after + 1
  end
  let k = k + 1
end
let release_us = 1000
let t_qfall_us = 0
let vh_qfall_v = 0
let vh_min_v = 0
let iclamp_fall_ma = 0
if kfall gt 0
  let t_qfall_us = tv[kfall] * 1e6
  let vh_qfall_v = vhv[kfall]
  let iclamp_fall_ma = ic[kfall - 1] * 1000
  let vh_min_v = vhv[kfall]
  let kend = n - 1
  if krel gt 0
    let kend = krel
    let release_us = (tv[krel] - tv[kfall]) * 1e6
  else
    echo "slow_droop: Q fell, but the clamp was not released within 30 us"
  end
  let k = kfall
  while k le kend
    if vhv[k] lt vh_min_v
      let vh_min_v = vhv[k]
    end
    let k = k + 1
  end
else
  echo "slow_droop: Q never fell: the clamp was never released"
end
* the rail at the end: its lowest in the last microsecond of the run, over the supply's set point
let rail_end = 0
let k = n - 1
let rmin = vr[k]
while (k gt 0) & (tv[k] gt tlast - 1u)
  if vr[k] lt rmin
    let rmin = vr[k]
  end
  let k = k - 1
end
let rail_end = rmin / vset
let t_end_us = tlast * 1e6
let t_set_us = tqset * 1e6
print release_us rail_end t_set_us t_qfall_us vh_qfall_v vh_min_v iclamp_fall_ma sets_after t_end_us
.endc
.end
