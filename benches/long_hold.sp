* long_hold: a hold far longer than the holding bench's. {vdd} through a 100 mA limit with 1 nF; the 1 A pulse with a
* 1 ns rise (at 15 us; the set point is ramped in 5 us) sets the latch. The limit stays at 100 mA (inside the holding
* current's 87 to 122 mA over corners: where the holding current is higher the comparator releases the clamp after the
* on-time, where it is lower the clamp stays latched and the fail-safe must end the hold) for 100 us after the pulse
* ends, then steps to 20 mA (10 ns edge), below any holding current. VH is not replenished while the clamp is latched, so it droops for the whole hold; the latch must
* still end in a release once the supply gives less than the holding current.
* recover_us: from the step until the clamp current stays below 1 mA and the rail above 0.9 {vdd} (read as the
* cycle bench reads it); a clamp still on, or a rail still low, at the end of the run prints the run's remaining
* length plus 1000 us, so that it fails. endurance_us: from the set (Q / VH rising through 0.5) to the first release
* (the array's gate falling below 0.8 VH) at the constant 100 mA; with no release before the step it prints the
* whole 100 mA phase plus 1000 us and says so. Also prints VH at that release and the sets counted after it.
.param pd=0 vrail={vdd} tramp=5u trise=1n tpulse=15u
.include fixtures/powered_rail.spice
* the pulse ends at 15.101 us; the step starts 100 us later. The corners at 14 and 115 us change nothing but give the
* solver a time point where the largest step changes (below), the one at 144 us time points inside the last
* microsecond, which the final readings average
vlim lim 0 pwl(0 0.1 14u 0.1 115u 0.1 115.101u 0.1 115.111u 0.02 144u 0.02 145u 0.02)
bqn qn 0 v = v(xdut.xcore.q) / max(v(xdut.vh), 0.1)
bgn gn 0 v = v(xdut.gate) / max(v(xdut.vh), 0.1)
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(qn) v(gn) v(set)
* The largest step. 1 ns wherever the latch or the comparator may act (with 10 ns one step of the solver could flip
* the latched latch with no reset acting): from 14 us through the set and the whole hold to 2 us past the first
* release (the rail's rise, where a retrigger would start), and from 115 us through the step to 20 mA and 2 us past
* it. Elsewhere (the power-up to 14 us; the clamp off, Q / VH and the gate / VH below 0.1, from 2 us after the
* release to 115 us and from 117 us to the end) ngspice's own step control sets the step: no tmax is given, so the
* largest step is the print step (1 ns), or with nostepsizelimit a fiftieth of the run; a set in a stretch with the
* clamp off (Q / VH above 0.5) ends it. The run is paused (stop, resume) where the largest step changes. A clamp
* that never releases is run at 1 ns to the end.
set nostepsizelimit
stop when time > 13.99u
tran 1n 145u
delete all
unset nostepsizelimit
* 1 ns until the first release (the gate below 0.8 VH from 16 us) or the end of the run
stop when time > 16u when v(gn) < 0.8
resume
let tv = time
let tnow = tv[length(tv) - 1]
if tnow lt 113u
  * the first release: 1 ns for 2 us more
  delete all
  let tfine = tnow + 2u
  stop when time > $&tfine
  resume
  let tv = time
  let tnow = tv[length(tv) - 1]
  let qlast = v(qn)[length(tv) - 1]
  let glast = v(gn)[length(tv) - 1]
  if (tnow lt 114.9u) & (qlast lt 0.1) & (glast lt 0.1)
    * the clamp off: coarse until 115 us or a set
    delete all
    set nostepsizelimit
    stop when time > 114.99u
    stop when v(qn) > 0.5
    resume
    unset nostepsizelimit
  end
end
* 1 ns through the step to 20 mA and 2 us past it
let tv = time
let tnow = tv[length(tv) - 1]
if tnow lt 117.1u
  delete all
  stop when time > 117.1u
  resume
end
let tv = time
let tnow = tv[length(tv) - 1]
let qlast = v(qn)[length(tv) - 1]
let glast = v(gn)[length(tv) - 1]
if (tnow lt 144u) & (qlast lt 0.1) & (glast lt 0.1)
  * the clamp off: coarse to the end or a set
  delete all
  set nostepsizelimit
  stop when v(qn) > 0.5
  resume
  unset nostepsizelimit
end
let tv = time
let tnow = tv[length(tv) - 1]
if tnow lt 144.99u
  * 1 ns to the end
  delete all
  resume
end
let t_step = 115.101e-6
let t_stop = 145e-6
meas tran vset find v(set) at=14u
let vok = 0.9 * vset
meas tran tqset when v(qn)=0.5 rise=1 from=14.9u
meas tran i_final avg i(vsense) from=144u to=145u
meas tran v_final min v(rail) from=144u to=145u
* endurance: the first fall of the gate below 0.8 VH from 1 us after the set, at the constant 100 mA
let qv = v(qn)
let gv = v(gn)
let vhv = v(xdut.vh)
let ic = i(vsense)
let vr = v(rail)
let tv = time
let n = length(tv)
let k = 1
let krel = 0
let sets_after = 0
while k < n
  if (krel eq 0) & (tv[k] gt 16u) & (gv[k] lt 0.8) & (gv[k-1] ge 0.8)
    let krel = k
  end
  if (krel gt 0) & (k gt krel) & (qv[k] gt 0.5) & (qv[k-1] le 0.5)
    let sets_after = sets_after + 1
  end
  let k = k + 1
end
let endurance_us = (t_step - tqset) * 1e6 + 1000
let vh_at_release_v = 0
if krel gt 0
  if tv[krel] lt t_step
    let endurance_us = (tv[krel] - tqset) * 1e6
    let vh_at_release_v = vhv[krel-1]
  else
    echo "long_hold: no release while the limit was at 100 mA"
  end
else
  echo "long_hold: no release while the limit was at 100 mA"
end
* recovery after the step: the last crossings after it; a quantity that never crossed after it is taken as settled
* at the step
let t_ilow = t_step
let t_vok = t_step
let k = n - 1
let found_i = 0
let found_v = 0
while k > 0
  if tv[k] lt t_step
    break
  end
  if (found_i eq 0) & (ic[k] lt 1m) & (ic[k-1] ge 1m)
    let t_ilow = tv[k]
    let found_i = 1
  end
  if (found_v eq 0) & (vr[k] gt vok) & (vr[k-1] le vok)
    let t_vok = tv[k]
    let found_v = 1
  end
  let k = k - 1
end
let t_last = t_ilow
if t_vok gt t_ilow
  let t_last = t_vok
end
let recover_us = (t_last - t_step) * 1e6
if (i_final ge 1m) | (v_final le vok)
  echo "long_hold: the clamp is still on, or the rail still low, at the end of the run"
  let recover_us = (t_stop - t_step) * 1e6 + 1000
end
meas tran vh_step_v find v(xdut.vh) at=115.1u
print endurance_us vh_at_release_v sets_after vh_step_v i_final v_final recover_us
.endc
.end
