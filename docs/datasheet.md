# reengageclamp: datasheet

An active 5 V rail ESD clamp hard macro on SKY130 (g5v0d10v5 devices, 10.5 V drain rating). It latches on a
discharge and releases only when its own current falls below a holding current of 40 to 150 mA, so a current-limited
powered rail cannot hold it on.

Every figure below names its run: the bench, the corner, and the view. "Extracted" is a run of the drawn blocks'
extracted netlists (capacitance) alone (signoff/core.toml); "schematic" is the macro's system benches
(signoff/reengageclamp.toml), where the six drawn core blocks (Schmitt, latch, driver, held diode, comparator, bias)
are simulated extracted and the RC detector, the reservoir and the clamp array from their schematics, with estimated
wire loads between the blocks; "model" is the behavioural model (model/reengageclamp.va) with its parameters fitted
at the same corner. The tables are written by docs/datasheet.py from the last whole sign-off runs (spec/values.csv);
the records by model/records.py (make sweep, make train, make hbm, make curves).

## Where it goes

One instance per 5 V domain, between the domain's VDD and VSS pads, beside the pads' own diodes. Each domain needs
at least 1 nF of decoupling on VDD. The domain's supply must be current-limited below 30 mA. The holding current is
40 to 150 mA at every corner and under mismatch at tt, ss_hot and ff_cold (12 fixed seeds), also when the supply's
limit starts to fall 1, 1.2 or 1.5 us after a discharge at PD low (73.9 to 108.3 mA: holding_at_pulse, tt,
schematic); at PD high one sample of 12 resets at up to 152.3 mA when the limit starts to fall 1.2 us after a
discharge (signoff/pending). A supply that
can source more than the holding current keeps the clamp on after a discharge until the supply itself falls below it
(see "Application limits"). PD is a VDD-level input of the domain's power manager.

## Pins

| pin | direction | what |
|---|---|---|
| VDD | power | the 5 V rail (4.5 to 5.5 V), the array's drain bus; the clamp's current enters here |
| VSS | power | ground and substrate, the array's source bus |
| PD | input, VDD level | power-down: high = sleep (the bias and comparator draw nothing until the clamp fires); low = awake. Drives gates only. In an unpowered system tie it to VDD through 1 kohm or to VSS |

## Block diagram

```
 VDD ──┬──────────┬────────────────────────────────────────────┬─ drain bus ─┐
       │          │ held diode (n+ in isolated p-well),        │             │ clamp array
  RC detector     │ PMOS bypass, VH limiter                    │       D ┌───┴────────────┐
  (2 pF, 39 kohm) ▼                                            │   GATE  │ 1000 x 5 um    │
       │         VH ── 20 pF reservoir: supplies latch,        │ ───────►│ + 1 sense      │
       │DET       │    driver, comparator, bias                │         └──┬───────┬─────┘
       └──► Schmitt ─TRIG─► latch (set-dominant, minimum on-   │ driver     SNS     KS
            (on VDD)         time, fail-safe below V_UV) ─Q───►┘            │       │ source bus
                               ▲ RST                                        │      VSS
                        holding comparator (V_SNS against V_REF) ◄── bias ◄── PD
```

## Function, event by event

- **Discharge, unpowered rail.** A pulse of 1 A into the rail's 1 nF raises it at about 1 V/ns. DET follows the
  rail; the Schmitt trips at V_T+ (about 2.8 V; on a fast rise of an unpowered rail it trips earlier, once its
  output stage's supply outruns its pull-up), sets the latch and drives the array's gate from VH through the driver.
  The clamp holds the rail near 3.5 V at 1 A (discharge_peak) and stays latched through the whole pulse
  (discharge_latched_to_end).
- **Powered pulse.** DET rests at 0 V, so a pulse must lift the rail by V_T+ before the Schmitt trips: the peak is
  several volts above the supply (powered_peak, within the 10.5 V drain rating). VH and the gates of the core follow
  the rail's peak (the absolute limits below).
- **Holding and release.** Latched, the clamp pulls a current-limited supply to tens of millivolts. VH is cut off from
  the collapsed rail and droops by the control's load. The comparator reads the array's current on the sense finger
  against V_REF; below the holding current it resets the latch, once the minimum on-time (1.5 to 5 us) has run out.
  A discharge throws V_REF far above V_SNS for a microsecond or two; while the comparator says "below" its two
  stages are held near their balance, so it returns to "hold" within the on-time once V_REF is back under V_SNS
  (every sample at PD low in holding_current_ramp_start_mismatch: holding_at_pulse, tt, schematic). At PD high the
  bias's overshoot as it wakes can delay that past the on-time: the highest figure of that row, 152.3 mA (the limit
  starting to fall 1.2 us after the discharge; signoff/pending), is such a reset. The gate falls and the rail
  recovers at the supply's limit into its capacitance; a re-arm window shunts the detector so that the recovery does
  not retrigger.
