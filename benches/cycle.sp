* cycle: the main function. {vdd} through a 29 mA limit (the application's worst domain) with 1 nF; the 1 A pulse
* with a 10 ns rise (at 15 us; the set point is ramped in 5 us) is clamped, held and released. recover_us is the time from the pulse's end until the
* clamp current stays below 1 mA and the rail stays above 0.9 {vdd}; it is printed only if the clamp carried 0.5 A.
* A clamp still on, or a rail still low, at the end of the run prints recover_us as the run's remaining length plus
* 1000 us, so that it fails. Also prints the powered peak (peak_v), vh_max_v and the largest clamp current.
.param pd=0 vrail={vdd} tramp=5u trise=10n tpulse=15u
.include fixtures/powered_rail.spice
* 29 mA. The corner at 14 us changes nothing but gives the solver a time point where the largest step changes
* (below), the one at 54 us time points inside the last microsecond, which the final readings average
vlim lim 0 pwl(0 29m 14u 29m 54u 29m)
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(set) v(xdut.gate) v(xdut.xcore.q)
* The largest step. 1 ns wherever the latch or the comparator may act (with 10 ns one step of the solver could flip
* the latched latch with no reset acting): from 14 us through the set, the hold and 2 us past the release (the gate
* below 1 V from 16 us; the rail's rise, where a retrigger would start). Elsewhere (the power-up to 14 us; the clamp
* off, Q and the gate below 0.3 V, from 2 us after the release to the end) ngspice's own step control sets the
* step: no tmax is given, so the largest step is the print step (1 ns), or with nostepsizelimit a fiftieth of the
* run; a set in the second stretch (Q above 1 V) ends it. The run is paused (stop, resume) where the largest step
* changes. A clamp that never releases is run at 1 ns to the end.
set nostepsizelimit
stop when time > 13.99u
tran 1n 55u
delete all
unset nostepsizelimit
stop when time > 16u when v(xdut.gate) < 1
resume
let tv = time
let tnow = tv[length(tv) - 1]
if tnow lt 52.8u
  * the release: 1 ns for 2 us more
  delete all
  let tfine = tnow + 2u
  stop when time > $&tfine
  resume
  let tv = time
  let tnow = tv[length(tv) - 1]
  let qlast = v(xdut.xcore.q)[length(tv) - 1]
  let glast = v(xdut.gate)[length(tv) - 1]
  if (tnow lt 54u) & (qlast lt 0.3) & (glast lt 0.3)
    * the clamp off: coarse to the end or a set
    delete all
    set nostepsizelimit
    stop when v(xdut.xcore.q) > 1
    resume
    unset nostepsizelimit
  end
end
let tv = time
let tnow = tv[length(tv) - 1]
if tnow lt 54.99u
  * 1 ns to the end
  delete all
  resume
end
* the pulse ends at tpulse + width + trise = 15 us + 100 ns + 10 ns
let t_end = 15.11e-6
let t_stop = 55e-6
meas tran iclamp_max_a max i(vsense) from=14.9u to=55u
meas tran peak_v max v(rail) from=14.9u to=15.5u
meas tran vh_max_v max v(xdut.vh) from=14.9u to=55u
meas tran i_final avg i(vsense) from=54u to=55u
meas tran v_final min v(rail) from=54u to=55u
* the supply's set point, {vdd}, read off its source
meas tran vset find v(set) at=14u
let vok = 0.9 * vset
* the last crossings after the pulse; a quantity that never crossed after the pulse is taken as settled at t_end
let t_ilow = t_end
let t_vok = t_end
let ic = i(vsense)
let vr = v(rail)
let tv = time
let n = length(tv)
let k = n - 1
let found_i = 0
let found_v = 0
while k > 0
  if tv[k] lt t_end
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
let recover_us = (t_last - t_end) * 1e6
if (i_final ge 1m) | (v_final le vok)
  echo "cycle: the clamp is still on, or the rail still low, at the end of the run"
  let recover_us = (t_stop - t_end) * 1e6 + 1000
end
print iclamp_max_a peak_v vh_max_v i_final v_final
if iclamp_max_a ge 0.5
  print recover_us
else
  echo "cycle: the clamp never carried 0.5 A, so recover_us is not printed"
end
.endc
.end
