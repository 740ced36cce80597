# reengageclamp

An active 5 V rail ESD clamp hard macro on SKY130 (g5v0d10v5 devices throughout). An RC detector sees a fast rise
of the rail and sets a latch; the latch drives a 5 mm NMOS array through a tapered driver, and the clamp stays on
through the whole discharge until its own current, read on a 1:1000 sense finger, falls below a holding current of
40 to 150 mA. A current-limited powered rail (under 30 mA) therefore cannot hold it on. The control runs from a held
node VH, a 20 pF MIM reservoir charged from the rail through an n+/p-well diode, because the latched clamp pulls a
current-limited rail to tens of millivolts. Ports: VDD, VSS, PD (high = sleep).

This release: the whole macro in transistors, every block of the core drawn with gdstk (layout/core.py) and signed
off on its own (signoff/core.toml: DRC clean in the kit's KLayout deck and Magic's full rules, LVS matched, one row a
block at every corner, extracted), and the system benches simulating the six drawn blocks (Schmitt, latch, driver,
held diode, comparator, bias) extracted (capacitance); the detector, reservoir and array are schematic, and the wire
loads between the blocks are estimates (signoff/pending, core_layout). New in this release: the latch's fail-safe
release regenerates on any droop of VH (a V_UV detector with ~0.34 V of hysteresis, a reset request that drives QB to
VH; latch_droop and slow_droop); the behavioural model (model/reengageclamp.va, OpenVAF) with its parameter fit from
block runs at every corner (the model bench), its long records (docs/records/) and the datasheet (docs/datasheet.md);
the holding current with the limit ramped from the pulse's end (holding_at_pulse); `make cycle` and `make bench` on a
fresh clone; the bias's READY falls when its loop is dead, and a stopped loop restarts by itself (a kick out of
the reference line, limited by a 3.5 Mohm resistor, while READY is low); the comparator reads the sense finger on R1
of ~206 ohm with R2 scaled with it, so that its offset counts 1/1.66 as many mA; after a discharge the comparator is
back in "hold" within the minimum on-time (a catch on its first stage's output and a follower stop on its second's), so
a limit that starts to fall 1 or 1.5 us after the pulse releases the clamp at 68.9 to 148.3 mA under mismatch
(holding_at_pulse with tdelay, tt, 12 fixed seeds, the core extracted: the CI run below), and the 3-sigma mismatch rows
at ss_hot and ff_cold are met; the highest of those figures is a sample at PD high whose bias overshoots as it wakes and
which still resets as the on-time runs out, and with the limit starting to fall 1.2 us after the pulse that sample
resets at 152.3 mA (open, below).
Open in this release (signoff/pending, each with its figure): the holding threshold still follows VH's droop
(comparator_slope); the bias's current sags while VH droops and its restart takes 6.0 to 8.5 us against 5
(bias_droop), each after three recorded attempts (docs/design-notes.md); a retrigger after the fail-safe's release
at ss_hot, pd 0 and 1, on a 200 mA supply (slow_droop); one sample at tt, PD high, that resets at 152.3 mA when the
limit starts to fall 1.2 us after the pulse (holding_current_ramp_start_mismatch, two attempts recorded); the oxide
rows of the powered pulse, out of reach after three recorded attempts each (docs/attempts/).

## Block diagram

```
 VDD ──┬──────────┬────────────────────────────────────────────────┬─ Rbus_d 0.15 ohm ─┐
       │          │ held_diode: n+ in isolated p-well, PMOS bypass │                   │ clamp_array
  rc_detector     │ (gate QA = Q OR ARM), pnp_05v5 (bypass drain), │             D ┌───┴─────────────┐
  2 pF MIM to VDD ▼ VH limiter (6 diode PMOS + shunt)              │               │ M0 1000 x 5 um  │
  39 k to VSS    VH ── reservoir 20 pF MIM                         │   GATE        │ Ms    1 x 5 um  │
  re-arm NMOS     │    supplies latch, driver, comparator, bias    │ ─────────────►│ (sense)         │
  (gate ARM)      ▼                                                │               └──┬────────┬─────┘
       │DET   schmitt ─TRIG─► sr_latch ─Q─► driver (NOR of Q and TRIG, 4 stages) ─GATE  SNS  KS
       └────► (on VDD)        set-dominant,  │Q, QA, ARM                            │     │ Rbus_s
                              min on-time,   │ (release below V_UV once the on-time │    VSS
                              fail-safe      │  has run out and TRIG is low)         │
                                 ▲ RST       ▼ EN = !PD | Q                         │
                       hold_comparator ◄── bias (beta multiplier + CTAT share,     │
                       R1 SNS─KS, R2 IREF─KS    start-up, READY) ◄── PD            │
                          ▲ V_SNS ◄──────────────────────────────────────────────────┘
```

