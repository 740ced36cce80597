* holding: {vdd} through a 200 mA limit with 1 nF; the 1 A pulse with a 1 ns rise (at 40 us) sets the latch. The
* limit stays at 200 mA until 6 us after the pulse, past the latch's minimum on-time, so a comparator that never
* holds is caught: q_held_6us is Q / VH just before the ramp (1 = still latched). Then the limit ramps to zero over
* 10 us. ihold_ma is the clamp current at the first fall of Q after the set, read where Q / VH passes 0.9 (the start of
* the reset: the driver's first stage trips while Q is still above VH / 2, and the array's current is already
* collapsing by then); retriggers counts the sets after it.
.param pd=0 vrail={vdd} trise=1n tpulse=40u
.include fixtures/powered_rail.spice
* Q as a share of VH, from the latch's output inside the core
bqn qn 0 v = v(xdut.xcore.q) / max(v(xdut.vh), 0.1)
vlim lim 0 pwl(0 0.2 46u 0.2 56u 0 70u 0)
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(qn)
tran 0.1n 70u 0 10n
meas tran q_held_6us find v(qn) at=45.99u
meas tran tqset when v(qn)=0.5 rise=1 from=39.9u
meas tran tqfall when v(qn)=0.9 fall=1 from=39.9u
meas tran ihold find i(vsense) at=tqfall
meas tran peak_v max v(rail) from=39.9u to=40.5u
meas tran vh_max_v max v(xdut.vh) from=39.9u to=70u
meas tran vh_at_release find v(xdut.vh) at=tqfall
let ihold_ma = ihold * 1000
* sets after the first release: rising crossings of Q / VH through 0.5 after tqfall
let qd = v(qn) gt 0.5
let tv = time
let n = length(tv)
let k = 1
let retriggers = 0
while k < n
  if (tv[k] gt tqfall) & (qd[k] gt qd[k-1])
    let retriggers = retriggers + 1
  end
  let k = k + 1
end
print q_held_6us ihold_ma retriggers peak_v vh_max_v vh_at_release
.endc
.end
