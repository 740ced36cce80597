* release: the rail sits at 5.5 V from a supply limited at 20 mA, with 1 nF; the 1 A pulse with a 1 ns rise
* triggers the clamp. From 10 us to 40 us after the pulse ends: largest clamp current (iclamp_late_ma) and lowest
* rail (vrail_late_min_v). Also prints the powered peak (peak_v), the held node's highest value (vh_max_v) and TRIG's
* (trig_max_v, the Schmitt's output on the rail). The oxide's stress is read by the bench's post script
* (benches/gate_stress.py) from every node voltage, saved from 0.1 us before the pulse to the end and written to
* stress.raw: the largest gate-to-source, -drain or -body voltage of any core device, gate_max_vh_v for the devices on
* VH and gate_max_rail_v for the Schmitt and every device with a terminal on the rail, and gate_max_v, the larger
* (the 5 V oxide's rating is the 6.5 V of the VH budget). Before 14.9 us the rail and VH sit at or below 5.5 V.
* The rail's level and limit are the specification's, so no corner's supply enters this bench.
.param pd=0 vrail=5.5 tramp=5u trise=1n tpulse=15u
.include fixtures/powered_rail.spice
vlim lim 0 20m
.control
set num_threads=1
* a 1 ns largest step: with 10 ns one step of the solver could flip the latched latch with no reset acting
* every node, from 14.9 us on, for the oxide's stress (every measure below lies in that window)
save all
tran 0.1n 55.2u 14.9u 1n
* the pulse ends at 15 us + 100 ns + 1 ns
meas tran peak_v max v(rail) from=14.9u to=15.5u
meas tran vh_max_v max v(xdut.vh) from=14.9u to=55.2u
meas tran iclamp_late max i(vsense) from=25.101u to=55.101u
meas tran vrail_late_min_v min v(rail) from=25.101u to=55.101u
meas tran trig_max_v max v(xdut.xcore.trig) from=14.9u to=55.2u
let iclamp_late_ma = iclamp_late * 1000
write stress.raw
print peak_v vh_max_v trig_max_v iclamp_late_ma vrail_late_min_v
.endc
.end
