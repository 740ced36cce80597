* holding: {vdd} through a 200 mA limit with 1 nF (set point ramped in 5 us); the 1 A pulse with a 1 ns rise (at
* 15 us, 10 us after the ramp: the bias has woken in 3.3 us at most) sets the latch. The
* limit stays at 200 mA until 6 us after the pulse, past the latch's minimum on-time, so a comparator that never
* holds is caught: q_held_6us is Q / VH just before the ramp (1 = still latched). Then the limit ramps to zero over
* 10 us. ihold_ma is the clamp current when the latch first resets after the set: the release is found where the
* array's gate first falls below 0.8 VH, and the current is read at the last time point before it where the gate is
* still at 0.99 VH or more (while latched the gate sits at VH and the array, deep in triode, carries the whole supply
* current; the gate then collapses within ~0.4 ns, and a point inside that collapse read the pin current up to ~9 mA
* high with a 1 ns step; Q itself falls late and slowly against the driver's trip, and a reading on Q caught the
* current already collapsing); retriggers counts the sets after that reset (rises of Q / VH through 0.5).
* Second phase, V_UV of the same sample: the limit returns to 200 mA (32 to 33 us), far above any holding current,
* and a second 1 A pulse (at 35 us) sets the latch again; the comparator then holds, VH droops, and the fail-safe
* releases the clamp once VH is below V_UV (and the on-time has run out). vuv_v is VH at that release (read as
* ihold_ma is), vh_margin_v = vh_at_release - vuv_v, and iuv_ma the clamp current there (about 200 mA: the release
* was the fail-safe's, not the comparator's). The run stops at that release. Every figure of the first phase
* is read before 32 us. From 36 us a bench sink draws 12 uA from VH while VH is above ~4.1 V (off below 4.0 V), so
* that VH droops from its ~6 V after the pulse to 4.1 V in ~4 us in place of ~20 us; the last 0.9 V or more down to
* V_UV (2.4 to 3.1 V) droops at the core's own rate (~2 uA on 20 pF, ~0.09 V/us at tt), as in a hold, so the
* detector's trip is read as it acts in the field (VH at the release moved by 3 mV against the deck without the
* sink, tt). {vuv_phase} = 0 leaves the second phase out (the run stops at 32 us; the corner mismatch rows of the
* holding current, which read the first phase only).
.param pd=0 vrail={vdd} tramp=5u trise=1n tpulse=15u vuv_phase=1
.include fixtures/powered_rail.spice
* Q as a share of VH, from the latch's output inside the core, and the array's gate as a share of VH. The floor of
* 1 V under VH (every reading is taken with VH above 2 V): with a floor of 0.1 V the two ratio nodes swung with VH
* near 0.1 V during the power-up and the solver's step control on them stalled the run ("timestep too small" at
* bgn's branch 0.11 us into the ramp, ss_hot, pd 1, one mismatch sample with the bias's 8/16 PB mirror)
bqn qn 0 v = v(xdut.xcore.q) / max(v(xdut.vh), 1)
bgn gn 0 v = v(xdut.gate) / max(v(xdut.vh), 1)
* the limit; its corners at 14 and 34.5 us change nothing but give the solver a time point where the largest step
* changes (below)
vlim lim 0 pwl(0 0.2 14u 0.2 21u 0.2 31u 0 32u 0 33u 0.2 34.5u 0.2)
* the second pulse, through its own line (the first line's diode keeps it out of the rail meanwhile)
xsrc2 rail pulse_line trise={trise} width=100n tdel=35u vpk=60
* the second phase's droop: 12 uA from VH above ~4.1 V, from 36 us (1 us after the second set)
bvhs xdut.vh 0 i = (time > 36u ? 12u : 0) * 0.5 * (1 + tanh((v(xdut.vh) - 4.1) / 0.03))
* the second phase on (1) or left out (0)
vph ph 0 {vuv_phase}
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(qn) v(gn) v(ph)
* The largest step. 1 ns wherever the latch or the comparator may act (with 10 ns one step of the solver could flip
* the latched latch with no reset acting): from 14 us through the set, the minimum on-time, the ramp of the limit
* and 2 us past the first release (the rail's rise, where a retrigger would start), and from 34.5 us through the
* second set, the droop and the fail-safe's release. Elsewhere (the power-up to 14 us; the clamp off from 2 us after
* the first release to 34.5 us) ngspice's own step control sets the step: no tmax is given, so the largest step is
* the print step (1 ns), or with nostepsizelimit a fiftieth of the run; a set in the second stretch (Q / VH above
* 0.5) ends it. The run is paused (stop, resume) where the largest step changes.
set nostepsizelimit
stop when time > 13.99u
tran 1n 150u
delete all
unset nostepsizelimit
* 1 ns until the first release (the gate below 0.8 VH from 16 us), the end of the run without the second phase (32
* us), or the end of the run
stop when time > 16u when v(gn) < 0.8
stop when time > 32u when v(ph) < 0.5
resume
let ph_on = v(ph)[0]
let tv = time
let tnow = tv[length(tv) - 1]
let done = 0
if (tnow gt 32u) & (ph_on lt 0.5)
  let done = 1
end
if tnow gt 149.99u
  let done = 1
end
if (done eq 0) & (tnow lt 32u)
  * the first release: 1 ns for 2 us more
  delete all
  let tfine = tnow + 2u
  stop when time > $&tfine
  stop when time > 32u when v(ph) < 0.5
  resume
  let tv = time
  let tnow = tv[length(tv) - 1]
  if (tnow gt 32u) & (ph_on lt 0.5)
    let done = 1
  end
  let qlast = v(qn)[length(tv) - 1]
  let glast = v(gn)[length(tv) - 1]
  if (done eq 0) & (tnow lt 34.4u) & (qlast lt 0.1) & (glast lt 0.1)
    * the clamp off: coarse until 34.5 us, the end of the run without the second phase, or a set
    delete all
    set nostepsizelimit
    stop when time > 34.49u
    stop when time > 32u when v(ph) < 0.5
    stop when v(qn) > 0.5
    resume
    unset nostepsizelimit
    let tv = time
    let tnow = tv[length(tv) - 1]
    if (tnow gt 32u) & (ph_on lt 0.5)
      let done = 1
    end
  end
end
if done eq 0
  * 1 ns to the end: the second release (the gate falling below 0.4 VH after 36 us), at most 150 us; without the
  * second phase, 32 us
  delete all
  stop when time > 36u when v(gn) < 0.4
  stop when time > 32u when v(ph) < 0.5
  resume
end
meas tran q_held_6us find v(qn) at=20.99u
meas tran tqset when v(qn)=0.5 rise=1 from=14.9u
meas tran peak_v max v(rail) from=14.9u to=15.5u
meas tran vh_max_v max v(xdut.vh) from=14.9u to=32u
* the first fall of GATE / VH through 0.8 from 16 us (1 us after the set, inside any minimum on-time: a dip while VH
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
  if (kfall eq 0) & (tv[k] gt 16u) & (gv[k] lt 0.8) & (gv[k-1] ge 0.8)
    let kfall = k
  end
  if (kfall gt 0) & (k gt kfall) & (tv[k] lt 32u) & (qv[k] gt 0.5) & (qv[k-1] le 0.5)
    let retriggers = retriggers + 1
  end
  if (kuv eq 0) & (tv[k] gt 36u) & (gv[k] lt 0.8) & (gv[k-1] ge 0.8)
    let kuv = k
  end
  let k = k + 1
end
* the last point before each release where the gate is still at 0.99 VH or more (before the gate's collapse)
* (ngspice evaluates both sides of &, so a loop runs only where its release was found)
let kread = 0
if kfall gt 0
  let kread = kfall - 1
  while (kread gt 0) & (gv[kread] lt 0.99)
    let kread = kread - 1
  end
end
let kuvread = 0
if kuv gt 0
  let kuvread = kuv - 1
  while (kuvread gt 0) & (gv[kuvread] lt 0.99)
    let kuvread = kuvread - 1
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
  echo "holding: the latch never reset"
end
let phase2 = v(ph)[0]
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
  if phase2 gt 0.5
    echo "holding: the second hold was never released"
  end
end
if phase2 gt 0.5
  print q_held_6us ihold_ma retriggers peak_v vh_max_v vh_at_release tqfall vuv_v iuv_ma vh_margin_v
else
  echo "holding: the second phase (V_UV) is left out of this run"
  print q_held_6us ihold_ma retriggers peak_v vh_max_v vh_at_release tqfall
end
.endc
.end
