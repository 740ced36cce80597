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
40 mA or more at every corner; under mismatch this is met at tt and ss_hot and not met at ff_cold (signoff/pending). A supply that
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
  The gate falls and the rail recovers at the supply's limit into its capacitance; a re-arm window shunts the
  detector so that the recovery does not retrigger.
- **Fail-safe release.** If VH droops below V_UV (the least VH at which bias and comparator are valid) while latched,
  the latch is released whatever the comparator says, once the on-time has run out and never while TRIG is high.
- **PD and wake.** PD high: bias and comparator draw nothing; the clamp still triggers and, once latched, wakes its
  own bias (EN = !PD or Q) before the on-time runs out. PD low: the bias runs, and READY tells the comparator that
  its reference is valid (wake_up).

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
<!-- end datasheet electrical -->

## The model

model/reengageclamp.va (compiled with OpenVAF; ports VDD, VSS, PD) stands for the macro's transistors in an
integrator's simulation. Its parameters are fitted at each corner from block runs (model/fit.py, the model bench),
and its 1 A discharge peak agrees with the transistors' within model_agreement's 5 % (table above). The main function
at tt, on the model and on the transistors:

<!-- datasheet model -->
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
