* release: the rail sits at 5.5 V from a supply limited at 20 mA, with 1 nF; the 1 A pulse with a 1 ns rise
* triggers the clamp. From 10 us to 40 us after the pulse ends: largest clamp current (iclamp_late_ma) and lowest
* rail (vrail_late_min_v). Also prints the powered peak (peak_v), the held node's highest value (vh_max_v) and the
* highest voltage on any gate of the core (gate_max_v): the larger of VH and TRIG, the Schmitt's output on the rail,
* which drives NMOS gates in the latch and the driver (the 5 V oxide's rating is the 6.5 V of the VH budget).
* The rail's level and limit are the specification's, so no corner's supply enters this bench.
.param pd=0 vrail=5.5 trise=1n tpulse=40u
.include fixtures/powered_rail.spice
vlim lim 0 20m
.control
set num_threads=1
* a 1 ns largest step: with 10 ns one step of the solver could flip the latched latch with no reset acting
save v(rail) i(vsense) v(xdut.vh) v(xdut.xcore.trig)
tran 0.1n 80.2u 0 1n
* the pulse ends at 40 us + 100 ns + 1 ns
meas tran peak_v max v(rail) from=39.9u to=40.5u
meas tran vh_max_v max v(xdut.vh) from=39.9u to=80.2u
meas tran iclamp_late max i(vsense) from=50.101u to=80.101u
meas tran vrail_late_min_v min v(rail) from=50.101u to=80.101u
meas tran trig_max_v max v(xdut.xcore.trig) from=39.9u to=80.2u
let gate_max_v = vh_max_v
if trig_max_v gt gate_max_v
  let gate_max_v = trig_max_v
end
let iclamp_late_ma = iclamp_late * 1000
print peak_v vh_max_v trig_max_v gate_max_v iclamp_late_ma vrail_late_min_v
.endc
.end