## Results

Figures of the macro from the clean-clone CI run (`.ci/run`: `make signoff`, `signoff run signoff/reengageclamp.toml`)
of commit 08c649d, which ended SIGNOFF OPEN (every failing item on signoff/pending); the drawn core's from `make core`
in the same run. The two
tables are written by `make results` (docs/results.py) from those runs' report.json and spec/values.csv, one line a
row with the sign-off's own reading: the worst value and where it was read, and the range over corners, pd and
samples. View: every system bench simulates the six drawn blocks of the core (Schmitt, latch, driver, held diode,
comparator, bias) from their extracted netlists with capacitance; the RC detector, the reservoir and the clamp array
are schematic, and the wire loads between the blocks are estimates in core.spice until the core is assembled as one
drawn cell (signoff/pending, core_layout). The view column gives the sign-off's own word for the netlists of each
row's runs: "extracted" where every block of the run is drawn (the core's block rows), "schematic" where any block is
simulated from its schematic (in the macro's system benches that is the detector, the reservoir and the array; the
six core blocks are extracted there), and "configured", its word for the benches that include their blocks themselves
(comparator_lag, comparator_dc, startup), where this release did not check which view each block had. Corners: tt
(5.0 V, 27 C), ss_cold (4.5 V, -40 C), ss_hot (4.5 V, 125 C), ff_cold (5.5 V, -40 C), ff_hot (5.5 V, 125 C), the
kit's resistors and capacitors high at ss and low at ff; pd 0 and 1 where a row has both. A row "missed, pending"
stands in signoff/pending with its reason.

### The macro (signoff/reengageclamp.toml)

