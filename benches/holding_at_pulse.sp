* holding_at_pulse: the holding current with no wait after the trigger. {vdd} through a 200 mA limit with 1 nF
* (set point ramped in 5 us); the 1 A pulse with a 1 ns rise (at 15 us, 100 ns wide) sets the latch, and the limit
* ramps from 200 mA to zero over 10 us starting tdelay after the pulse ends (15.1 + tdelay to 25.1 us + tdelay). At
* tdelay = 0 the release must come while the minimum on-time runs out and VH steps down with the comparator's and the
* latch's own switching; at tdelay = 1 to 1.5 us the limit is still above 150 mA when the on-time runs out, so the
* comparator must be back in "hold" by then (the mismatch row at the typical corner). ihold_ma is
* read as holding.sp reads it: the clamp current at the last time point before the array's gate first falls below
* 0.8 VH (from 16 us) where the gate is still at 0.99 VH or more; 0 where the latch never resets (the clamp carried
* the supply down to zero by the run's end, 2.9 us after the ramp's). retriggers counts the sets after that reset
* (rises of Q / VH through 0.5), printed.
.param pd=0 vrail={vdd} tramp=5u trise=1n tpulse=15u tdelay=0
* the run's end, for the control block
.csparam tstop={28u + tdelay}
.include fixtures/powered_rail.spice
* Q and the array's gate as shares of VH (floor 1 V, as in holding.sp)
bqn qn 0 v = v(xdut.xcore.q) / max(v(xdut.vh), 1)
bgn gn 0 v = v(xdut.gate) / max(v(xdut.vh), 1)
* the limit: 200 mA, ramping to zero from tdelay after the pulse's end; the corner at 14 us gives the solver a time
* point where the largest step changes
vlim lim 0 pwl(0 0.2 14u 0.2 {15.1u + tdelay} 0.2 {25.1u + tdelay} 0)
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(qn) v(gn)
* The largest step: ngspice's own through the power-up to 14 us (nostepsizelimit), then 1 ns through the set, the
* minimum on-time, the ramp and 2 us past the first release (the rail's rise, where a retrigger would start), or to
* the run's end (28 us + tdelay) where the latch never resets
set nostepsizelimit
stop when time > 13.99u
tran 1n $&tstop
delete all
unset nostepsizelimit
stop when time > 16u when v(gn) < 0.8
resume
let tv = time
let tnow = tv[length(tv) - 1]
if tnow lt tstop - 0.01u
  delete all
  let tfine = tnow + 2u
  stop when time > $&tfine
  resume
end
meas tran peak_v max v(rail) from=14.9u to=15.5u
meas tran vh_max_v max v(xdut.vh) from=14.9u to=25.1u
let qv = v(qn)
let gv = v(gn)
let ic = i(vsense)
let vhv = v(xdut.vh)
let tv = time
let n = length(tv)
let k = 1
let kfall = 0
let retriggers = 0
while k < n
  if (kfall eq 0) & (tv[k] gt 16u) & (gv[k] lt 0.8) & (gv[k-1] ge 0.8)
    let kfall = k
  end
  if (kfall gt 0) & (k gt kfall) & (qv[k] gt 0.5) & (qv[k-1] le 0.5)
    let retriggers = retriggers + 1
  end
  let k = k + 1
end
* (ngspice evaluates both sides of &, so the loop runs only where a release was found)
let kread = 0
if kfall gt 0
  let kread = kfall - 1
  while (kread gt 0) & (gv[kread] lt 0.99)
    let kread = kread - 1
  end
end
let ihold_ma = 0
let vh_at_release = 0
let tqfall = 0
if kfall gt 0
  let ihold_ma = ic[kread] * 1000
  let vh_at_release = vhv[kread]
  let tqfall = tv[kfall]
else
  echo "holding_at_pulse: the latch never reset"
end
print ihold_ma retriggers peak_v vh_max_v vh_at_release tqfall
.endc
.end
