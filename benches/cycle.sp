* cycle: the main function. {vdd} through a 29 mA limit (the application's worst domain) with 1 nF; the 1 A pulse
* with a 10 ns rise (at 40 us) is clamped, held and released. recover_us is the time from the pulse's end until the
* clamp current stays below 1 mA and the rail stays above 0.9 {vdd}; it is printed only if the clamp carried 0.5 A.
* Also prints the powered peak (peak_v), vh_max_v and the largest clamp current (iclamp_max_a).
.param pd=0 vrail={vdd} trise=10n tpulse=40u
.include fixtures/powered_rail.spice
vlim lim 0 29m
.tran 2n 80u 0 10n
.meas tran iclamp_max_a max i(vsense) from=39.9u to=80u
.meas tran t_ilow when i(vsense)=1m fall=last
.meas tran t_vok when v(rail)='0.9*vdd' rise=last
.meas tran peak_v max v(rail) from=39.9u to=40.5u
.meas tran vh_max_v max v(xdut.vh) from=39.9u to=80u
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh)
run
* the pulse ends at tpulse + width + trise = 40 us + 100 ns + 10 ns
let t_end = 40.11e-6
let t_last = t_ilow
if t_vok gt t_ilow
  let t_last = t_vok
end
let recover_us = (t_last - t_end) * 1e6
if iclamp_max_a ge 0.5
  print recover_us
else
  echo "cycle: the clamp never carried 0.5 A, so recover_us is not printed"
end
.endc
.end