<!-- results reengageclamp -->
<!-- the lines up to the end marker are generated by docs/results.py from the run of reengageclamp -->
| row | limit | figure (sign-off's line) | bench | view | state |
|---|---|---|---|---|---|
| discharge_peak: Discharge: peak rail, 1 A pulse with 10 ns rise and 100 ns width, unpowered rail with 1 nF | at most 7.5 V | 3.858868 V (at most 7.5) at ss_hot pd=1; 10 values from 3.2978 to 3.8589 | discharge | schematic | met |
| fast_edge_peak: Fast edge: peak rail, the same pulse with 1 ns rise | at most 9.0 V | 3.859812 V (at most 9) at ss_hot pd=1; 10 values from 3.3211 to 3.8598 | fast_edge | schematic | met |
| release_current: Release: largest clamp current from 10 us after the pulse, rail at 5.5 V through a 20 mA limit | at most 1.0 mA | 0.007989062 mA (at most 1) at ff_hot pd=0; 10 values from 3.3552e-05 to 0.0079891 | release | schematic | met |
| release_rail: Release: lowest rail from 10 us after the pulse | at least 4.5 V | 5.499996 V (at least 4.5) at ff_hot pd=0; 10 values from 5.5 to 5.5 | release | schematic | met |
| holding_current: Holding current: clamp current when the latch resets, supply limit ramping 200 mA to 0 in 10 us, untrimmed | 40 to 150 mA | 70.84245 mA (at least 40, at most 150) at ss_hot pd=1; 10 values from 70.842 to 105.3 | holding | schematic | met |
| holding_current_at_pulse: Holding current with the limit's ramp, 200 mA to 0 in 10 us, starting as the 1 A, 1 ns-rise pulse on the powered rail ends | 40 to 150 mA | 66.98174 mA (at least 40, at most 150) at ss_hot pd=1; 10 values from 66.982 to 107.09 | holding_at_pulse | schematic | met |
| holding_current_mismatch: Holding current over a fixed-seed mismatch run at the typical corner | 40 to 150 mA, 12 samples, every sample | 65.941 mA (at least 40, at most 150) at tt pd=1 sample 4; 24 values from 65.941 to 112.57 | holding | schematic | met |
| holding_current_ramp_start_mismatch: Holding current over the fixed-seed mismatch run at the typical corner, the limit's ramp (200 mA to 0 in 10 us) starting tdelay after the 1 A, 1 ns-rise pulse on the powered rail ends | 40 to 150 mA, 12 samples, every sample | 148.3439 mA (at least 40, at most 150) at tt pd=1 tdelay=1u sample 5; 48 values from 68.888 to 148.34 | holding_at_pulse | schematic | met |
| no_false_trigger: No false trigger: largest clamp current, stiff supply 0 to 5.5 V in 20 us, then 0.5 V steps with 100 ns edges | at most 1.0 mA | 0.4152391 mA (at most 1) at ss_cold pd=1; 10 values from 0.15189 to 0.41524 | false_trigger | schematic | met |
| standby_pd_low: Standby: quiescent current at 5 V with PD low, clamp leakage included | at most 3.0 uA | 2.141738 uA (at most 3) at tt | standby | schematic | met |
| standby_pd_high: Standby: quiescent current at 5 V with PD high, clamp leakage included | at most 0.3 uA | 0.02320656 uA (at most 0.3) at tt | standby | schematic | met |
| wake_up: Wake-up: PD falling to a valid holding comparator | at most 20 us | 6.25267 us (at most 20) at ss_cold; 5 values from 4.4888 to 6.2527 | wake | schematic | met |
| function_typical: Main function at typical: a 1 A pulse on the powered rail is clamped, held and released, and the rail recovers | at most 10 us | 4.626806 us (at most 10) at tt pd=1; 2 values from 4.6263 to 4.6268 | cycle | schematic | met |
| function_corners: Main function at every corner | at most 10 us | 5.158404 us (at most 10) at ss_hot pd=1; 10 values from 3.5166 to 5.1584 | cycle | schematic | met |
| bias_startup: Bias start-up: least settled current over the natural starts, as a share of a start forced from the high-current state | at least 0.9 | 1 (at least 0.9) at tt; 5 values from 1 to 1 | startup | configured | met |
| model_agreement: Behavioural model: error of its peak rail at 1 A against the transistors at the same corner | at most 5 % | 1.36423 % (at most 5) at ss_cold pd=0; 10 values from 0.0086789 to 1.3642 | model | schematic | met |
| discharge_peak_stretch: Stretch: peak rail at 1 A of at most 6.5 V | at most 6.5 V | 3.858868 V (at most 6.5) at ss_hot pd=1; 10 values from 3.2978 to 3.8589 | discharge | schematic | met (stretch: gates nothing) |
| standby_pd_high_hot_stretch: Stretch: PD-high current at 125 C of at most 1 uA | at most 1.0 uA | 1.719902 uA (at most 1) at tt temp=125 | standby | schematic | missed (stretch: gates nothing) |
| model_array_strength: Behavioural model: the fitted array's current at a 5 V gate and a 3.5 V drain | at least 1.5 A | 2.59609 A (at least 1.5) at tt pd=0 | model | schematic | met |
| holding_latched_past_on_time: Holding: Q still high 6 us after the set, with the limit still at 200 mA (past the minimum on-time) | at least 0.9 | 1.000001 (at least 0.9) at ff_hot pd=0; 10 values from 1 to 1 | holding | schematic | met |
| holding_no_retrigger: Holding: no set after the first release (the re-arm window) | at most 0 | 0 (at most 0) at tt pd=0; 10 values from 0 to 0 | holding | schematic | met |
| comparator_lag: Holding comparator: lag on a 1.6 mV/us ramp through its threshold | at most 1.0 us | 0.98604 us (at most 1) at ss_cold; 5 values from 0.79515 to 0.98604 | comparator_lag | configured | met |
| comparator_slope_error: Bias and comparator, VH 4.6 V at the trip: the larger /trip with VH falling at 0.1 or 0.3 V/us - trip with VH flat/ / trip with VH flat | at most 10 % | 5 of 5 runs gave no value: at tt, the measure t2, t3 found nothing, and other figures rest on it; see build/signoff/reengageclamp/spec/comparator_slope/tt/run.log | comparator_slope | no value | missed, pending |
| powered_vh_max: Largest held-node (gate supply) voltage, 1 ns pulse on a 5.5 V rail | at most 6.5 V | 8.88463 V (at most 6.5) at ss_hot pd=1; 10 values from 8.4288 to 8.8846, 10 outside | release | schematic | missed, pending |
| powered_gate_max: Largest gate-to-source, -drain or -body voltage of any core device (VH and rail domains), 1 ns pulse on a 5.5 V rail: the 5 V oxide at 6.5 V or less | at most 6.5 V | 9.74365 V (at most 6.5) at ss_hot pd=1; 10 values from 9.4223 to 9.7437, 10 outside | release | schematic | missed, pending |
| discharge_latched_to_end: Discharge: the latch still set (Q / VH) at the pulse's end, so the clamp conducts through the whole discharge | at least 0.9 | 1.002411 (at least 0.9) at ss_cold pd=1; 10 values from 1.0024 to 1.0055 | discharge | schematic | met |
| fast_edge_latched_to_end: Fast edge: the latch still set (Q / VH) at the pulse's end | at least 0.9 | 0.9999462 (at least 0.9) at ss_hot pd=1; 10 values from 0.99995 to 1.0001 | fast_edge | schematic | met |
| powered_peak: Powered peak: highest rail, 1 ns pulse on a 5.5 V rail (the drain rating) | at most 10.5 V | 9.743653 V (at most 10.5) at ss_hot pd=1; 10 values from 9.4223 to 9.7437 | release | schematic | met |
| comparator_no_mid_rest: Holding comparator, DC overdrive staircase (0.25 mV steps of 10 us, both directions): longest time RST spends between 20 and 80 % of VH | at most 1.0 us | 0.006339976 us (at most 1) at tt; 5 values from 0.0026578 to 0.00634 | comparator_dc | configured | met |
| comparator_no_crowbar_rest: Holding comparator, DC overdrive staircase: largest VH current settled on a step, Q high (boosted) | at most 4.0 uA | 3.658397 uA (at most 4) at ff_hot; 5 values from 1.6905 to 3.6584 | comparator_dc | configured | met |
| holding_current_mismatch_ss_hot: Holding current over a fixed-seed mismatch run at ss_hot, mean +/- 3 sigma | 40 to 150 mA, 12 samples (3sigma) | 48.41532 mA (at least 40, at most 150) at ss_hot pd=1 vuv_phase=0, 3sigma of 12 samples; 4 values from 48.415 to 109.8 | holding | schematic | met |
| holding_current_mismatch_ff_cold: Holding current over a fixed-seed mismatch run at ff_cold, mean +/- 3 sigma | 40 to 150 mA, 12 samples (3sigma) | 143.4229 mA (at least 40, at most 150) at ff_cold pd=0 vuv_phase=0, 3sigma of 12 samples; 4 values from 60.534 to 143.42 | holding | schematic | met |
| long_hold_recovery: Long hold: 100 us latched at a 100 mA limit, then a 20 mA limit: clamp below 1 mA and rail above 0.9 vdd within | at most 10 us | 0 us (at most 10) at tt pd=0; 10 values from 0 to 0 | long_hold | schematic | met |
| slow_droop_release: Slow droop: from Q's first fall to the clamp under 1 mA, a hold at a 200 mA limit ended by the fail-safe as VH droops (0.1 uA of bench load on VH) | at most 1 us | 0.00480178 us (at most 1) at ss_hot pd=1; 10 values from 0.0024456 to 0.0048018 | slow_droop | schematic | met |
| slow_droop_recovered: Slow droop: lowest rail over vdd in the last microsecond, 10 us after the fail-safe's release, as in slow_droop_release | at least 0.9 | 0.2471329 (at least 0.9) at ss_hot pd=0; 10 values from 0.24713 to 1, 2 outside | slow_droop | schematic | missed, pending |
| hot_plug_recovery: Hot plug: a 29 mA-limited supply stepping 0 to vdd: rail at 0.9 vdd and clamp at 1 mA or less, for good, within | at most 20 us | 0.1952342 us (at most 20) at ff_hot pd=0; 10 values from 0.16006 to 0.19523 | hot_plug | schematic | met |
| holding_vh_margin: Holding: VH at the comparator's release above V_UV (VH at the fail-safe release of a second hold, same run) | at least 0.3 V | 0.3515763 V (at least 0.3) at ff_cold pd=1; 10 values from 0.35158 to 2.2445 | holding | schematic | met |
| holding_vh_margin_mismatch: Holding: VH's margin over V_UV at the release, over the fixed-seed mismatch run | at least 0.3 V, 12 samples, every sample | 0.4176401 V (at least 0.3) at tt pd=1 sample 7; 24 values from 0.41764 to 1.9687 | holding | schematic | met |
<!-- end results reengageclamp -->

Printed beside the rows (the same run): path_ns, DET at V_T+ to 1.05 A in the array (budget 2.5 ns), 2.40 to 4.36 ns
on discharge, missed and printed; the lowest VH from the trip to the discharge's end 2.02 to 2.48 V; long_hold's
endurance at a constant 100 mA 2.76 (ff_cold, pd 0) to 5.07 us (ss_hot, pd 1); slow_droop's release
2.4 to 4.8 ns after Q's first fall at every corner and pd; the model's peak error 0.009 to 1.36 %; wake-up 4.49 to
6.25 us. The planted fault array_digit_dropped fails discharge_peak, as it must (the run's faults check).

### The drawn core (signoff/core.toml)

<!-- results core -->
<!-- the lines up to the end marker are generated by docs/results.py from the run of core -->
| row | limit | figure (sign-off's line) | bench | view | state |
|---|---|---|---|---|---|
| driver_delay: Driver: Q at VH/2 to the clamp array's gate at 3.2 V, VH at the corner's supply | at most 1.6 ns | 0.6742 ns (at most 1.6) at ss_hot; 5 values from 0.3914 to 0.6742 | driver_delay | extracted | met |
| held_diode_drop: Held diode: rail above VH at 50 mA into VH, bypass off, VH at the corner's supply | at most 1.0 V | 0.962129 V (at most 1) at ss_cold; 10 values from 0.81872 to 0.96213 | held_diode_drop | extracted | met |
| schmitt_vtp: Schmitt: DET at TRIG = VDD/2 rising, VDD at the corner's supply, into the latch and the driver | 2.5 to 3.2 V | 2.65734 V (at least 2.5, at most 3.2) at ff_hot; 5 values from 2.6573 to 3.0385 | schmitt_thresholds | extracted | met |
| schmitt_vtp_unpowered: Schmitt: DET at TRIG = VDD/2 rising with VDD = DET (the unpowered rail), into the latch and the driver | 2.5 to 3.2 V | 2.61245 V (at least 2.5, at most 3.2) at ff_hot; 5 values from 2.6124 to 3.0392 | schmitt_thresholds | extracted | met |
| schmitt_vtp_mismatch: Schmitt: V_T+ as in schmitt_vtp, fixed-seed mismatch, mean +/- 3 sigma | 2.5 to 3.2 V, 12 samples (3sigma) | 3.112189 V (at least 2.5, at most 3.2) at ss_cold, 3sigma of 12 samples; 4 values from 2.6201 to 3.1122 | schmitt_thresholds | extracted | met |
| latch_ontime: Latch: minimum on-time, Q high from TRIG's 20 ns set with RST high throughout, VH at the corner's supply | 1.5 to 5.0 us | 4.66855 us (at least 1.5, at most 5) at ss_hot; 5 values from 2.6458 to 4.6685 | latch_ontime | extracted | met |
| latch_droop_no_stall: Latch: longest stretch of Q / VH between 0.2 and 0.8, VH ramped down through V_UV (behind 100 kohm, 20 pF) with Q set and the on-time run out | at most 1.0 us | 0.0217775 us (at most 1) at ff_hot rate=1; 15 values from 0.0046159 to 0.021778 | latch_droop | extracted | met |
| latch_droop_released: Latch: Q / VH at the end of the droop (VH at 1.8 V, under V_UV), as in latch_droop_no_stall | at most 0.1 | 4.64869e-07 (at most 0.1) at ff_hot rate=100; 15 values from -4.6465e-07 to 4.6487e-07 | latch_droop | extracted | met |
| latch_powerup_state: Latch: highest Q / VH from VH = 2.5 V on a 20 us and a 100 ns ramp of VH, TRIG and RST low, fixed-seed mismatch | at most 0.2, 12 samples, every sample | 0.001336673 (at most 0.2) at ss_hot sample 7; 60 values from 0.00044298 to 0.0013367 | latch_powerup | extracted | met |
| comparator_alone_lag: Holding comparator: lag from V_SNS through its static threshold (1.6 mV/us) to RST at VH/2, Q high, VH at the corner's supply | at most 1.0 us | 0.93794 us (at most 1) at ss_hot; 5 values from 0.84226 to 0.93794 | comparator_alone_lag | extracted | met |
| bias_ready: Bias: PD at VDD/2 falling to READY at VH/2, Q low, VH at the corner's supply, into the comparator's loads | at most 10.0 us | 0.19474 us (at most 10) at ss_hot; 5 values from 0.09641 to 0.19474 | bias_ready | extracted | met |
| bias_ready_when_stopped: Bias: READY / VH at its largest from 0.3 us after the loop is stopped to its release, PD low, VH at the corner's supply | at most 0.2 | 1.070351e-05 (at most 0.2) at ss_hot; 5 values from -1.0885e-07 to 1.0704e-05 | bias_droop | extracted | met |
| bias_restart: Bias: from the release of a 1 us stop of the loop to IREF within 5 % of its value before the stop, PD low | at most 5.0 us | 8.54476 us (at most 5) at ss_cold; 5 values from 5.975 to 8.5448, 5 outside | bias_droop | extracted | missed, pending |
| bias_droop_0p1: Bias: IREF's lowest share of its static value at the same VH, VH falling 0.1 V/us from 6.5 to 3 V, PD low | at least 0.9 | 0.4206175 (at least 0.9) at ss_cold; 5 values from 0.42062 to 0.76323, 5 outside | bias_droop | extracted | missed, pending |
| bias_droop_1v: Bias: IREF's lowest share of its static value at the same VH, VH falling 1 V/us from 6.5 to 3 V, PD low | at least 0.5 | 0.002221342 (at least 0.5) at ff_cold; 5 values from 0.0022213 to 0.024533, 5 outside | bias_droop | extracted | missed, pending |
<!-- end results core -->

The drawn core's sign-off also checks DRC (zero errors in the kit's KLayout deck and in Magic's full rules), LVS
(every block matched) and the extraction of each block; the planted layout fault driver_via_dropped fails LVS, as it
must.

![The drawn core](docs/core_layout.png)

(docs/core_layout.png, made by `make layout-png` from build/gds.)

The design review's findings and the second review's cases, each with its run and state, are in docs/review.md;
each design failure met, with its cause and fix, in docs/design-notes.md.

## Tools this project needs

- `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` or `SIGNOFF FAIL` is not. The macro's sign-off (signoff/reengageclamp.toml) ends `SIGNOFF OPEN` in this release (not
  signed off): everything that fails stands in signoff/pending, and CI prints that list. The drawn core's
  (signoff/core.toml) ends `SIGNOFF PASS`.
- ngspice 45, OpenVAF (the behavioural model), Magic, netgen and KLayout (through `signoff`), the SKY130 kit under
  $PDK_ROOT (sky130A), Python 3 with numpy, scipy, matplotlib, gdstk and pytest (installed into build/venv by
  `make venv`).

## Commands

    make cycle    # the main job: the whole macro through a 1 A pulse on a 29 mA-limited rail at tt, pd 0 and 1
    make test     # the tests: pytest, the whole sign-off run, the drawn core's sign-off, then signoff/pending
    make gds      # the core's drawn blocks into build/gds/{cell}.gds (layout/core.py, gdstk in build/venv)
    make core     # the drawn core's sign-off: DRC, LVS, extraction and each drawn block's row (signoff/core.toml)
    make layout-png  # docs/core_layout.png: every drawn block of the core at one scale (layout/plot.py)
    make results  # the Results tables below, from the last make signoff and make core runs (docs/results.py)
    make model    # the behavioural model, compiled with OpenVAF into build/model/reengageclamp.osdi
    make sweep    # records (docs/records/, gating nothing): peak rail against amplitude on the model fitted at tt
    make train    #   1000 pulses of 1 A on a 29 mA-limited rail, on the model
    make hbm      #   human-body-model discharges of 2 and 4 kV, on the model
    make curves   #   the datasheet's waveforms at tt (transistors, the model beside)
    make datasheet  # docs/datasheet.md's tables and standby plot, from the last make signoff and make core runs

`make bench BENCH=holding CORNER=ss_cold` runs one bench at one corner. `make cycle` and `make bench` build what
they simulate first (the venv, the drawn blocks' GDS and the held diode's extraction), so both run on a fresh clone
(`make cycle` there: 46 s, tt, exit 0). `.ci/run` installs what the project uses, runs `make cycle` on its clean
clone, then `make test`. CI's whole run (`.ci/run` on a clean clone with an empty HOME, exit 0)
took 37 minutes on 8 cores for commit 5002124 (with other runs on the machine; over the 30 aimed at: the holding bench's 82 runs, the model bench and slow_droop are the longest): the benches pause their transient where the largest step changes, with a 1 ns step
through every set, hold, release and the second phase, and a coarse one only in the power-up and where the clamp
is off (docs/design-notes.md, "Sign-off time"); it took 41 minutes before and about 68 before that.

## Files

- cells/: one hand-written subcircuit a block, the reason for each size beside its device: rc_detector, schmitt,
  sr_latch, driver, hold_comparator, bias, held_diode, reservoir, clamp_array; core.spice (the part to be drawn,
  with its wire loads) and reengageclamp.spice (the top level) above them.
- benches/: plain ngspice decks (discharge, fast_edge, release, holding, holding_at_pulse, long_hold, hot_plug, false_trigger,
  standby, wake, cycle, startup), their fixtures (the 60 V pulse source and 50 ohm line, the current-limited supply,
  the powered and stiff rails), release's post script gate_stress.py (the oxide's stress of every core device), and
  block benches under benches/blocks/ (comparator_lag and comparator_dc are judged by the sign-off; driver_delay,
  held_diode_drop, schmitt_thresholds, latch_ontime, latch_powerup, comparator_alone_lag and bias_ready are the
  drawn blocks' rows in signoff/core.toml; comparator_threshold and path_discharge are sizing benches that CI does
  not run).
- sizing/: the gm/ID, inverter-delay and mismatch table scripts, the holding threshold's mismatch apportioning
  (apportion.py), and their generated tables (sizing/tables/).
- layout/core.py: the core's blocks drawn as rectangles with gdstk, with its device helpers (5 V MOS, tap rings,
  MIM, res_high_po legs, the n+/p-well diode in deep n-well, the vertical PNP) and its matched groups in guard
  rings (diff_pair common-centroid, mirror interdigitated, ratio_group for the 1:8, res_group for R1 and R2 side by
  side, all with dummies). All six blocks are drawn and signed off in signoff/core.toml (one block row each, extracted, every
  corner; the planted layout fault driver_via_dropped is caught by LVS); layout/held_extraction.py gives the held
  diode's extraction the schematic's rs_int=0.
  layout/plot.py draws docs/core_layout.png (generated).
- signoff/: the configuration, the locked limits copy (never edited) and the pending list.
- tests/: pytest on the project's measurement code (sizing scripts, the oxide-stress reader gate_stress.py, the
  held diode's extraction, the results tables' writer); tests/cases/ (project-written inputs), tests/faults/ (the
  planted faults' patches).
- model/: the behavioural model (reengageclamp.va: ports VDD, VSS, PD; an instance is `Nname vdd vss pd rcm` with
  the .model card that the model bench writes) and its command bench fit.py (block runs at the corner, the fit, the
  1 A discharge against the transistors, the main function on the model), records.py (make sweep, train, hbm,
  curves).
- docs/: design notes, the review table, the datasheet (datasheet.md, with datasheet.py that writes its tables),
  records/ (the long records, generated by model/records.py), results.py (writes the README's Results tables) and
  core_layout.png.
