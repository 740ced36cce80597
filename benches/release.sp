* release: the rail sits at 5.5 V from a supply limited at 20 mA, with 1 nF; the 1 A pulse with a 1 ns rise
* triggers the clamp. From 10 us to 40 us after the pulse ends: largest clamp current (iclamp_late_ma) and lowest
* rail (vrail_late_min_v). Also prints the powered peak (peak_v), the held node's highest value (vh_max_v) and TRIG's
* (trig_max_v, the Schmitt's output on the rail). The oxide's stress is read by the bench's post script
* (benches/gate_stress.py) from every node voltage, saved from 0.1 us before the pulse to the end and written to
* stress.raw: the largest gate-to-source, -drain or -body voltage of any core device, gate_max_vh_v for the devices on
* VH and gate_max_rail_v for the Schmitt and every device with a terminal on the rail, and gate_max_v, the larger
* (the 5 V oxide's rating is the 6.5 V of the VH budget). Before 14.9 us the rail and VH sit at or below 5.5 V.
* The rail's level and limit are the specification's, so no corner's supply enters this bench.
.param pd=0 vrail=5.5 tramp=5u trise=1n tpulse=15u
.include fixtures/powered_rail.spice
* 20 mA; the corner at 14 us changes nothing but gives the solver a time point where the largest step changes (below)
vlim lim 0 pwl(0 20m 14u 20m)
.control
set num_threads=1
* every node, from 14.9 us on, for the oxide's stress (every measure below lies in that window)
save all
* The largest step. 1 ns wherever the latch or the comparator may act (with 10 ns one step of the solver could flip
* the latched latch with no reset acting): from 14 us through the set, the hold and 2 us past the release (the gate
* below 1 V from 16 us; the rail's rise, where a retrigger would start). Elsewhere (the power-up to 14 us; the clamp
* off, Q and the gate below 0.3 V, from 2 us after the release to the end) ngspice's own step control sets the
* step: no tmax is given, so the largest step is the print step (1 ns), or with nostepsizelimit a fiftieth of the
* run; a set in the second stretch (Q above 1 V) ends it. The run is paused (stop, resume) where the largest step
* changes. A clamp that never releases is run at 1 ns to the end.
set nostepsizelimit
stop when time > 13.99u
tran 1n 55.2u 14.9u
delete all
unset nostepsizelimit
stop when time > 16u when v(xdut.gate) < 1
resume
let tv = time
let tnow = tv[length(tv) - 1]
if tnow lt 53u
  * the release: 1 ns for 2 us more
  delete all
  let tfine = tnow + 2u
  stop when time > $&tfine
  resume
  let tv = time
  let tnow = tv[length(tv) - 1]
  let qlast = v(xdut.xcore.q)[length(tv) - 1]
  let glast = v(xdut.gate)[length(tv) - 1]
  if (tnow lt 54.2u) & (qlast lt 0.3) & (glast lt 0.3)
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
if tnow lt 55.19u
  * 1 ns to the end
  delete all
  resume
end
* the pulse ends at 15 us + 100 ns + 1 ns
meas tran peak_v max v(rail) from=14.9u to=15.5u
meas tran vh_max_v max v(xdut.vh) from=14.9u to=55.2u
meas tran iclamp_late max i(vsense) from=25.101u to=55.101u
meas tran vrail_late_min_v min v(rail) from=25.101u to=55.101u
meas tran trig_max_v max v(xdut.xcore.trig) from=14.9u to=55.2u
let iclamp_late_ma = iclamp_late * 1000
write stress.raw
print peak_v vh_max_v trig_max_v iclamp_late_ma vrail_late_min_v
.endc
.end
