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
simulate all six drawn blocks (Schmitt, latch, driver, held diode, comparator, bias) extracted (capacitance); the
detector, reservoir and array are schematic, and the wire loads between the blocks are estimates (signoff/pending,
core_layout). The behavioural model, its fault and the datasheet are not built yet (signoff/pending).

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

Figures from this release's sign-off runs: the whole run of `signoff run signoff/reengageclamp.toml` (CI's command)
for discharge, fast_edge, comparator_dc, comparator_lag, startup and the holding mismatch samples, and one-bench runs
(`signoff sim signoff/reengageclamp.toml BENCH`) for the benches whose fixtures took ngspice's cshunt (release,
cycle, holding, false_trigger, wake, standby); where a figure predates that option it says so. View: the Schmitt,
latch, driver and held diode extracted (capacitance), the comparator, bias, detector, reservoir and array schematic
("extracted core" below means that mix), except the rows marked "drawn core": one-bench runs (`--samples 0`) with
the comparator and the bias extracted as well, after the comparator's last change; the other rows were not rerun
with it. Corners: tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C), ss_hot (4.5 V, 125 C),
ff_cold (5.5 V, -40 C), ff_hot (5.5 V, 125 C), the kit's resistors and capacitors high at ss and low at ff; pd 0 and 1.

