* bias_ready: the bias alone, its wake from PD falling (Q low) to READY, its row in signoff/core.toml (extracted,
* every corner).
*
* VH: {vdd} through 100 ohm with the 20 pF reservoir. PD (VDD-level, high = sleep) is held high for 20 us, so the
* block sits asleep with VH settled, then falls at 20 us (0.1 us edge) through 1 kohm (a logic gate's output); Q (the
* latch's output) is low through 1 kohm. The bias's outputs carry what the holding comparator presents: IBN its
* PMOS diode MPD (pfet 1/1 to VH), IREF its R2 (res_high_po 0.35 x 102 to KS, and KS to ground through the array's
* 0.15 ohm source bus), READY the gates that READY drives there (the READYB inverter 1/0.5 and 0.5/0.5, MPCL 1/0.5,
* the NAND's two devices on READY 1/0.5 each) with 10 fF of wire.
* Prints ready_us, from PD at VDD/2 falling to READY at VH/2 rising (the architecture's bias budget: wake 10 us or
* less from PD falling), ip_ua and iref_ua (the IBN and IREF currents 39 us after PD falls), ip_ready_pct and
* iref_ready_pct (those currents when READY rises, in % of the settled ones) and ready_low_v (READY - VH/2 at its
* lowest from 0.2 us after it rises: positive if READY stays high).
.param vdd=5
.include ../../cells/bias.spice

vsup vs 0 {vdd}
rsup vs VH 100
cvh VH 0 20p
vpd pdi 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
rpd pdi PD 1k
vq qi 0 0
rq qi Q 1k
xb PD Q VH 0 IBN IREF READY bias

* the comparator's loads
xmpd IBNP IBNP VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vibn IBNP IBN 0
xr2 IREF KS 0 sky130_fd_pr__res_high_po w=0.35 l=102
vks KS KSB 0
rks KSB 0 0.15
xl_p1 RB READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_n1 RB READY 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl_p2 RB2 READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_p3 RB2 READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_n2 RB2 READY NDM 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rndm NDM 0 1k
cw READY 0 10f
* the measurement's differences (the bench's fixture)
bpdx pdx 0 v=v(PD)-0.5*v(vs)
brx rx 0 v=v(READY)-0.5*v(VH)

.control
set num_threads=1
tran 10n 60u 0 20n
meas tran tpd when v(pdx)=0 fall=1
meas tran trdy when v(rx)=0 rise=1 from=20u
meas tran ip_a find i(vibn) at=59u
meas tran iref_a find i(vks) at=59u
let ready_us = (trdy - tpd)*1e6
meas tran ipr_a find i(vibn) at=trdy
meas tran irr_a find i(vks) at=trdy
let tlate = trdy + 0.2u
meas tran rdy_min_v min v(rx) from=tlate to=59.9u
let ip_ready_pct = 100*ipr_a/ip_a
let iref_ready_pct = 100*irr_a/iref_a
echo "ip_ready_pct = $&ip_ready_pct"
echo "iref_ready_pct = $&iref_ready_pct"
echo "ready_low_v = $&rdy_min_v"
let ip_ua = ip_a*1e6
let iref_ua = iref_a*1e6
echo "ready_us = $&ready_us"
echo "ip_ua = $&ip_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