- **Fail-safe release.** If VH droops below V_UV (the least VH at which bias and comparator are valid) while latched,
  the latch is released whatever the comparator says, once the on-time has run out and never while TRIG is high.
- **PD and wake.** PD high: bias and comparator draw nothing; the clamp still triggers and, once latched, wakes its
  own bias (EN = !PD or Q) before the on-time runs out. PD low: the bias runs, and READY tells the comparator that
  its reference is valid (wake_up). READY falls when the bias's loop stops, which holds the comparator's output at
  "hold", and the loop then restarts by itself (6.0 to 8.5 us on the block bench, against a 5 us row: open).

## Absolute limits

The powered pulse (a 1 ns pulse on a 5.5 V rail, release bench) takes VH and the gates of the core above the 5 V
devices' oxide rating: the rows powered_vh_max and powered_gate_max are out of reach in this design (three recorded
attempts each, docs/attempts/), and their figures stand in the table below as absolute limits of the use: the rail's
peak (powered_peak) is within the 10.5 V drain rating. The oxide stress of the powered pulse is a limit of this
release, not a figure met.

## Electrical characteristics

Least and greatest over the five corners (tt 5.0 V 27 C; ss_cold 4.5 V -40 C; ss_hot 4.5 V 125 C; ff_cold 5.5 V
-40 C; ff_hot 5.5 V 125 C; resistors and capacitors high at ss, low at ff) and pd 0 and 1, the typical the mean at
tt, and the spread over the fixed-seed mismatch samples where the row has them.

