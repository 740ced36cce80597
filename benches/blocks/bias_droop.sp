* bias_droop: the bias alone, awake (PD low, Q high: the latched state, in which VH droops), through a stopped loop
* and through VH drooping; its rows in signoff/core.toml (extracted, every corner).
*
* Four copies of the block, each on its own ideal VH source, each into the holding comparator's loads (as in
* bias_ready: MPD on IBN, R2 on IREF, READY's gates with 10 fF of wire):
*  A: VH at {vdd}; from 40 us to 41 us a bench switch (1 ohm) shorts the PMOS diode line PB to VH, which stops the
*     loop (every PB copy off), then lets go. Prints ready_stopped, READY / VH at its largest from 0.3 us after the
*     stop to the release, ready_fall_us, from the stop to READY at VH/2 falling, and restart_us, from the release to the last time IREF is 5 % or more off its value
*     just before the stop.
*  B: VH at 6.5 V to 40 us, then falling at 0.1 V/us to 3 V (75 us), then held.
*  C: VH at 6.5 V to 40 us, then falling at 1 V/us to 3 V (43.5 us), then held.
*  D: VH at 6.5 V to 40 us, then falling at 0.01 V/us to 3 V (390 us): IREF's static value against VH.
* Prints iref_share_0p1 and iref_share_1: the lowest of IREF(B) / IREF(D) and IREF(C) / IREF(D) at the same VH,
* from the start of the fall to 10 us after VH reaches 3 V (each ramp read every 1/70 of its span).
* Every copy wakes from VH rising at t = 0 (1 us ramp), PD low from the start: the start-up brings each loop up.
.include ../../cells/bias.spice
.param vdd=5

.subckt bload VH IBN IREF READY
* the comparator's loads: its PMOS diode on IBN, R2 on IREF (to ground), the gates on READY
xmpd IBN IBN VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 IREF KS 0 sky130_fd_pr__res_high_po w=0.35 l=102
rks KS 0 0.15
xl_p1 RB READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_n1 RB READY 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl_p2 RB2 READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_p3 RB2 READY VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_n2 RB2 READY NDM 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rndm NDM 0 1k
cw READY 0 10f
.ends bload

vpd pd 0 0
* A: flat VH, the loop stopped from 40 to 41 us
vha vha 0 pwl(0 0 1u {vdd})
xa pd vha vha 0 ibna irefa readya bias
vka irefa irefla 0
xla vha ibna irefla readya bload
vsw swc 0 pwl(0 0 40u 0 40.01u 1 41u 1 41.01u 0)
ssw vha xa.pb swc 0 swstop
.model swstop sw vt=0.5 vh=0.1 ron=1 roff=1e12
* B, C, D: VH falling at 0.1, 1 and 0.01 V/us from 6.5 to 3 V
vhb vhb 0 pwl(0 0 1u 6.5 40u 6.5 75u 3)
xb pd vhb vhb 0 ibnb irefb readyb bias
vkb irefb ireflb 0
xlb vhb ibnb ireflb readyb bload
vhc vhc 0 pwl(0 0 1u 6.5 40u 6.5 43.5u 3)
xc pd vhc vhc 0 ibnc irefc readyc bias
vkc irefc ireflc 0
xlc vhc ibnc ireflc readyc bload
vhd vhd 0 pwl(0 0 1u 6.5 40u 6.5 390u 3)
xd pd vhd vhd 0 ibnd irefd readyd bias
vkd irefd irefld 0
xld vhd ibnd irefld readyd bload

.control
set num_threads=1
save v(vha) v(readya) i(vka) v(vhb) i(vkb) v(vhc) i(vkc) v(vhd) i(vkd)
tran 10n 400u 0 50n
* A: READY while stopped, and the restart
meas tran vha_s find v(vha) at=39.9u
meas tran ready_max max v(readya) from=40.3u to=41u
let ready_stopped = ready_max/vha_s
* READY's fall, from the stop to READY at VH/2 (printed for the record)
let vh_half = vha_s/2
meas tran t_rf when v(readya)=vh_half fall=1 from=40u
let ready_fall_us = (t_rf - 40u)*1e6
meas tran iset find i(vka) at=39.9u
let dev = abs(i(vka)/iset - 1)
let tv = time
let n = length(tv)
let k = n - 1
let t_last = 41u
while k > 0
  if tv[k] lt 41u
    break
  end
  if (dev[k] ge 0.05) & (tv[k] le 80u)
    let t_last = tv[k]
    break
  end
  let k = k - 1
end
let restart_us = (t_last - 41u)*1e6
if t_last ge 79.9u
  echo "bias_droop: IREF not back within 5 % by 80 us"
end
* B and C against D at the same VH: ramp B spans 35 us, C 3.5 us, D 350 us; each read at 70 points and then at
* 10 points over the 10 us after the ramp (against D at 3 V)
let sh_b = 10
let sh_c = 10
let j = 0
while j le 80
  if j le 70
    let tb = 40u + j*0.5u
    let tc = 40u + j*0.05u
    let td = 40u + j*5u
  else
    let tb = 75u + (j-70)*1u
    let tc = 43.5u + (j-70)*1u
    let td = 395u
  end
  meas tran ib find i(vkb) at=$&tb
  meas tran ic find i(vkc) at=$&tc
  meas tran idd find i(vkd) at=$&td
  if ib/idd lt sh_b
    let sh_b = ib/idd
  end
  if ic/idd lt sh_c
    let sh_c = ic/idd
  end
  let j = j + 1
end
let iref_share_0p1 = sh_b
let iref_share_1 = sh_c
meas tran iref_d65 find i(vkd) at=39.9u
meas tran iref_d3 find i(vkd) at=395u
let iref_6v5_ua = iref_d65*1e6
let iref_3v_ua = iref_d3*1e6
let iset_ua = iset*1e6
print ready_stopped ready_fall_us restart_us iref_share_0p1 iref_share_1 iset_ua iref_6v5_ua iref_3v_ua
.endc
.end
