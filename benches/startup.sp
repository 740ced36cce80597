* startup: the bias's settled current after each natural start, against a start forced from the high-current state.
*
* Four copies of bias + hold_comparator (its real load: IREF into R2, IBN from the comparator's PMOS diode), each on
* its own supply through 10 ohm, so that no copy sees another. Q is low (latch idle), SNS returns to ground through
* the sense finger's 400 ohm and KS through the array's 0.15 ohm source bus, as in the macro at rest.
*   copy 1: VH ramps 0 -> {vdd} in 100 ns, PD low (a fast power-up, Csu's kick with EN already high);
*   copy 2: VH ramps 0 -> {vdd} in 20 us, PD low (a slow power-up: the loop must start at low VH and stay up);
*   copy 3: VH at {vdd}, PD high (asleep, SU precharged) until 20 us, then PD falls in 100 ns (a wake);
*   copy 4: as copy 1, and a 1 uA sink (~8 x Ip) pulls the cascode diode line PCAS down from 0.2 to 5 us: both
*           diodes of the reference side (MP2, MPC2) and so the whole loop run far above the settled current, and
*           the loop settles from above once the sink is released. A beta multiplier settles from above onto its
*           operating point whatever its start-up does: this copy is the reference.
* The settled current is the mean of IREF (the current through a 0 V source in series with it) over 80..100 us. The
* window is late because READY's replica node Y creeps to its rail for tens of us after a start (MPR/MPCR in
* triode, a sub-nA excess), and its coupling into PB, PCAS and NB holds IREF a few % low meanwhile: at ss_cold the
* tail lasts ~130 us and still reads ~1 % low in the window (ff_cold ~0.3 %); at tt and hot it is gone by 60 us. The forced
* copy's Y has risen during the force, so the tail counts against the natural starts only.
* ratio_fast, ratio_slow, ratio_pd are copies 1..3 as shares of copy 4; ratio_min is the least of them. A start-up
* that leaves the loop in its zero state, or in a low-current state, reads far below 1.
.include ../cells/bias.spice
.include ../cells/hold_comparator.spice

* ---- copy 1: fast supply ramp
vs1 s1 0 pwl(0 0 100n {vdd})
rs1 s1 VH1 10
rpd1 PD1 0 1k
rq1 Q1 0 1k
xb1 PD1 Q1 VH1 0 IBN1 IRB1 RDY1 bias
vm1 IRB1 IREF1 0
xc1 SNS1 KS1 Q1 RST1 VH1 0 IBN1 IREF1 RDY1 hold_comparator
rsns1 SNS1 0 400
rks1 KS1 0 0.15
crst1 RST1 0 10f

* ---- copy 2: slow supply ramp
vs2 s2 0 pwl(0 0 20u {vdd})
rs2 s2 VH2 10
rpd2 PD2 0 1k
rq2 Q2 0 1k
xb2 PD2 Q2 VH2 0 IBN2 IRB2 RDY2 bias
vm2 IRB2 IREF2 0
xc2 SNS2 KS2 Q2 RST2 VH2 0 IBN2 IREF2 RDY2 hold_comparator
rsns2 SNS2 0 400
rks2 KS2 0 0.15
crst2 RST2 0 10f

* ---- copy 3: supply up, asleep until PD falls at 20 us
vs3 s3 0 {vdd}
rs3 s3 VH3 10
vpd3 pd3 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
rpd3 pd3 PD3 1k
rq3 Q3 0 1k
xb3 PD3 Q3 VH3 0 IBN3 IRB3 RDY3 bias
vm3 IRB3 IREF3 0
xc3 SNS3 KS3 Q3 RST3 VH3 0 IBN3 IREF3 RDY3 hold_comparator
rsns3 SNS3 0 400
rks3 KS3 0 0.15
crst3 RST3 0 10f

* ---- copy 4: the reference, forced from the high-current state
vs4 s4 0 pwl(0 0 100n {vdd})
rs4 s4 VH4 10
rpd4 PD4 0 1k
rq4 Q4 0 1k
xb4 PD4 Q4 VH4 0 IBN4 IRB4 RDY4 bias
vm4 IRB4 IREF4 0
xc4 SNS4 KS4 Q4 RST4 VH4 0 IBN4 IREF4 RDY4 hold_comparator
rsns4 SNS4 0 400
rks4 KS4 0 0.15
crst4 RST4 0 10f
* the bench-only sink on PCAS: on with VH up, released with a 100 ns edge, an open circuit after 5.1 us
ifrc4 xb4.pcas 0 pwl(0 0 0.2u 0 0.3u 1u 5u 1u 5.1u 0)

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vm4) v(VH2) v(PD3)
tran 1n 100u 0 50n
meas tran i_fast avg i(vm1) from=80u to=100u
meas tran i_slow avg i(vm2) from=80u to=100u
meas tran i_pd avg i(vm3) from=80u to=100u
meas tran i_forced avg i(vm4) from=80u to=100u
let ratio_fast = i_fast / i_forced
let ratio_slow = i_slow / i_forced
let ratio_pd = i_pd / i_forced
let ratio_min = ratio_fast
if ratio_slow lt ratio_min
  let ratio_min = ratio_slow
end
if ratio_pd lt ratio_min
  let ratio_min = ratio_pd
end
let iref_forced_ua = i_forced * 1e6
print ratio_fast ratio_slow ratio_pd ratio_min iref_forced_ua
.endc
.end
