* holding: {vdd} through a 200 mA limit with 1 nF; the 1 A pulse with a 1 ns rise (at 40 us) sets the latch. The
* limit stays at 200 mA until 6 us after the pulse, past the latch's minimum on-time, so a comparator that never
* holds is caught: q_held_6us is Q / VH just before the ramp (1 = still latched). Then the limit ramps to zero over
* 10 us. ihold_ma is the clamp current at the first fall of Q after the set; retriggers counts sets after it.
.param pd=0 vrail={vdd} trise=1n tpulse=40u
.include fixtures/powered_rail.spice
* Q as a share of VH, from the latch's output inside the core
bqn qn 0 v = v(xdut.xcore.q) / max(v(xdut.vh), 0.1)
vlim lim 0 pwl(0 0.2 46u 0.2 56u 0 70u 0)
.tran 2n 70u 0 10n
.meas tran q_held_6us find v(qn) at=45.99u
.meas tran tqfall when v(qn)=0.5 fall=1
.meas tran ihold find i(vsense) at=tqfall
.meas tran peak_v max v(rail) from=39.9u to=40.5u
.meas tran vh_max_v max v(xdut.vh) from=39.9u to=70u
.meas tran vh_at_release find v(xdut.vh) at=tqfall
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(qn)
run
let ihold_ma = ihold * 1000
print ihold_ma
let qd = v(qn) gt 0.5
let n = length(qd)
let rises = qd[1,n-1] gt qd[0,n-2]
let retriggers = mean(rises) * (n - 1) - 1
print retriggers
.endc
.end