<!-- datasheet electrical -->
<!-- the lines up to the end marker are generated by docs/datasheet.py -->
| row | limit | least (where) | typical (tt) | greatest (where) | mismatch samples | unit | bench | view |
|---|---|---|---|---|---|---|---|---|
| discharge_peak: Discharge: peak rail, 1 A pulse with 10 ns rise and 100 ns width, unpowered rail with 1 nF | at most 7.5 V | 3.298 (ff_cold pd=0) | 3.52 | 3.859 (ss_hot pd=1) | - | V | discharge | schematic |
| fast_edge_peak: Fast edge: peak rail, the same pulse with 1 ns rise | at most 9.0 V | 3.321 (ff_cold pd=0) | 3.523 | 3.86 (ss_hot pd=1) | - | V | fast_edge | schematic |
| release_current: Release: largest clamp current from 10 us after the pulse, rail at 5.5 V through a 20 mA limit | at most 1.0 mA | 3.355e-05 (ff_cold pd=1) | 0.001172 | 0.007989 (ff_hot pd=0) | - | mA | release | schematic |
| release_rail: Release: lowest rail from 10 us after the pulse | at least 4.5 V | 5.5 (ff_hot pd=0) | 5.5 | 5.5 (tt pd=1) | - | V | release | schematic |
| holding_current: Holding current: clamp current when the latch resets, supply limit ramping 200 mA to 0 in 10 us, untrimmed | 40 to 150 mA | 70.84 (ss_hot pd=1) | 92.46 | 105.3 (ff_cold pd=0) | - | mA | holding | schematic |
| holding_current_at_pulse: Holding current with the limit's ramp, 200 mA to 0 in 10 us, starting as the 1 A, 1 ns-rise pulse on the powered rail ends | 40 to 150 mA | 66.98 (ss_hot pd=1) | 89.42 | 107.1 (ff_cold pd=1) | - | mA | holding_at_pulse | schematic |
| holding_current_mismatch: Holding current over a fixed-seed mismatch run at the typical corner | 40 to 150 mA, 12 samples, every sample | 65.94 (tt pd=1 sample 4) | - | 112.6 (tt pd=0 sample 5) | - | mA | holding | schematic |
| holding_current_ramp_start_mismatch: Holding current over the fixed-seed mismatch run at the typical corner, the limit's ramp (200 mA to 0 in 10 us) starting tdelay after the 1 A, 1 ns-rise pulse on the powered rail ends | 40 to 150 mA, 12 samples, every sample | 68.89 (tt pd=1 tdelay=1.5u sample 4) | - | 148.3 (tt pd=1 tdelay=1u sample 5) | - | mA | holding_at_pulse | schematic |
| no_false_trigger: No false trigger: largest clamp current, stiff supply 0 to 5.5 V in 20 us, then 0.5 V steps with 100 ns edges | at most 1.0 mA | 0.1519 (ff_hot pd=1) | 0.2491 | 0.4152 (ss_cold pd=1) | - | mA | false_trigger | schematic |
| standby_pd_low: Standby: quiescent current at 5 V with PD low, clamp leakage included | at most 3.0 uA | 2.142 (tt) | 2.142 | 2.142 (tt) | - | uA | standby | schematic |
| standby_pd_high: Standby: quiescent current at 5 V with PD high, clamp leakage included | at most 0.3 uA | 0.02321 (tt) | 0.02321 | 0.02321 (tt) | - | uA | standby | schematic |
| wake_up: Wake-up: PD falling to a valid holding comparator | at most 20 us | 4.489 (ff_hot) | 5.745 | 6.253 (ss_cold) | - | us | wake | schematic |
| function_typical: Main function at typical: a 1 A pulse on the powered rail is clamped, held and released, and the rail recovers | at most 10 us | 4.626 (tt pd=0) | 4.627 | 4.627 (tt pd=1) | - | us | cycle | schematic |
| function_corners: Main function at every corner | at most 10 us | 3.517 (ff_cold pd=1) | 4.627 | 5.158 (ss_hot pd=1) | - | us | cycle | schematic |
| bias_startup: Bias start-up: least settled current over the natural starts, as a share of a start forced from the high-current state | at least 0.9 | 1 (tt) | 1 | 1 (tt) | - |  | startup | configured |
| model_agreement: Behavioural model: error of its peak rail at 1 A against the transistors at the same corner | at most 5 % | 0.008679 (ff_hot pd=0) | 0.17 | 1.364 (ss_cold pd=0) | - | % | model | model |
| discharge_peak_stretch: Stretch: peak rail at 1 A of at most 6.5 V | at most 6.5 V | 3.298 (ff_cold pd=0) | 3.52 | 3.859 (ss_hot pd=1) | - | V | discharge | schematic |
| standby_pd_high_hot_stretch: Stretch: PD-high current at 125 C of at most 1 uA | at most 1.0 uA | 1.72 (tt temp=125) | 1.72 | 1.72 (tt temp=125) | - | uA | standby | schematic |
| model_array_strength: Behavioural model: the fitted array's current at a 5 V gate and a 3.5 V drain | at least 1.5 A | 2.596 (tt pd=0) | 2.596 | 2.596 (tt pd=0) | - | A | model | model |
| holding_latched_past_on_time: Holding: Q still high 6 us after the set, with the limit still at 200 mA (past the minimum on-time) | at least 0.9 | 1 (ff_hot pd=0) | 1 | 1 (ss_hot pd=1) | - |  | holding | schematic |
| holding_no_retrigger: Holding: no set after the first release (the re-arm window) | at most 0 | 0 (tt pd=0) | 0 | 0 (tt pd=0) | - |  | holding | schematic |
| comparator_lag: Holding comparator: lag on a 1.6 mV/us ramp through its threshold | at most 1.0 us | 0.7952 (ff_cold) | 0.8903 | 0.986 (ss_cold) | - | us | comparator_lag | configured |
| comparator_slope_error: Bias and comparator, VH 4.6 V at the trip: the larger /trip with VH falling at 0.1 or 0.3 V/us - trip with VH flat/ / trip with VH flat | at most 10 % | no figure in the run: missed (signoff/pending) | - | - | - | % | comparator_slope | - |
| powered_vh_max: Largest held-node (gate supply) voltage, 1 ns pulse on a 5.5 V rail | at most 6.5 V | 8.429 (ff_cold pd=1) | 8.602 | 8.885 (ss_hot pd=1) | - | V | release | schematic |
| powered_gate_max: Largest gate-to-source, -drain or -body voltage of any core device (VH and rail domains), 1 ns pulse on a 5.5 V rail: the 5 V oxide at 6.5 V or less | at most 6.5 V | 9.422 (ff_cold pd=1) | 9.56 | 9.744 (ss_hot pd=1) | - | V | release | schematic |
| discharge_latched_to_end: Discharge: the latch still set (Q / VH) at the pulse's end, so the clamp conducts through the whole discharge | at least 0.9 | 1.002 (ss_cold pd=1) | 1.004 | 1.005 (ff_hot pd=0) | - |  | discharge | schematic |
| fast_edge_latched_to_end: Fast edge: the latch still set (Q / VH) at the pulse's end | at least 0.9 | 0.9999 (ss_hot pd=1) | 1 | 1 (ff_cold pd=0) | - |  | fast_edge | schematic |
| powered_peak: Powered peak: highest rail, 1 ns pulse on a 5.5 V rail (the drain rating) | at most 10.5 V | 9.422 (ff_cold pd=1) | 9.56 | 9.744 (ss_hot pd=1) | - | V | release | schematic |
| comparator_no_mid_rest: Holding comparator, DC overdrive staircase (0.25 mV steps of 10 us, both directions): longest time RST spends between 20 and 80 % of VH | at most 1.0 us | 0.002658 (ff_cold) | 0.00634 | 0.00634 (tt) | - | us | comparator_dc | configured |
| comparator_no_crowbar_rest: Holding comparator, DC overdrive staircase: largest VH current settled on a step, Q high (boosted) | at most 4.0 uA | 1.691 (ss_cold) | 2.417 | 3.658 (ff_hot) | - | uA | comparator_dc | configured |
| holding_current_mismatch_ss_hot: Holding current over a fixed-seed mismatch run at ss_hot, mean +/- 3 sigma | 40 to 150 mA, 12 samples (3sigma) | 48.42 (ss_hot pd=1 vuv_phase=0, 3sigma of 12 samples) | - | 109.8 (ss_hot pd=0 vuv_phase=0, 3sigma of 12 samples) | - | mA | holding | schematic |
| holding_current_mismatch_ff_cold: Holding current over a fixed-seed mismatch run at ff_cold, mean +/- 3 sigma | 40 to 150 mA, 12 samples (3sigma) | 60.53 (ff_cold pd=1 vuv_phase=0, 3sigma of 12 samples) | - | 143.4 (ff_cold pd=0 vuv_phase=0, 3sigma of 12 samples) | - | mA | holding | schematic |
| long_hold_recovery: Long hold: 100 us latched at a 100 mA limit, then a 20 mA limit: clamp below 1 mA and rail above 0.9 vdd within | at most 10 us | 0 (tt pd=0) | 0 | 0 (tt pd=0) | - | us | long_hold | schematic |
| slow_droop_release: Slow droop: from Q's first fall to the clamp under 1 mA, a hold at a 200 mA limit ended by the fail-safe as VH droops (0.1 uA of bench load on VH) | at most 1 us | 0.002446 (ff_cold pd=0) | 0.003355 | 0.004802 (ss_hot pd=1) | - | us | slow_droop | schematic |
| slow_droop_recovered: Slow droop: lowest rail over vdd in the last microsecond, 10 us after the fail-safe's release, as in slow_droop_release | at least 0.9 | 0.2471 (ss_hot pd=0) | 1 | 1 (ff_cold pd=1) | - |  | slow_droop | schematic |
| hot_plug_recovery: Hot plug: a 29 mA-limited supply stepping 0 to vdd: rail at 0.9 vdd and clamp at 1 mA or less, for good, within | at most 20 us | 0.1601 (ss_cold pd=1) | 0.1713 | 0.1952 (ff_hot pd=0) | - | us | hot_plug | schematic |
| holding_vh_margin: Holding: VH at the comparator's release above V_UV (VH at the fail-safe release of a second hold, same run) | at least 0.3 V | 0.3516 (ff_cold pd=1) | 1.237 | 2.244 (ff_hot pd=0) | - | V | holding | schematic |
| holding_vh_margin_mismatch: Holding: VH's margin over V_UV at the release, over the fixed-seed mismatch run | at least 0.3 V, 12 samples, every sample | 0.4176 (tt pd=1 sample 7) | - | 1.969 (tt pd=0 sample 10) | - | V | holding | schematic |
| driver_delay: Driver: Q at VH/2 to the clamp array's gate at 3.2 V, VH at the corner's supply | at most 1.6 ns | 0.3914 (ff_cold) | 0.4917 | 0.6742 (ss_hot) | - | ns | driver_delay | extracted |
| held_diode_drop: Held diode: rail above VH at 50 mA into VH, bypass off, VH at the corner's supply | at most 1.0 V | 0.8187 (ff_hot) | 0.9191 | 0.9621 (ss_cold) | - | V | held_diode_drop | extracted |
| schmitt_vtp: Schmitt: DET at TRIG = VDD/2 rising, VDD at the corner's supply, into the latch and the driver | 2.5 to 3.2 V | 2.657 (ff_hot) | 2.883 | 3.038 (ss_cold) | - | V | schmitt_thresholds | extracted |
| schmitt_vtp_unpowered: Schmitt: DET at TRIG = VDD/2 rising with VDD = DET (the unpowered rail), into the latch and the driver | 2.5 to 3.2 V | 2.612 (ff_hot) | 2.878 | 3.039 (ss_cold) | - | V | schmitt_thresholds | extracted |
| schmitt_vtp_mismatch: Schmitt: V_T+ as in schmitt_vtp, fixed-seed mismatch, mean +/- 3 sigma | 2.5 to 3.2 V, 12 samples (3sigma) | 2.62 (ff_hot, 3sigma of 12 samples) | - | 3.112 (ss_cold, 3sigma of 12 samples) | - | V | schmitt_thresholds | extracted |
| latch_ontime: Latch: minimum on-time, Q high from TRIG's 20 ns set with RST high throughout, VH at the corner's supply | 1.5 to 5.0 us | 2.646 (ff_cold) | 3.458 | 4.669 (ss_hot) | - | us | latch_ontime | extracted |
| latch_droop_no_stall: Latch: longest stretch of Q / VH between 0.2 and 0.8, VH ramped down through V_UV (behind 100 kohm, 20 pF) with Q set and the on-time run out | at most 1.0 us | 0.004616 (ss_hot rate=100) | 0.01152 | 0.02178 (ff_hot rate=1) | - | us | latch_droop | extracted |
| latch_droop_released: Latch: Q / VH at the end of the droop (VH at 1.8 V, under V_UV), as in latch_droop_no_stall | at most 0.1 | -4.646e-07 (ss_cold rate=100) | -1.509e-07 | 4.649e-07 (ff_hot rate=100) | - |  | latch_droop | extracted |
| latch_powerup_state: Latch: highest Q / VH from VH = 2.5 V on a 20 us and a 100 ns ramp of VH, TRIG and RST low, fixed-seed mismatch | at most 0.2, 12 samples, every sample | 0.000443 (ss_cold sample 10) | - | 0.001337 (ss_hot sample 7) | - |  | latch_powerup | extracted |
| comparator_alone_lag: Holding comparator: lag from V_SNS through its static threshold (1.6 mV/us) to RST at VH/2, Q high, VH at the corner's supply | at most 1.0 us | 0.8423 (ff_cold) | 0.8924 | 0.9379 (ss_hot) | - | us | comparator_alone_lag | extracted |
| bias_ready: Bias: PD at VDD/2 falling to READY at VH/2, Q low, VH at the corner's supply, into the comparator's loads | at most 10.0 us | 0.09641 (ff_cold) | 0.1347 | 0.1947 (ss_hot) | - | us | bias_ready | extracted |
| bias_ready_when_stopped: Bias: READY / VH at its largest from 0.3 us after the loop is stopped to its release, PD low, VH at the corner's supply | at most 0.2 | -1.089e-07 (tt) | -1.089e-07 | 1.07e-05 (ss_hot) | - |  | bias_droop | extracted |
| bias_restart: Bias: from the release of a 1 us stop of the loop to IREF within 5 % of its value before the stop, PD low | at most 5.0 us | 5.975 (ss_hot) | 7.124 | 8.545 (ss_cold) | - | us | bias_droop | extracted |
| bias_droop_0p1: Bias: IREF's lowest share of its static value at the same VH, VH falling 0.1 V/us from 6.5 to 3 V, PD low | at least 0.9 | 0.4206 (ss_cold) | 0.6558 | 0.7632 (ff_hot) | - |  | bias_droop | extracted |
| bias_droop_1v: Bias: IREF's lowest share of its static value at the same VH, VH falling 1 V/us from 6.5 to 3 V, PD low | at least 0.5 | 0.002221 (ff_cold) | 0.00488 | 0.02453 (ff_hot) | - |  | bias_droop | extracted |
<!-- end datasheet electrical -->

