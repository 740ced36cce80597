* cycle: the main function. {vdd} through a 29 mA limit (the application's worst domain) with 1 nF; the 1 A pulse
* with a 10 ns rise (at 15 us; the set point is ramped in 5 us) is clamped, held and released. recover_us is the time from the pulse's end until the
* clamp current stays below 1 mA and the rail stays above 0.9 {vdd}; it is printed only if the clamp carried 0.5 A.
* A clamp still on, or a rail still low, at the end of the run prints recover_us as the run's remaining length plus
* 1000 us, so that it fails. Also prints the powered peak (peak_v), vh_max_v and the largest clamp current.
.param pd=0 vrail={vdd} tramp=5u trise=10n tpulse=15u
.include fixtures/powered_rail.spice
vlim lim 0 29m
.control
set num_threads=1
save v(rail) i(vsense) v(xdut.vh) v(set)
* a small print step (a coarse one let ngspice's first steps stall the power-up at ~0.7 V) and a 1 ns largest step
* (with 10 ns one step of the solver flipped the latched latch to its other state with no reset acting)
tran 0.1n 55u 0 1n
* the pulse ends at tpulse + width + trise = 15 us + 100 ns + 10 ns
let t_end = 15.11e-6
let t_stop = 55e-6
meas tran iclamp_max_a max i(vsense) from=14.9u to=55u
meas tran peak_v max v(rail) from=14.9u to=15.5u
meas tran vh_max_v max v(xdut.vh) from=14.9u to=55u
meas tran i_final avg i(vsense) from=54u to=55u
meas tran v_final min v(rail) from=54u to=55u
* the supply's set point, {vdd}, read off its source
meas tran vset find v(set) at=14u
let vok = 0.9 * vset
* the last crossings after the pulse; a quantity that never crossed after the pulse is taken as settled at t_end
let t_ilow = t_end
let t_vok = t_end
let ic = i(vsense)
let vr = v(rail)
let tv = time
let n = length(tv)
let k = n - 1
let found_i = 0
let found_v = 0
while k > 0
  if tv[k] lt t_end
    break
  end
  if (found_i eq 0) & (ic[k] lt 1m) & (ic[k-1] ge 1m)
    let t_ilow = tv[k]
    let found_i = 1
  end
  if (found_v eq 0) & (vr[k] gt vok) & (vr[k-1] le vok)
    let t_vok = tv[k]
    let found_v = 1
  end
  let k = k - 1
end
let t_last = t_ilow
if t_vok gt t_ilow
  let t_last = t_vok
end
let recover_us = (t_last - t_end) * 1e6
if (i_final ge 1m) | (v_final le vok)
  echo "cycle: the clamp is still on, or the rail still low, at the end of the run"
  let recover_us = (t_stop - t_end) * 1e6 + 1000
end
print iclamp_max_a peak_v vh_max_v i_final v_final
if iclamp_max_a ge 0.5
  print recover_us
else
  echo "cycle: the clamp never carried 0.5 A, so recover_us is not printed"
end
.endc
.end
