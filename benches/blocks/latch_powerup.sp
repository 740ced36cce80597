* latch power-up: the sr_latch block alone must come up reset (Q low) as VH rises from 0 V, with TRIG low and RST low
* (the comparator holds RST low while the bias is not READY, so no reset request helps the latch at power-up). Two
* copies, each its own instances and so its own mismatch draw: copy S with VH ramped 0 -> {vdd} in 20 us (the
* powered benches' slowest supply ramp), copy F in 100 ns (a hot plug through the held diode).
* latch_powerup_q is the larger of the two copies' highest Q / VH from VH = 1.5 V (below it no inverter switches
* and the ratio means nothing) to the end of the run, 10 us after the slow ramp; latch_powerup_q_slow and
* latch_powerup_q_fast are the copies' own. A latch that powers up set shows Q / VH near 1 (and the clamp would
* fire at power-up). Loads as in the core (latch_ontime's): the driver on Q and TRIG (its GATE into 13 pF), the
* detector's re-arm shunt on ARM (rc_detector on {vdd}), 25 fF of the bypass PMOS's gate on QA; TRIG from 0 V
* behind 500 ohm (the Schmitt's low output), RST from 0 V behind 1 kohm (the comparator's).
.param vdd=5
.include ../../cells/sr_latch.spice
.include ../../cells/driver.spice
.include ../../cells/rc_detector.spice
.include ../../cells/reservoir.spice
vvdd vdd 0 {vdd}
* copy S: a 20 us ramp
vvhs vhss 0 pwl(0 0 20u {vdd})
rvhs vhss vhs 1
xress vhs 0 reservoir
vtrs trs0 0 0
rtrs trs0 trigs 500
vrss rss0 0 0
rrss rss0 rsts 1k
xls trigs rsts qs qbs qas arms vhs 0 sr_latch
xds qs trigs gates vhs 0 driver
cgs gates 0 13p
xdets vdd 0 dets arms rc_detector
cqas qas 0 25f
* copy F: a 100 ns ramp
vvhf vhfs 0 pwl(0 0 100n {vdd})
rvhf vhfs vhf 1
xresf vhf 0 reservoir
vtrf trf0 0 0
rtrf trf0 trigf 500
vrsf rsf0 0 0
rrsf rsf0 rstf 1k
xlf trigf rstf qf qbf qaf armf vhf 0 sr_latch
xdf qf trigf gatef vhf 0 driver
cgf gatef 0 13p
xdetf vdd 0 detf armf rc_detector
cqaf qaf 0 25f
* Q as a share of VH for each copy
bqs qsn 0 v = v(qs) / max(v(vhs), 0.1)
bqf qfn 0 v = v(qf) / max(v(vhf), 0.1)
.control
set num_threads=1
save vhs vhf qs qf qsn qfn
* 10 ns largest step: the 100 ns ramp is resolved in ten or more steps
tran 1n 30u 0 10n
meas tran tss when v(vhs)=1.5 rise=1
meas tran tfs when v(vhf)=1.5 rise=1
meas tran latch_powerup_q_slow max v(qsn) from=$&tss to=30u
meas tran latch_powerup_q_fast max v(qfn) from=$&tfs to=30u
let latch_powerup_q = latch_powerup_q_slow
if latch_powerup_q_fast gt latch_powerup_q_slow
  let latch_powerup_q = latch_powerup_q_fast
end
meas tran vh_end_s find v(vhs) at=29.9u
meas tran q_end_s find v(qs) at=29.9u
print latch_powerup_q latch_powerup_q_slow latch_powerup_q_fast vh_end_s q_end_s
.endc
.end