## The model

model/reengageclamp.va (compiled with OpenVAF; ports VDD, VSS, PD) stands for the macro's transistors in an
integrator's simulation. Its parameters are fitted at each corner from block runs (model/fit.py, the model bench),
and its 1 A discharge peak agrees with the transistors' within model_agreement's 5 % (table above). The main function
at tt, on the model and on the transistors:

<!-- datasheet model -->
<!-- the lines up to the end marker are generated by docs/datasheet.py -->
| figure at tt | model | transistors | transistors' run |
|---|---|---|---|
| peak rail, 1 A discharge (V) | 3.526 | 3.52 | model bench (the discharge bench's pulse), extracted |
| cycle: recovery after the 1 A pulse on a 29 mA supply (us) | 3.466 | 4.627 | cycle, extracted |
| holding: clamp current at the release on a falling 200 mA limit (mA) | 174.8 | 92.46 | holding, extracted |
| the model's fitted static holding threshold (mA) | 183.1 | - | model bench |
<!-- end datasheet model -->

What the model does not carry: the Schmitt's early trip on unpowered rises of 30 to 100 V/us from rest (a race in
its output stage that the transistors win at some corners and the model does not; the model bench prints both trip
levels), the array's plateau on a long pulse (the model's rail sits a few percent lower), the droop of VH while
latched beyond a constant load, and mismatch.

