* latch droop: the sr_latch block alone (its rows in signoff/core.toml, extracted, every corner) on a slow droop of VH
* through V_UV with the latch set and its minimum on-time run out: the fail-safe release must complete on any rate.
*
* VH: a bench source with the 20 pF reservoir, stiff (1 ohm) until 15 us and behind 100 kohm from then on (tau ~2 us
* with the reservoir), so that VH follows the source's ramp but the latch's own current, if it crowbars, pulls VH down
* as the reservoir alone would in a hold (the D1 stall drew VH from 3.4 to 1.6 V in 1 us). The source rises to {vdd}
* in 1 us; TRIG (a 20 ns pulse to {vdd} at 8 us, 0.3 ns edges behind 500 ohm, the Schmitt's output stage) sets the
* latch once VH has settled; RST is held low through 1 kohm (the comparator holding). From 16 us (the on-time, 5 us at
* most, has run out) the source falls to 3.8 V in 2 us (above V_UV at every corner, 2.4 to 3.4 V), waits to 26 us,
* and then ramps down at {rate} mV/us to 1.8 V, where it stays for 5 us: the run ends there. Loads as in the core (latch_ontime's): the
* driver on Q and TRIG (its GATE into 13 pF, the array's gate), the detector's re-arm shunt (rc_detector on {vdd}) on
* ARM, 25 fF of the bypass PMOS's gate on QA.
* q_mid_us: the longest stretch, from 16 us to the end, that Q / VH spends between 0.2 and 0.8 (a release that
* regenerates crosses in nanoseconds; the stall of D1 stayed there for microseconds). q_end: Q / VH at the end (VH at
* ~1.8 V, under V_UV at every corner: the latch released). A latch that was never set (Q / VH under 0.9 at 15 us)
* prints q_end = 1 and q_mid_us = 1000 and says so, so the rows fail. Also printed: q_set, vuv_v (VH where Q / VH
* first falls through 0.8 after 16 us, 0 if never), gate_end (GATE / VH at the end) and t_fall_us (the first fall).
.param vdd=5 rate=10
.param vtop=3.8 vbot=1.8 tr0=26u
* the ramp's rate, mV/us
.param mvus={rate}
.param tr1={tr0 + (vtop - vbot) / (mvus * 1e3)}
.param tend={tr1 + 5u}
.include ../../cells/sr_latch.spice
.include ../../cells/driver.spice
.include ../../cells/rc_detector.spice
.include ../../cells/reservoir.spice
vvh vhs 0 pwl(0 0 1u {vdd} 16u {vdd} 18u {vtop} {tr0} {vtop} {tr1} {vbot} {tend} {vbot})
rvh vhs vh 100k
* the stiff path until 15 us: the set's charge into the driver's stages and the 13 pF gate comes from the source (in
* the core, from the rail through the held diode), so VH is at {vdd} when the detector wakes and when the on-time
* runs out; behind 100 kohm alone the set pulled VH to 2.8 V (ss_cold), under V_UV, and the fail-safe released the
* latch as the on-time ran out, before the droop began
svh vhs vh swc 0 swstiff
vswc swc 0 pwl(0 1 15u 1 15.1u 0)
.model swstiff sw vt=0.5 vh=0.1 ron=1 roff=1e12
xres vh 0 reservoir
vvdd vdd 0 {vdd}
vtr ts 0 pwl(0 0 8u 0 8.0003u {vdd} 8.0203u {vdd} 8.0206u 0)
rtr ts trig 500
vrst rs 0 0
rrst rs rst 1k
xl trig rst q qb qa arm vh 0 sr_latch
xd q trig gate vh 0 driver
cg gate 0 13p
xdet vdd 0 det arm rc_detector
cqa qa 0 25f
* A step bound on the ramp: a sine of 10 mV / {rate} period into 1 pF, on no node of the circuit, so that the solver's
* truncation-error control keeps ~10 steps a period (~1 mV of VH a step) while VH ramps down. Without it the solver's
* own step control (with nostepsizelimit, up to a fiftieth of the run) took 5 to 20 us steps, and one of them jumped
* over the fail-safe's whole trip: Q from VH to VSS in one step, at VH 3.25 V, against 2.97 V with the bound
* (extracted, tt, 10 mV/us). From the detector's first move (OKB above 0.3 V) the step is 1 ns, as below.
.param tper={10e-6 / mvus}
vtick tick0 0 sin(0 1 {1 / tper} {tr0})
rtick tick0 tick 1k
ctick tick 0 1p
* Q and GATE as shares of VH (floor 0.5 V: every reading is taken with VH at 1.8 V or above)
bqn qn 0 v = v(q) / max(v(vh), 0.5)
bgn gn 0 v = v(gate) / max(v(vh), 0.5)
* the run's end as a node (a step at tend), for the stop below
vend endn 0 pwl(0 0 {tend} 0 {tend + 1n} 1)
.control
set num_threads=1
save vh vhs q qb gate qn gn endn xl.okb
* The largest step: 1 ns (the print step) from 7.9 us through the set and the on-time to 16 us, and wherever Q has
* left VH; elsewhere (the power-up, the ramp with Q at VH, the released latch) ngspice's own step control with
* nostepsizelimit. The run is paused (stop, resume) where the largest step changes.
set nostepsizelimit
stop when time > 7.9u
tran 1n 2100u
delete all
unset nostepsizelimit
stop when time > 16u
resume
* the ramp, coarse (the bound above) until the V_UV detector starts to move (its output OKB, held near VSS while VH
* is good, above 0.3 V), Q leaves VH (Q / VH under 0.95), or the end
delete all
set nostepsizelimit
stop when v(xl.okb) > 0.3
stop when v(qn) < 0.95
stop when v(endn) > 0.5
resume
unset nostepsizelimit
* 1 ns in 2 us slices until Q and GATE are both under 0.1 VH, at most 100 slices; then coarse to the end
let kslice = 0
let busy = 1
while (busy gt 0) & (kslice lt 100)
  let tv = time
  let nn = length(tv)
  let tnow = tv[nn - 1]
  let qlast = v(qn)[nn - 1]
  let glast = v(gn)[nn - 1]
  let elast = v(endn)[nn - 1]
  let busy = 0
  if (elast lt 0.5) & ((qlast gt 0.1) | (glast gt 0.1))
    let busy = 1
    delete all
    let tnext = tnow + 2u
    stop when time > $&tnext
    stop when v(endn) > 0.5
    resume
  end
  let kslice = kslice + 1
end
let tv = time
let nn = length(tv)
let elast = v(endn)[nn - 1]
if elast lt 0.5
  delete all
  set nostepsizelimit
  stop when v(endn) > 0.5
  resume
  unset nostepsizelimit
end
* the readings
let tv = time
let qv = v(qn)
let gv = v(gn)
let vhv = v(vh)
let n = length(tv)
meas tran q_set find v(qn) at=15u
let q_end = qv[n - 1]
let gate_end = gv[n - 1]
let q_mid_us = 0
let vuv_v = 0
let t_fall_us = 0
let kin = -1
let k = 1
while k < n
  if tv[k] gt 16u
    if (vuv_v eq 0) & (qv[k] lt 0.8) & (qv[k-1] ge 0.8)
      let vuv_v = vhv[k]
      let t_fall_us = tv[k] * 1e6
    end
    let inside = (qv[k] gt 0.2) & (qv[k] lt 0.8)
    if (inside gt 0) & (kin lt 0)
      let kin = k - 1
    end
    if (inside eq 0) & (kin ge 0)
      let stretch = (tv[k] - tv[kin]) * 1e6
      if stretch gt q_mid_us
        let q_mid_us = stretch
      end
      let kin = -1
    end
  end
  let k = k + 1
end
if kin ge 0
  let stretch = (tv[n - 1] - tv[kin]) * 1e6
  if stretch gt q_mid_us
    let q_mid_us = stretch
  end
end
if q_set lt 0.9
  echo "latch_droop: the latch was not set by TRIG"
  let q_end = 1
  let q_mid_us = 1000
end
if tv[n - 1] lt 30u
  echo "latch_droop: the run ended early"
  let q_end = 1
  let q_mid_us = 1000
end
echo "q_mid_us = $&q_mid_us"
echo "q_end = $&q_end"
echo "q_set = $&q_set"
echo "gate_end = $&gate_end"
echo "vuv_v = $&vuv_v"
echo "t_fall_us = $&t_fall_us"
.endc
.end
