* comparator_threshold: the static holding threshold in array current, with the clamp array's sense finger.
*
* The array's gate sits at VH = 4.5 V (a bench source behind 1 kohm, the end of the holding range where the sense
* finger's Ron is highest); bias and hold_comparator run from the same 4.5 V with Q high (boosted) and PD high.
* The drain current is forced by a current-limited source (a PWL current source with the rail's 1 nF) that falls
* slowly, 240 mA to 40 mA over 400 us (0.5 mA/us, so the comparator's lag costs ~0.5 mA); ihold_static_ma is the
* array current, read by a 0 V source at the VDD pin, when RST crosses VH/2. vsns_mv is V_SNS - V_KS there.
.param vdd=5
.param vhold=4.5
.include ../../cells/clamp_array.spice
.include ../../cells/bias.spice
.include ../../cells/hold_comparator.spice

vsup vs 0 {vhold}
rsup vs VH 100
cvh VH 0 20p
vg gi 0 {vhold}
rg gi GATE 1k
vpd pdi 0 {vdd}
rpd pdi PD 1k
vq qi 0 pwl(0 0 0.5u 0 0.51u {vhold})
rq qi Q 1k

* the current-limited drain supply: its limit falls from 240 mA (t = 20 us) to 40 mA (t = 420 us)
ilim 0 RAIL pwl(0 240m 20u 240m 420u 40m)
crail RAIL 0 1n
vmc RAIL DRN 0
xarr DRN GATE SNS KS 0 clamp_array
xb PD Q VH 0 IBN IREF READY bias
xc SNS KS Q RST VH 0 IBN IREF READY hold_comparator
crst RST 0 10f

.control
set num_threads=1
save v(VH) v(RST) v(SNS) v(KS) v(IREF) v(READY) i(vmc)
tran 20n 420u
let vh2 = v(VH)/2
let iarr = i(vmc)
let vin = v(SNS) - v(KS)
meas tran t_rst when v(RST)=vh2 rise=1 from=20u
if t_rst > 0
  meas tran iarr_rst find iarr at=$&t_rst
  meas tran vin_rst find vin at=$&t_rst
  let ihold_static_ma = iarr_rst*1e3
  let vsns_mv = vin_rst*1e3
  print ihold_static_ma vsns_mv
end
let vrefks = v(IREF) - v(KS)
meas tran vref find vrefks at=19u
let vref_mv = vref*1e3
print vref_mv
.endc
.end