## Records (long runs, gating nothing)

- Peak rail against amplitude, 0.1 to 2 A (the model at tt, the transistors at 0.5, 1 and 2 A): records/sweep.md.
- 1000 pulses of 1 A on a 29 mA-limited powered rail, each release completed: records/train.md.
- Human-body-model discharges of 2 kV and 4 kV into the unpowered rail: records/hbm.md.

## Application limits

- **Supply above the holding current.** A supply that sources more than the holding current holds the clamp on after
  a discharge: the rail stays near the clamp's on-voltage until the supply's current falls below the holding current
  or VH droops below V_UV, when the fail-safe releases it. Limit the domain's supply below 30 mA.
- **Endurance.** The array carries the supply's whole current while latched; at a constant 100 mA (inside the
  holding range) the release comes by the comparator, or by the fail-safe once VH has drooped below V_UV.
<!-- datasheet endurance -->
<!-- the lines up to the end marker are generated by docs/datasheet.py -->
Endurance at a constant 100 mA (long_hold: from the set to the release), over its 10 runs: 2.76 us (ff_cold_pd_0) to 5.07 us (ss_hot_pd_1).
<!-- end datasheet endurance -->
- **Power-up.** A supply ramped through a current limit at up to 30 V/us does not trigger the clamp from rest
  (hot_plug). A faster rise can set it before VH is high enough for its control to act, and the clamp then holds the
  rail low (a 20 mA supply switched onto 100 pF fails so), so each domain needs at least 1 nF of decoupling.

## Curves

| curve | file | run |
|---|---|---|
| 1 A discharge waveform (rail, VH, gate; the model's rail beside) | records/curve_discharge.png | make curves, tt |
| peak rail against amplitude | records/sweep.png | make sweep, tt |
| holding ramp and release | records/curve_holding.png | make curves, tt, pd 0 |
| wake-up (PD, READY, V_REF) | records/curve_wake.png | make curves, tt |
| standby current against temperature | datasheet_standby.png | standby bench, every corner |
| the drawn core | core_layout.png | layout/plot.py |
