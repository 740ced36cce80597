* wake: a stiff {vdd} supply (ramped in 20 us) with PD high until 60 us, then PD falls (100 ns edge) with the
* latch idle. t_wake_us runs from PD's fall until the comparator is valid: READY high, V_REF staying within 5 % of
* its settled value (a READY at 70 % of I_REF is not yet a valid threshold) and the comparator's output settled at
* "below" (the idle latch is kept reset). Also prints t_ready_us, t_vref_us and t_rst_us.
.include fixtures/stiff_rail.spice
vrail src 0 pwl(0 0 20u {vdd})
vpd pdsrc 0 pwl(0 0 1u 0 2u {vdd} 60u {vdd} 60.1u 0)
* V_REF (to KS) as a share of its settled value at the end of the run, and READY and RST as shares of VH
bready rdy 0 v = v(xdut.xcore.ready) / max(v(xdut.vh), 0.1)
brst rstn 0 v = v(xdut.xcore.rst) / max(v(xdut.vh), 0.1)
.control
set num_threads=1
save v(rail) v(xdut.vh) v(xdut.ks) v(xdut.xcore.vref) v(rdy) v(rstn)
tran 0.1n 160u 0 5n
let vref = v(xdut.xcore.vref) - v(xdut.ks)
meas tran vref_end find vref at=159.9u
meas tran t_ready when v(rdy)=0.5 rise=last
meas tran t_rst when v(rstn)=0.5 rise=last
let vref_dev = abs(vref / vref_end - 1)
meas tran t_vref when vref_dev=0.05 cross=last
let t_ready_us = (t_ready - 60.05e-6) * 1e6
let t_vref_us = (t_vref - 60.05e-6) * 1e6
let t_rst_us = (t_rst - 60.05e-6) * 1e6
let t_wake_us = t_ready_us
if t_vref_us gt t_wake_us
  let t_wake_us = t_vref_us
end
if t_rst_us gt t_wake_us
  let t_wake_us = t_rst_us
end
let vref_mv = vref_end * 1e3
print t_ready_us t_vref_us t_rst_us t_wake_us vref_mv
.endc
.end