| row | limit | figure (bench, view) | state |
|---|---|---|---|
| Discharge peak, 1 A, 10 ns rise | at most 7.5 V | 3.29 (ff_cold) to 3.85 V (ss_hot), discharge, extracted core | met |
| Discharge stretch | at most 6.5 V | 3.85 V worst, discharge | met (stretch) |
| Latched through the discharge (Q / VH at the pulse's end) | at least 0.9 | 1.00 at every corner; lowest VH from the trip 2.03 (ff_cold) to 2.49 V, discharge | met |
| Fast-edge peak, 1 ns rise | at most 9 V | 3.31 (ff_cold) to 3.85 V (ss_hot), fast_edge | met |
| path_ns, DET at V_T+ to 1.05 A (budget 2.5 ns) | | 2.31 (ff_hot) to 4.35 ns (ss_hot), discharge; 0.65 to 2.71 ns, fast_edge | budget missed, printed |
| Release: clamp current 10 to 40 us after the pulse | at most 1 mA | 0.0026 mA worst (ss_hot), release | met |
| Release: lowest rail | at least 4.5 V | 5.50 V, release | met |
| Powered peak | at most 10.5 V | 9.40 (ff_cold) to 9.71 V (ss_hot), release | met |
| VH on the powered pulse | at most 6.5 V | 8.41 to 8.85 V, release | missed, pending |
| Largest gate-oxide voltage on the powered pulse | at most 6.5 V | VH domain 8.56 to 9.66 V, rail domain 9.34 to 9.66 V, release (whole run, before cshunt) | missed, pending |
| Holding current | 40 to 150 mA | 65.8 (ss_hot, pd 1) to 92.4 mA (ff_cold, pd 1), holding, drawn core (five INA units at tt and ff_cold, six at ss_hot, ss_cold, ff_hot); Q held 6 us after the set, no retrigger, every corner (schematic comparator before: 87.0 to 121.8 mA) | met |
| Holding current, 12-sample mismatch at tt | 40 to 150 mA | pd 0: 78.3 to 128.4 mA (mean 109.1, sigma 14.3); pd 1: 75.0 to 125.3 mA (mean 105.9, sigma 14.6), holding (whole run, before cshunt) | met |
| Holding mismatch at ss_hot and ff_cold, mean +/- 3 sigma | 40 to 150 mA | ss_hot 47.9 to 125.4 mA; ff_cold about 185 mA high (12 samples each, one-bench runs on the schematic comparator) | ss_hot met; ff_cold missed, pending |
| VH's margin over V_UV at the holding release | at least 0.3 V | 0.929 (ss_cold, pd 1) to 2.32 V, holding, drawn core; 1.005 V least in the tt mismatch run (schematic comparator) | met |
| Long hold, then a 20 mA supply: recovery | at most 10 us | 0 us at every corner (released before the step; the fail-safe's endurance at 100 mA 23 to 37 us), long_hold, schematic core before the layout | met |
| Hot plug, 29 mA supply stepping to vdd | at most 20 us | 0.14 to 0.17 us, hot_plug (ss_hot, ff_hot extracted Schmitt; every corner on the schematic) | met |
| No false trigger | at most 1 mA | 0.41 mA worst (ss_cold), false_trigger | met |
| Standby, PD low / high, 5 V, tt | 3 / 0.3 uA | 1.408 / 0.021 uA, standby | met |
| Stretch: PD high at 125 C | at most 1 uA | 1.72 uA, standby | missed (stretch: the array's leakage) |
| Wake-up | at most 20 us | 6.77 us at tt (V_REF settling; READY 0.067 us, RST 0.45 us), wake, drawn core; 2.17 (ss_hot) to 3.21 us (ff_cold) with the schematic comparator and bias | met |
| Main function at tt / every corner | at most 10 us | 4.20 / 4.17 us (tt, pd 0 / 1); 4.14 to 4.55 us at the ss corners, cycle (the ff corners 3.14 us and up in the whole run before the cshunt option; their one-bench runs unfinished at this release) | met |
| Bias start-up | at least 0.9 | 1.000 at tt, startup, drawn core; 0.9991 (ss_cold) to 1.000 with the schematic bias | met |
| Comparator lag, 1.6 mV/us ramp | at most 1 us | 0.831 (tt) and 0.947 us (ss_cold), comparator_lag, drawn core (six INA units; threshold read 0.2 us before the edge); 0.08 (ff_cold) to 0.84 us (ss_cold) on the schematic before, with the edge reading | met |
| Comparator never between the rails; VH current | mid_us at most 1 us; 4 uA | tt: 0.0026 us, 2.69 uA, trips -0.5 / +0.75 mV (six INA units); ff_hot: 0.0024 us, 3.87 uA, trips -1.5 / -0.25 mV (five units), comparator_dc, drawn core; other corners not rerun | met at tt and ff_hot |
| Model agreement | at most 5 % | the model is not built | pending |

The drawn core's own sign-off (`signoff run signoff/core.toml`, every block extracted): DRC zero and LVS matched for all
six blocks; driver_delay 0.39 to 0.67 ns (at most 1.6), held_diode_drop 0.82 to 0.96 V (at most 1.0), schmitt_vtp and
schmitt_vtp_unpowered 2.61 to 3.04 V (2.5 to 3.2), latch_ontime 2.31 to 4.08 us (1.5 to 5), bias_ready 0.047 to
0.094 us (at most 10), comparator_alone_lag 0.813 (ff_cold) to 0.872 us (ss_hot) (at most 1), all met. The planted
faults (driver_via_dropped in the layout, array_digit_dropped in the array) are caught.

![The drawn core](docs/core_layout.png)

(docs/core_layout.png, made by `make layout-png` from build/gds.)

The design review's findings and the second review's cases, each with its run and state, are in docs/review.md;
each design failure met, with its cause and fix, in docs/design-notes.md.

## Tools this project needs

- `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` or `SIGNOFF FAIL` is not. This release ends `SIGNOFF OPEN` (not signed off): everything that
  fails stands in signoff/pending, and CI prints that list.
- ngspice 45, the SKY130 kit under $PDK_ROOT (sky130A), Python 3 with numpy, scipy, matplotlib and pytest (installed
  into build/venv by `make venv`).

## Commands

    make cycle    # the main job: the whole macro through a 1 A pulse on a 29 mA-limited rail at tt, pd 0 and 1
    make test     # the tests: pytest, the whole sign-off run, the drawn core's sign-off, then signoff/pending
    make gds      # the core's drawn blocks into build/gds/{cell}.gds (layout/core.py, gdstk in build/venv)
    make core     # the drawn core's sign-off: DRC, LVS, extraction and each drawn block's row (signoff/core.toml)
    make layout-png  # docs/core_layout.png: every drawn block of the core at one scale (layout/plot.py)

`make bench BENCH=holding CORNER=ss_cold` runs one bench at one corner. `.ci/run` installs what the project uses and
runs `make test`. The whole sign-off now runs ~80 holding runs (the tt, ss_hot and ff_cold mismatch rows) and the
  100 us long-hold bench: on 8 cores it takes about an hour, over the 30 minutes aimed at (not yet cut).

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
  side, all with dummies). All six blocks are drawn and signed off in signoff/core.toml (one block row each, extracted, every
  corner; the planted layout fault driver_via_dropped is caught by LVS); layout/held_extraction.py gives the held
  diode's extraction the schematic's rs_int=0.
  layout/plot.py draws docs/core_layout.png (generated).
- signoff/: the configuration, the locked limits copy (never edited) and the pending list.
- tests/: pytest on the project's measurement code (sizing scripts, the oxide-stress reader gate_stress.py, the
  held diode's extraction); tests/cases/ (project-written inputs), tests/faults/ (the planted faults' patches).
- docs/: design notes and the review table.
