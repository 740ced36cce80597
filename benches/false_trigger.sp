* false_trigger: a stiff supply ramps 0 to 5.5 V in 20 us, then steps -0.5, +0.5 and +0.5 V with 100 ns edges
* (at 40, 60 and 80 us). iclamp_max_ma is the largest clamp current over the whole run. PD at {pd} (high = the
* rail's level). The ramp and steps are the specification's, so no corner's supply enters this bench.
.param pd=0
.include fixtures/stiff_rail.spice
vrail src 0 pwl(0 0 20u 5.5 40u 5.5 40.1u 5.0 60u 5.0 60.1u 5.5 80u 5.5 80.1u 6.0)
bpd pdsrc 0 v = {pd} * v(rail)
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.det)
* a 10 ns largest step (no latched phase): against 2 ns (ff_hot) iclamp_max_ma moved 0.04 % and det_max_v 0.3 %
tran 0.1n 100u 0 10n
meas tran iclamp_max max i(vsense)
meas tran det_max_v max v(xdut.det)
let iclamp_max_ma = iclamp_max * 1000
print iclamp_max_ma det_max_v
.endc
.end
