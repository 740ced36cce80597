# reengageclamp

An active 5 V rail ESD clamp hard macro on SKY130 (g5v0d10v5 devices throughout). An RC detector sees a fast rise
of the rail and sets a latch; the latch drives a 5 mm NMOS array through a tapered driver, and the clamp stays on
through the whole discharge until its own current, read on a 1:1000 sense finger, falls below a holding current of
40 to 150 mA. A current-limited powered rail (under 30 mA) therefore cannot hold it on. The control runs from a held
node VH, a 20 pF MIM reservoir charged from the rail through an n+/p-well diode, because the latched clamp pulls a
current-limited rail to tens of millivolts. Ports: VDD, VSS, PD (high = sleep).

This release: the whole macro in transistors with the review's repairs (a fail-safe release below V_UV, the Schmitt's
trip on DET, a comparator whose output never rests between the rails, separate matched units), and every block of
the core drawn with gdstk (layout/core.py) and signed off on its own (signoff/core.toml: DRC clean in the kit's
KLayout deck and Magic's full rules, LVS matched, one row a block at every corner, extracted). The system benches
simulate the Schmitt, latch, driver and held diode extracted (capacitance); the comparator and the bias are drawn but
still simulated from their schematics (signoff/pending, core_layout), and the detector, reservoir and array are
schematic. The behavioural model, its fault and the datasheet are not built yet (signoff/pending).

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

Every figure is from the schematic (no block is drawn), with estimated wire loads, from the last whole sign-off run
(`signoff run signoff/reengageclamp.toml`); the bench and corner are named beside each. Corners: tt (5.0 V, 27 C),
ss_cold (4.5 V, -40 C), ss_hot (4.5 V, 125 C), ff_cold (5.5 V, -40 C), ff_hot (5.5 V, 125 C), with the kit's
resistor and capacitor corners high at ss and low at ff. pd = 0 and 1 gave the same figures to the digits shown
unless both are given.

| row | limit | figure (bench, corner) | state |
|---|---|---|---|
| Discharge peak, 1 A, 10 ns rise | at most 7.5 V | 3.51 (tt), 3.49 (ss_cold), 3.84 (ss_hot), 4.60 (ff_cold), 3.57 V (ff_hot), discharge | met |
| Discharge plateau current | 1 A or more | 1.12 A (tt), 1.11 to 1.19 A over corners, discharge | met |
| Fast-edge peak, 1 A, 1 ns rise | at most 9 V | 3.51 (tt) to 4.57 V (ff_cold), fast_edge | met |
| path_ns, DET at V_T+ to 1.05 A, 10 ns rise | 2.5 ns budget | 3.31 (tt), 3.49 (ss_cold), 4.31 (ss_hot), 1.27 (ff_cold), 2.61 ns (ff_hot), discharge | budget missed (peaks far inside the row) |
| path_ns, 1 ns rise | | 1.92 (tt), 1.49 (ss_cold), 3.15 (ss_hot), 1.06 (ff_cold), 2.44 ns (ff_hot), fast_edge | printed |
| Release: clamp current 10 to 40 us after the pulse | at most 1 mA | 0.0015 (tt) to 0.0068 mA (ff_hot), release | met |
| Release: lowest rail | at least 4.5 V | 5.50 V at every corner, release | met |
| Powered peak, 1 ns pulse on 5.5 V | at most 10.5 V | 8.27 (tt) to 8.53 V (ss_hot), release | met |
| VH on the powered pulse (powered_vh_max) | at most 6.5 V | 7.29 (tt) to 7.64 V (ss_hot), release | missed, pending |
| Largest core gate on the powered pulse (powered_gate_max) | at most 6.5 V | 7.29 (tt) to 7.64 V (ss_hot; TRIG reaches 7.34 V), release | missed, pending |
| Holding current | 40 to 150 mA | tt 78.7 / 70.0 (pd 0 / 1); ss_cold 62.5 / 56.5; ss_hot 59.2 / 51.8; ff_cold 96.6 / 92.4; ff_hot 90.6 / 79.9 mA, holding | met |
| Holding current, 12-sample mismatch at tt | 40 to 150 mA | pd 0: 50.6 to 108.0 mA (mean 74.7, sigma 19.2); pd 1: 44.1 to 98.4 mA (mean 66.9, sigma 18.6), holding | met |
| Latched 6 us after the set at 200 mA | Q high | at every corner and pd, holding | met |
| Retriggers after the release | 0 | 0 at every corner and pd, holding | met |
| No false trigger | at most 1 mA | 0.13 (ff_hot) to 0.43 mA (ss_cold), false_trigger | met |
| Standby, PD low, 5 V | at most 3 uA | 1.40 uA (tt), standby | met |
| Standby, PD high, 5 V | at most 0.3 uA | 0.021 uA (tt), standby | met |
| Stretch: PD high at 125 C | at most 1 uA | 1.71 uA (tt process, 125 C), standby | missed (stretch: the array's leakage) |
| Wake-up, PD falling to a valid comparator | at most 20 us | 3.09 (tt), 3.01 (ss_cold) to 3.31 us (ss_hot), wake | met |
| Main function at typical | at most 10 us | 3.86 / 3.89 us (pd 0 / 1, tt), cycle | met |
| Main function at every corner | at most 10 us | 2.99 (ff_cold) to 4.23 us (ss_cold), cycle | met |
| Bias start-up | at least 0.9 | 0.999 (ss_cold) to 1.000, startup | met |
| Comparator lag on the 1.6 mV/us ramp | at most 1 us | 0.53 (tt), 0.42 (ff_cold) to 0.71 us (ss_cold), comparator_lag (block bench) | met |
| Model agreement | at most 5 % | not measured: the model is not built | pending |
| Stretch: discharge peak at most 6.5 V | at most 6.5 V | 4.60 V worst (discharge, ff_cold); the sign-off command leaves this stretch row unmeasured because the discharge deck has no {vdd} (its rail is unpowered) | printed as not measured |

The design review's findings and the second review's cases, each with its run and state, are in docs/review.md;
each design failure met, with its cause and fix, in docs/design-notes.md.

## Tools this project needs

- `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` or `SIGNOFF FAIL` is not. This release ends `SIGNOFF OPEN` (not signed off): everything that
  fails stands in signoff/pending (the powered VH and gate voltages, the model), and CI prints that list.
- ngspice 45, the SKY130 kit under $PDK_ROOT (sky130A), Python 3 with numpy, scipy, matplotlib and pytest (installed
  into build/venv by `make venv`).

## Commands

    make cycle    # the main job: the whole macro through a 1 A pulse on a 29 mA-limited rail at tt, pd 0 and 1
    make test     # the tests: pytest, the whole sign-off run, the drawn core's sign-off, then signoff/pending
    make gds      # the core's drawn blocks into build/gds/{cell}.gds (layout/core.py, gdstk in build/venv)
    make core     # the drawn core's sign-off: DRC, LVS, extraction and each drawn block's row (signoff/core.toml)
    make layout-png  # docs/core_layout.png: every drawn block of the core at one scale (layout/plot.py)

`make bench BENCH=holding CORNER=ss_cold` runs one bench at one corner. `.ci/run` installs what the project uses and
runs `make test`; on 8 cores the sign-off part took 570 s of simulation and the whole CI run about 13 minutes.

## Files

- cells/: one hand-written subcircuit a block, the reason for each size beside its device: rc_detector, schmitt,
  sr_latch, driver, hold_comparator, bias, held_diode, reservoir, clamp_array; core.spice (the part to be drawn,
  with its wire loads) and reengageclamp.spice (the top level) above them.
- benches/: plain ngspice decks (discharge, fast_edge, release, holding, false_trigger, standby, wake, cycle,
  startup), their fixtures (the 60 V pulse source and 50 ohm line, the current-limited supply, the powered and stiff
  rails) and block benches under benches/blocks/ (comparator_lag and comparator_dc are judged by the sign-off;
  driver_delay and held_diode_drop are the drawn blocks' rows in signoff/core.toml; schmitt_thresholds,
  comparator_threshold, latch_ontime and path_discharge are sizing benches that CI does not run).
- sizing/: the gm/ID, inverter-delay and mismatch table scripts, the holding threshold's mismatch apportioning
  (apportion.py), and their generated tables (sizing/tables/).
- layout/core.py: the core's blocks drawn as rectangles with gdstk, with its device helpers (5 V MOS, tap rings,
  MIM, res_high_po legs, the n+/p-well diode in deep n-well, the vertical PNP) and its matched groups in guard
  rings (diff_pair common-centroid, mirror interdigitated, ratio_group for the 1:8, res_group for R1 and R2 side by
  side, all with dummies). Drawn so far: driver and held_diode, signed off in signoff/core.toml (block rows
  driver_delay and held_diode_drop, extracted, every corner; the planted fault driver_via_dropped, caught by LVS).
  layout/plot.py draws docs/core_layout.png (generated).
- signoff/: the configuration, the locked limits copy (never edited) and the pending list.
- tests/: pytest on the sizing scripts' measurement code.
- docs/: design notes and the review table.
