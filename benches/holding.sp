* holding: {vdd} through a 200 mA limit with 1 nF; the 1 A pulse with a 1 ns rise (at 40 us) sets the latch. The
* limit stays at 200 mA until 6 us after the pulse, past the latch's minimum on-time, so a comparator that never
* holds is caught: q_held_6us is Q / VH just before the ramp (1 = still latched). Then the limit ramps to zero over
* 10 us. ihold_ma is the clamp current when the latch first resets after the set: the release is found where the
* array's gate first falls below 0.8 VH, and the current is read at the last time point before it where the gate is
* still at 0.99 VH or more (while latched the gate sits at VH and the array, deep in triode, carries the whole supply
* current; the gate then collapses within ~0.4 ns, and a point inside that collapse read the pin current up to ~9 mA
* high with a 1 ns step; Q itself falls late and slowly against the driver's trip, and a reading on Q caught the
* current already collapsing); retriggers counts the sets after that reset (rises of Q / VH through 0.5).
* Second phase, V_UV of the same sample: the limit returns to 200 mA (57 to 58 us), far above any holding current,
* and a second 1 A pulse (at 60 us) sets the latch again; the comparator then holds, VH droops, and the fail-safe
* releases the clamp once VH is below V_UV (and the on-time has run out). vuv_v is VH at that release (read as
* ihold_ma is), vh_margin_v = vh_at_release - vuv_v, and iuv_ma the clamp current there (about 200 mA: the release
* was the fail-safe's, not the comparator's). The run stops at that release. Every figure of the first phase
* is read before 57 us.
.param pd=0 vrail={vdd} trise=1n tpulse=40u
.include fixtures/powered_rail.spice
* Q as a share of VH, from the latch's output inside the core
bqn qn 0 v = v(xdut.xcore.q) / max(v(xdut.vh), 0.1)
* the array's gate as a share of VH
bgn gn 0 v = v(xdut.gate) / max(v(xdut.vh), 0.1)
vlim lim 0 pwl(0 0.2 46u 0.2 56u 0 57u 0 58u 0.2)
* the second pulse, through its own line (the first line's diode keeps it out of the rail meanwhile)
xsrc2 rail pulse_line trise={trise} width=100n tdel=60u vpk=60
.control
set num_threads=1
* a 1 ns largest step: with 10 ns one step of the solver could flip the latched latch with no reset acting
save v(rail) i(vsense) v(xdut.vh) v(qn) v(gn)
* stop at the second release (the gate falling below 0.4 VH after 61 us); at most 130 us
stop when time > 61u when v(gn) < 0.4
tran 0.1n 130u 0 1n
meas tran q_held_6us find v(qn) at=45.99u
meas tran tqset when v(qn)=0.5 rise=1 from=39.9u
meas tran peak_v max v(rail) from=39.9u to=40.5u
meas tran vh_max_v max v(xdut.vh) from=39.9u to=57u
* the first fall of GATE / VH through 0.8 from 41 us (1 us after the set, inside any minimum on-time: a dip while VH
* leaps with the pulse is no reset), and the sets after it. A latch that never resets carried the clamp down to zero
* current: ihold_ma is then 0.
let qv = v(qn)
let gv = v(gn)
let ic = i(vsense)
let vhv = v(xdut.vh)
let tv = time
let n = length(tv)
let k = 1
let kfall = 0
let kuv = 0
let retriggers = 0
while k < n
  if (kfall eq 0) & (tv[k] gt 41u) & (gv[k] lt 0.8) & (gv[k-1] ge 0.8)
    let kfall = k
  end
  if (kfall gt 0) & (k gt kfall) & (tv[k] lt 57u) & (qv[k] gt 0.5) & (qv[k-1] le 0.5)
    let retriggers = retriggers + 1
  end
  if (kuv eq 0) & (tv[k] gt 61u) & (gv[k] lt 0.8) & (gv[k-1] ge 0.8)
    let kuv = k
  end
  let k = k + 1
end
* the last point before each release where the gate is still at 0.99 VH or more (before the gate's collapse)
let kread = kfall - 1
while (kread gt 0) & (gv[kread] lt 0.99)
  let kread = kread - 1
end
let kuvread = kuv - 1
while (kuvread gt 0) & (gv[kuvread] lt 0.99)
  let kuvread = kuvread - 1
end
let ihold_ma = 0
let vh_at_release = 0
let tqfall = 0
if kfall gt 0
  let ihold_ma = ic[kread] * 1000
  let vh_at_release = vhv[kread]
  let tqfall = tv[kfall]
else
  echo "holding: the latch never reset"
end
* V_UV: VH where the fail-safe released the second hold; none before the end of the run fails the margin row
let vuv_v = 0
let iuv_ma = 0
let vh_margin_v = -1
if kuv gt 0
  let vuv_v = vhv[kuvread]
  let iuv_ma = ic[kuvread] * 1000
  if kfall gt 0
    let vh_margin_v = vh_at_release - vuv_v
  end
else
  echo "holding: the second hold was never released"
end
print q_held_6us ihold_ma retriggers peak_v vh_max_v vh_at_release tqfall vuv_v iuv_ma vh_margin_v
.endc
.end
