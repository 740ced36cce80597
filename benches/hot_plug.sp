* hot_plug: a hot plug of the application's worst domain. The 29 mA-limited bench supply's set point steps from 0 to
* {vdd} with a 10 ns edge (at 1 us) into the rail with its 1 nF; no pulse. The rail rises at up to ~29 V/us through
* the limit, and DET stays under V_T+ (tau x 29 V/us, cut short by the end of the ramp): a clamp that sets here must
* still release, as a supply below the holding current cannot hold it on.
* plug_us: from the step until the rail is at 0.9 {vdd} or more and the clamp current 1 mA or less, staying so to the
* end of the run; a clamp still on, or a rail still low, at the end prints the run's length after the step plus
* 1000 us, so that it fails. Also prints DET's and TRIG's highest values and the number of sets (Q / VH through 0.5
* while VH is above 0.5 V).
.param pd=0
.include ../cells/reengageclamp.spice
.include fixtures/limited_supply.spice
* the set point's step; its corner at 40 us changes nothing but gives the solver time points inside the last
* microsecond, which the final readings average
vset set 0 pwl(0 0 1u 0 1.01u {vdd} 40u {vdd})
vlim lim 0 29m
xsup rail set lim limited_supply
crail rail 0 1n
vsense rail vddpin 0
rpdh rail pdpin {pd > 0.5 ? 1k : 1e12}
rpdl pdpin 0 {pd > 0.5 ? 1e12 : 1k}
xdut vddpin 0 pdpin reengageclamp
bqn qn 0 v = v(xdut.vh) > 0.5 ? v(xdut.xcore.q) / v(xdut.vh) : 0
* 1 fF from every node to ground (ngspice's cshunt): without it the transient stalled in the power-up at ff_hot
* ("timestep too small"), as on the powered fixture (benches/fixtures/powered_rail.spice)
.option cshunt=1e-15
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(xdut.det) v(xdut.xcore.trig) v(qn) v(set)
* The largest step. 1 ns to 3 us (the step at 1 us, the rail's rise and 2 us past it; a latched phase may follow).
* From there, if the clamp is off and the rail up (Q / VH below 0.1, the clamp below 1 mA and the rail at 0.9 {vdd}
* or more), ngspice's own step control sets the step to the end (no tmax given: the largest step is the print step,
* 1 ns, or with nostepsizelimit a fiftieth of the run); a set there (Q / VH above 0.5) ends the coarse stretch and
* the run goes on at 1 ns. Otherwise the run is 1 ns to the end. The run is paused (stop, resume) where the largest
* step changes.
stop when time > 3u
tran 1n 41u
let tv = time
let n3 = length(tv) - 1
let qlast = v(qn)[n3]
let ilast = i(vsense)[n3]
let vlast = v(rail)[n3]
let vsetlast = v(set)[n3]
delete all
if (qlast lt 0.1) & (ilast lt 1m) & (vlast gt 0.9 * vsetlast)
  set nostepsizelimit
  stop when v(qn) > 0.5
  resume
  unset nostepsizelimit
end
let tv = time
let tnow = tv[length(tv) - 1]
if tnow lt 40.99u
  * 1 ns to the end
  delete all
  resume
end
let t_step = 1e-6
let t_stop = 41e-6
* the supply's set point, {vdd}, read off its source
meas tran vset find v(set) at=40u
let vok = 0.9 * vset
meas tran det_max_v max v(xdut.det)
meas tran trig_max_v max v(xdut.xcore.trig)
meas tran iclamp_max max i(vsense)
let iclamp_max_ma = iclamp_max * 1000
meas tran i_final avg i(vsense) from=40u to=41u
meas tran v_final min v(rail) from=40u to=41u
let qv = v(qn)
let ic = i(vsense)
let vr = v(rail)
let tv = time
let n = length(tv)
let k = 1
let sets = 0
while k < n
  if (qv[k] gt 0.5) & (qv[k-1] le 0.5)
    let sets = sets + 1
  end
  let k = k + 1
end
* the last time either condition was broken
let t_last = t_step
let k = n - 1
while k > 0
  if tv[k] lt t_step
    break
  end
  if (ic[k] gt 1m) | (vr[k] lt vok)
    let t_last = tv[k]
    break
  end
  let k = k - 1
end
let plug_us = (t_last - t_step) * 1e6
if (i_final gt 1m) | (v_final lt vok)
  echo "hot_plug: the clamp is still on, or the rail still low, at the end of the run"
  let plug_us = (t_stop - t_step) * 1e6 + 1000
end
print det_max_v trig_max_v iclamp_max_ma sets i_final v_final plug_us
.endc
.end
