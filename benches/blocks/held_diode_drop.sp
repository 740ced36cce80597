* held diode drop: the held_diode block alone, VH held at {vdd}, QA on VH (the bypass off, as while the clamp is
* latched and through the re-arm window), the rail swept from VH upward. held_drop_v is the rail's rise above VH
* where 50 mA flows into VH (the diode's current and the PNPs' base current: what charges the reservoir and the
* array's gate); the architecture's budget is 1 V or less at every corner. Also printed: the rail's current there
* (the PNPs' collector current to VSS is the difference) and the drop at 20 mA.
.param vdd=5
.include ../../cells/held_diode.spice
vvh vh 0 {vdd}
vbase base 0 {vdd}
vd rail base 0
xhd rail vh vh 0 held_diode
.control
set num_threads=1
dc vd 0 1.5 0.002
meas dc held_drop_v when i(vvh)=50m
meas dc held_drop20_v when i(vvh)=20m
meas dc rail_ma find i(vd) when i(vvh)=50m
let rail_ma_pos = -rail_ma*1000
echo "held_drop_v = $&held_drop_v"
echo "held_drop20_v = $&held_drop20_v"
echo "rail_current_at_50ma_ma = $&rail_ma_pos"
.endc
.end
