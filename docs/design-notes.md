# reengageclamp: design notes

Each design failure met while building the macro, with its cause and its fix (or why it stays open). Figures are
from the schematic (no block is drawn yet); each names its bench and corner.

## Sizing scripts

- **m= on an instance of the kit's device subcircuit is dropped.** ngspice ignored m on an instance of these
  subcircuits, so a load of h inverters read as one. Fix: the delay deck writes the fan-out loads as separate
  copies (sizing/delay.py).
- **Very wide single devices leave the kit's bins.** The kit's bins end at W = 1000 um. Fix: the delay deck's
  loads are copies of a 100 um inverter, and the clamp array is 5 um fingers.
- **A false gm/ID rise at very low Vgs.** The nfet at L of 2 um and more shows an unphysical rise of gm/ID below
  about 0.2 V, at sub-pA currents. Fix: sizes are read on the branch below the weak-inversion peak only
  (sizing/gmid.py `width`), and the build checks the kit's gm against the sweep's own slope where the current is
  well above leakage.
- **Two ways to read a stage.** A stage inside an equal-ratio chain and a stage into a plain capacitor have
  different input edges and Miller loads; the delay table keeps them as separate fan-out and fixed-load rows, and a
  chain reads its inner stages from the first and its last from the second.

## Simulation

- **A coarse print step stalled the transient.** With `tran 2n 80u 0 10n` the powered benches crawled at the rail's
  ~0.7 V point of the power-up ramp (33,000 accepted and 11,000 rejected points in 5 us; a cycle run passed
  18 minutes). The same deck with a 0.1 ns print step runs the whole 80 us in ~20 s, and a deck with no pulse
  source stalled the same way, so the stall is the macro's power-up under ngspice's step control; its mechanism was
  not traced further (the print step sets ngspice's first steps). Fix: every bench uses a 0.1 ns print step with a
  largest step.
- **The kit's n+/p-well diode gave a false standby current.** In a plain .op the held diode block read -6 to -10 uA (current
  out of its VDD pin) at 5 V with its two ends at the same voltage; standby at tt read -2.5 uA with PD high. Cause: the
  kit's diode_pw2nd_05v5 carries rs = 981e-12 divided by its area, ~4e-11 ohm for 25 um2; its 2.5e10 S in the
  matrix leaves rounding errors of microamps in the currents at 5 V. Fix: rs_int = 0 on the instance, as the kit's
  own ESD variant of the same diode sets it. Standby at tt then reads 1.40 uA (PD low) and 0.021 uA (PD high).
- **The power-up stalled at ff_hot.** With the second round's bias and comparator and the drawn latch, every bench
  that powers the macro up (release, holding, cycle, long_hold, false_trigger, wake; hot_plug too) stopped at
  ff_hot 0.37 us into the supply's ramp ("timestep too small", the rail at 0.10 V; the nodes named were the latch's
  on-time NOR stack, PD's pin and the sources' branches), at one pd or both, on the schematic as well as extracted.
  No print step (0.1 or 0.2 ns), largest step, truncation tolerance (trtol 0.5 to 3), gmin, method or node shunt
  resistance (rshunt) cured it for both pd; ngspice's cshunt of 1e-16 to 1e-14 F (a capacitor from every node to
  ground) did. Fix: `.option cshunt=1e-15` in the powered and stiff fixtures and the hot-plug deck; 1 fF is under the
  wiring of any node of the drawn core.
- **The whole sign-off took an hour.** CI's `signoff run` took ~4060 s on 8 cores, against the 30 minutes aimed at:
  82 holding runs (the tt, ss_hot and ff_cold mismatch rows), long_hold, release and cycle. A time point costs ~1.5
  ms (279 MOS instances; a plain run at tt), and ngspice keeps one largest step for a whole run, so the 1 ns that
  the latched phases need held through the idle ones: the holding deck at tt took 99,500 points, 40,000 of them in
  the 40 us before the pulse and 36,000 in the second phase, while VH drooped from ~6 V to V_UV at the core's own
  ~0.09 V/us. Fixes: the powered benches (holding, release, cycle, long_hold) ramp the supply's set point in 5 us
  and pulse at 15 us (20 and 40 us before; the bias wakes in 3.3 us at most); in the holding deck's second phase a
  bench sink draws 12 uA from VH while VH is above ~4.1 V, and the last 0.9 V or more down to V_UV droops at the
  core's own rate; the corner mismatch rows of the holding current leave the second phase out (vuv_phase = 0); the
  discharge fixture takes a 0.1 ns largest step in place of the print step's 20 ps, false_trigger 10 ns in place of
  2 ns. Before and after (sign-off runs, schematic comparator and bias): holding at tt 107.29 / 104.19 mA against
  107.62 / 104.90 (pd 0 / 1), vh_margin_v 2.032 / 1.209 against 2.031 / 1.201 V, the same phase-1 figures with the
  second phase left out; cycle at tt recover_us 4.2038 / 4.1685 against 4.2039 / 4.1683 us; release at tt
  iclamp_late_ma 0.00148 against 0.00147; false_trigger at ff_hot 0.13922 / 0.13640 against 0.13927 / 0.13644 mA;
  discharge at tt (plain runs) peak 3.5141 V both, path_ns 3.43 against 3.41 ns, vh_min_v 2.18 against 2.21 V. The
  holding deck at tt now takes 60,000 points (plain run).
- **A fast droop of VH carried it past the fail-safe (open).** In a plain run of the holding deck at tt, pd 0, with
  the bench sink left on below 4.1 V (12 uA throughout the second phase: VH falling at ~0.5 V/us, against the core's
  own ~0.09 V/us), the fail-safe never released: VH passed V_UV (2.65 V) and settled at 1.33 V with the clamp still
  carrying 200 mA. Why the release did not come on the way down, what feeds VH at 1.33 V against the sink, and the
  largest droop rate the fail-safe follows were not traced. The core's own droop releases (holding; long_hold at
  every corner, pd 0 and 1), and the bench's sink is off below 4.0 V so that the release is read at that droop.
- **.meas results were not vectors in the control block.** Netlist `.meas` lines ran after the control block's
  `run`, so the control block's arithmetic found no vector. Fix: every bench measures inside its control block.

## Sign-off time

The spec check (`signoff run signoff/reengageclamp.toml`) spent ~17,100 CPU seconds in simulation on the last
clean-clone CI run, 8664 of them in holding's 82 runs and 3499 in long_hold's 10. ngspice keeps one largest step for
a whole run, so the 1 ns that the latched phases need held through every idle stretch too.

- **The largest step by phase.** holding, long_hold, cycle, release and hot_plug now pause the transient (stop,
  resume) where the largest step changes. With no tmax given, ngspice's largest step is the print step (1 ns, the
  old tmax) or, with nostepsizelimit set, a fiftieth of the run; the step inside that bound is the solver's own
  truncation control (the sign-off's reltol = 1e-3, gear). 1 ns stays from 14 us (1 us before the pulse) through
  the set, the minimum on-time, the holding ramp, 2 us past each release (the rail's rise, where a retrigger would
  start), holding's whole second phase (the second set, the droop and the fail-safe's release), long_hold's whole
  hold and its step to 20 mA with 2 us after it, and hot_plug's first 3 us. The coarse stretches are the power-up
  to 14 us and, with the clamp off (Q / VH and the gate / VH under 0.1; Q and the gate under 0.3 V in cycle and
  release), the rest; a set inside one (Q / VH above 0.5) ends it, and a clamp that never releases runs at 1 ns to
  the end. No phase is shorter and no limit, circuit or sample count moved. Time points per run (plain runs, tt,
  pd 0): holding 58,000 to 39,100; long_hold at least 145,000 (1 ns throughout) to 15,100 (pd 1, the fail-safe's
  release: 38,900); cycle at least 55,000 to 7,400; release at least 40,000 saved points to 6,300; hot_plug at
  least 41,000 to 3,100.
- **The power-up at the coarse step.** The old note above (a coarse print step stalled the power-up) was a 2 ns
  print step under a 10 ns tmax. The power-up with no tmax at all (print step 1 ns, nostepsizelimit) took 150 to
  450 points to 14 us, and none stalled: every corner at pd 0 and 1 on the holding deck and at release's 5.5 V, and
  the fixed-seed samples 1 to 12 of the tt, ss_hot and ff_cold rows at pd 0 and 1 (72 power-ups; plain runs of the
  sign-off's decks to 14 us). The state at 14 us agreed with the 1 ns power-up's: VH to 1 uV, VREF to 10 uV
  (holding deck, every corner, pd 0 and 1).
- **A coarse last microsecond left the final average without points.** long_hold's first coarse run to the end
  failed its `meas avg` over 144 to 145 us ("out of interval"): the solver stepped over the window. Fix: a PWL corner
  that changes no value at the window's start (long_hold 144 us, cycle 54 us, hot_plug 40 us) puts time points
  inside it.
- **The readings' own resolution.** holding's ihold_ma is read at one time point next to the array gate's ~0.4 ns
  collapse, and its VH readings on a reservoir that moves ~0.3 V within ~0.1 us there, so any change of the solver's
  time points moves them, with nothing else changed. The old deck with only the two PWL corners (14 and 34.5 us)
  added read ihold_ma -0.13 mA at tt, pd 0 (77.913 to 77.784), -0.56 mA in sample 1 (80.040 to 79.482) and +0.49
  mA at ss_hot, pd 1 (60.862 to 61.352); the old deck with a 1 ns print step alone -0.11 and -0.62 mA; vh_margin_v
  moved by up to 10 mV and vuv_v by up to 7 mV in these runs (plain runs of the sign-off's decks). Differences of
  that size are the bench's resolution, not a change of what it measures.
- **Before and after** (`signoff sim`, -j 2, this branch's schematic comparator and bias, the drawn blocks
  extracted; CPU seconds are the user time of the whole command on the shared machine, before / after):

  | bench, corner | CPU (s) | figures, pd 0 before / after; pd 1 before / after |
  |---|---|---|
  | holding, tt, nominal and the first 3 samples (14 runs) | 1586 / 995 | nominal: ihold_ma 77.913 / 77.780, 76.320 / 76.018; vh_margin_v 1.0142 / 1.0110, 1.0806 / 1.0863; vuv_v 3.7192 / 3.7244, 2.6719 / 2.6698; samples 1 to 3, pd 0: ihold_ma 80.040 / 79.190, 76.900 / 76.925, 65.715 / 65.714; vh_margin_v 0.8931 / 0.9069, 1.0147 / 1.0111, 0.7842 / 0.7917; pd 1: ihold_ma 76.903 / 76.794, 75.360 / 75.336, 63.193 / 63.311; vh_margin_v 1.0028 / 1.0104, 1.1210 / 1.1092, 0.8882 / 0.8867; q_held_6us 1 and retriggers 0 in all |
  | holding, ss_cold | 407 / 308 | ihold_ma 67.434 / 66.805, 64.463 / 64.396; vh_margin_v 1.2888 / 1.2957, 0.8090 / 0.8185; vuv_v 3.3521 / 3.3544, 3.0999 / 3.0910 |
  | long_hold, tt | 722 / 114 | recover_us 0 / 0, 0 / 0; endurance_us 3.1034 / 3.1034, 32.399 / 32.397; sets_after 0 |
  | long_hold, ss_cold | 735 / 111 | recover_us 0 / 0, 0 / 0; endurance_us 3.2244 / 3.2255, 30.853 / 30.920; sets_after 0 |
  | cycle, tt | 242 / 41 | recover_us 4.2075 / 4.2069, 4.1677 / 4.1677; peak_v 9.1772 / 9.1770, 9.1789 / 9.1795 |
  | cycle, ss_cold | 237 / 43 | recover_us 4.5380 / 4.5378, 4.4777 / 4.4779; peak_v 8.7208 / 8.7199, 8.7204 / 8.7158 |
  | release, tt | 238 / 43 | iclamp_late_ma 0.00144 / 0.00144, 6.09e-5 / 5.89e-5; vrail_late_min_v 5.5 all; vh_max_v 8.5726 / 8.5738, 8.5755 / 8.5744; gate_max_v 9.5317 / 9.5327, 9.5335 / 9.5330 |
  | release, ss_cold | 229 / 42 | iclamp_late_ma 0.0012 / 0.0012, 2.96e-5 / 2.87e-5; vrail_late_min_v 5.5 all; vh_max_v 8.5485 / 8.5511, 8.5510 / 8.5536; gate_max_v 9.5504 / 9.5521, 9.5529 / 9.5545 |
  | hot_plug, tt | 175 / 19 | plug_us 0.17698 / 0.17696, 0.15958 / 0.15926; sets 0; iclamp_max_ma 1.5508 / 1.5474, 1.5510 / 1.5511 |
  | hot_plug, ss_cold | 170 / 20 | plug_us 0.16115 / 0.16115, 0.15964 / 0.15964; sets 0; iclamp_max_ma 2.0329 / 2.0330, 2.0258 / 2.0258 |

  Per figure against its resolution: holding's ihold_ma moved by 0.85 mA at most (sample 1, pd 0) and 0.63 mA at
  ss_cold, pd 0, the size that the two PWL corners alone gave in the same sample (0.56 mA) and at ss_hot (0.49 mA);
  vh_margin_v by 14 mV at most, every sample far above the 0.3 V row; q_held_6us, retriggers, long_hold's and
  hot_plug's recover_us and sets, and cycle's recover_us (1 ns resolution) agree. long_hold's fail-safe endurance at
  ss_cold, pd 1 moved by 0.07 us of a 31 us droop (~6 mV of VH; no row reads it). release's pd 1 iclamp_late_ma is
  the released clamp's tens of nanoamps, settling through the window and now read on fewer points (3 % lower, 1e-4
  of its bar); peak_v, vh_max_v and gate_max_v are maxima on the 1 ns pulse, within 3 mV. hot_plug's iclamp_max_ma
  (not a row) moved 0.2 % at tt, pd 0: the peak of a 0.2 us edge sampled at 1 ns points from a different first
  step. The new decks at ss_hot, ff_cold and ff_hot (plain runs, pd 0 and 1) gave release_current 0.006771961 mA
  at ff_hot, pd 0 (CI's 0.006771951), cycle 3.1538 us at ff_hot, pd 0 (CI's least, 3.1538), holding's
  vh_margin_v 0.5360 V at ff_hot, pd 0 (CI's least, 0.5410) and ihold_ma 81.359 at ff_cold, pd 1 (CI's most,
  81.358).
- **The ff_cold mismatch row's first phase, samples 1 to 12, pd 0** (plain runs of the sign-off's decks, vuv_phase
  = 0, old deck / new deck; 78 to 85 s / 25 to 47 s each): every sample reads the same way in both. Sample 2 never
  resets (ihold_ma 0 in both), samples 5 and 6 release at the end of the minimum on-time at 202.2 / 202.2 and
  204.61 / 204.50 mA (q_held_6us ~0 in both), the other nine read 47.7 to 118.3 mA with tqfall equal to 10 ps,
  retriggers 0 everywhere. ihold_ma moved by 1.40 mA at most (sample 9: 49.139 / 47.735) and vh_at_release by 25
  mV; the old deck with only the two PWL corners added read sample 9 at 47.373 mA (-1.77) and sample 3 at 69.741
  (69.751 / 70.996 new). At ff_cold the reading's resolution is thus ~2 mA: the last point with the gate still at
  0.99 VH falls at a different place on the gate's sag before its collapse. The reading would resolve better if
  taken at a fixed lead before the gate's crossing (interpolated), in the holding bench; not changed here.
- **Estimate for the whole spec check** (scaling CI's per-bench sums by this table's CPU ratios; holding by its tt
  mix of full and first-phase runs): holding ~5400 s, long_hold ~540, cycle ~200, release ~210, hot_plug ~100, the
  unchanged benches ~1760: ~8200 CPU seconds against ~17,100. Not measured: the whole `signoff run`, and the ss_hot
  and ff_cold mismatch rows of the holding current through the sign-off (ff_cold's first 12 samples at pd 0 as
  plain runs above; pd 1 and ss_hot not run).

## Blocks

- **Schmitt leak at the hot corners.** At 125 C with VDD = DET at 0.5 to 1 V, the sense PMOS's off-current lifted
  Y1 to ~0.4 V before its pull-down woke, and Z's pull-down alone then let TRIG follow VDD (0.5 V at ss_hot). Fix:
  a second pull-down in series with its gate on DET, and a stronger always-on pull-up of Z (W/L 1/1 in place of
  0.42/4, which lost to the leakage).
- **Latch reset fight.** A slow, half-high end-of-on-time signal (the NOR of the timer and TRIG) let the reset
  stack fight the latch's PMOS to a standstill with Q at 4.1 V and the timer held at 1.1 V. Fix: two squaring
  inverters, so the reset stack's second gate is at VH once the time is up.
- **VH limiter stack wired with each gate on its source.** The limiter's six PMOS had their gates on their own
  sources: six off devices, no limiter at all. Fix: each is diode-connected (source and n-well up, gate and drain
  down).
- **VH limiter cannot clamp at 6.5 V (open).** A passive diode-connected stack moves about 84 mV a decade a device:
  with six devices the 1 V between 5.5 V (10 nA budget) and 6.5 V is only two decades, so G reaches 80 mV at
  6.5 V (tt, 27 C) and the shunt wakes above ~9 V. The stack itself is over its budget at 5.5 V (18 nA at 27 C). The
  release bench reads VH up to 7.3 V at tt and 7.6 V at ss_hot (powered_vh_max, pending). The way to it is a pass
  device between the rail and VH (and the Schmitt's supply) that cuts off near 6 V, so the limiter sees microamps
  and not the whole bypass and diode current; not built yet.
- **Bias start-up kick too short.** With 0.13 pF on the start-up node and a discharge at 4x the loop current,
  the kick ended within 40 ns of EN rising; at ss_cold the loop then fell back to ~5 nA for microseconds, and in the
  holding bench at pd = 1 the comparator's reference stood near zero after the set. The clamp then released late or
  (in one run) not at all. Fix: 0.5 pF and a 1x discharge: the least IREF over 0.5 to 15 us after a start is now
  137.5 nA of 137.8 nA settled at ss_cold, against 4.7 nA before (startup bench's fast-ramp copy, a local variant
  printing the minimum).

- **A latched latch flipped in one solver step.** In one mismatch sample at tt the clamp released at 200 mA, 3 us
  after the set, with the comparator's reset request and the end-of-on-time signal both low. Cause: a 10 ns largest
  step; in one 4 ns step the solver moved the latch to its other stable state while the on-time NOR's output crossed
  its squaring inverter's threshold. The same sample with a 1 ns largest step holds, and releases at 67 mA. Fix: the
  benches with a latched phase (holding, release, cycle) use a 1 ns largest step.
- **Sense ratio.** The array was first 1100 fingers (1:1100); it is now the plan's 5 mm of 1000 fingers against the
  one sense finger (1:1000), with R2 lengthened from 48 to 53 um so that the holding threshold stays where it was.
- **Comparator's last stage rested between the rails (C3).** In the comparator_lag block bench at ff_hot, after the
  bias's start-up overshoot (V_REF 17.7 mV at 1 us against 8.8 mV settled), O2 rested at 2 to 3 V for tens of
  microseconds with RST high and ~45 uA of crowbar current. Cause: the last stage's positive feedback (MPF through
  MPFS, 2 units into O2) regenerated only while O2 crossed INA's threshold; once it was fully on, O2 was a plain
  gain stage with ~1 mV of input span between the rails, and any input inside that span (in "below", 1 to 2 mV
  above the release trip) left O2 mid-rail with INA's PMOS (0.42/2) and NMOS both on. The DC staircase bench
  (comparator_dc, tt, first cut) shows it: trips at -0.5 mV ("below") and +1.5 mV ("hold"), and the comparator's VH
  current settled at 3.3, 7.1 and 14.2 uA on the three steps below the return trip (1.9 uA elsewhere). Fix: the
  hysteresis moved to the input and to the return only: while the output says "below", MPH adds a quarter unit
  into R2 (V_REF up ~1.5 mV); in "hold" it is off, so the release trip is V_REF (V4). That step is larger than the
  input span over which O2 moves, so the decision regenerates through the whole analog chain and O2B cannot rest
  mid-rail; INA's pull-up is starved to one unit (MPIS), so wherever O2 rests it draws 0.11 uA at most, and INB has
  L = 4 um for the slow O2B edge; MPCL holds O2B high while not READY. comparator_dc now (schematic, every corner):
  mid_us 0 to 0.003 us, ivh_max_ua 1.45 (ss_cold) to 3.07 uA (ff_hot), the plain boosted current; trip_below_mv
  -0.25 (ff_cold) to -1.5 mV (ss_cold, ss_hot), trip_hold_mv +0.25 (ss_cold) to +1.75 mV (ff_hot): the return sits
  1.5 to 2.5 mV above the release trip at every corner (0.25 mV steps). (Since the drawing: MPH an eighth unit and INA's
  pull-up five units, for the return to "hold" after a set; see Layout, the holding comparator.)
- **A degenerated mirror load with a large pair: -4.5 mV of built-in offset.** A 32/8 load on 0.4 to 0.6 Mohm of
  degeneration (to make its share ~1/6 of a device's offset) put DA 0.4 V above O1's balance (MND's Vgs): MPA's Vsd
  fell to 0.2 to 0.6 V against MPB's 1 V and, with a 4/16 load, MN3B went into triode. The static trip moved to
  -4.5 mV (comparator_threshold, tt) and the mirror's 0.5 pF on DA slowed the decision. The undegenerated 2/16 load
  of the first cut was put back.
- **Long current sources carry far less than their W/L says.** A 4/16 copy of the 1/1 unit (W/L 1/4) carried 6.5 nA,
  not ~28 nA (an op of copies of the 1/1 diode at 0.11 uA, tt, Vsd 2.5 V: 1/4 18 nA, 4/4 22 nA, 8/8 16 nA, 16/16
  16 nA, 4/2 68 nA, 4/1 156 nA): the kit's 5 V PMOS threshold rises with L and falls with narrow W. With it, stage 1's
  gain rose to ~50, O1's time constant to ~1 us and the lag to 2.1 us (comparator_lag, tt). Ratios are set inside
  one L only.
- **A matched stage 2 was too slow.** Stage-2 devices sized for matching (MPF0 16/16, MND 3/12, MN6 6/12 or 8/8, MP8
  64/16 or 100/8, each within a few % of current) cut that stage's share of the offset to ~1/3 of the first cut's,
  but the decision then crawled: in "hold" MN6 sits in triode carrying MP8's current, and at ~80 to 200 nA O2 took
  1.5 to 2.3 us to reach INA's threshold (comparator_lag, tt, against the 1 us row). The first cut's stage 2 (MND
  0.5/2, MN6 8.5/2, MP8 3 units of 1/1, ~0.33 uA) was kept; its devices still carry ~35 % of the holding
  current's sigma (table below). The way on is a stage 2 whose current sources are matched and short (or
  cascoded off O2), or more stage-1 gain from the boosted tail within the 3 uA budget.
- **The larger pair lowered the holding current by ~16 mA at every corner.** With the 96/12 pair (and R2 at 53 um)
  the holding bench read 62.3 / 54.1 mA at tt, 44.1 / 35.5 at ss_hot and 80.0 / 75.6 at ff_cold (pd 0 / 1), against
  the first cut's 78.7 / 70.0, 59.2 / 51.8 and 96.6 / 92.4, while the static trip (comparator_dc, tt) stayed at
  -0.5 mV and the lag bench rose only from 0.53 to 0.60 us. The loss is dynamic and was not traced further (the
  pair's ~3 pF on R2's 54 kohm, against KS moving ~3 mV/us on the holding ramp, is the first suspect). Fix for the
  corners: R2 lengthened to 69 um (V_REF ~10.4 mV at tt).
- **Holding current's mismatch, apportioned (C2, first round).** Each device shifted by its kit sigma at a time
  (sizing/apportion.py on benches/blocks/comparator_threshold.sp: bias, comparator and clamp array, VH = 4.5 V,
  Q high, tt; the shift of the static threshold in array current; sigma from the kit's card, 8.2 mV um nfet and
  12 mV um pfet a device, one draw for an instance with m > 1, and the kit's res_high_po head and body spreads).
  The first cut's input pair (40/8) was not the main source: stage 2 (MP8, MND, MPF0, MN6), the load and the
  bias's PB mirror (MP2, MP7) were. Now (static threshold 122.8 mA, R2 69 um) the pair is 96/12 and the rest is
  as before:

  | device | cell | W x L first cut (um) | shift first cut (mA) | share | W x L now (um) | shift now (mA) | share |
  |---|---|---|---|---|---|---|---|
  | MPB, MPA (input pair), each | hold_comparator | 40 x 8 | 8.31 | 21.0 % | 96 x 12 | 4.37 | 8.8 % |
  | MP8 (stage-2 source, m = 3: one draw) | hold_comparator | 1 x 1 | 6.95 | 14.7 % | 1 x 1 | 6.46 | 19.2 % |
  | MN3B, MN3A (mirror load), each | hold_comparator | 2 x 16 | 6.14, 6.08 | 11.5, 11.3 % | 2 x 16 | 5.56, 5.50 | 14.3, 13.9 % |
  | MND (O1's diode) | hold_comparator | 0.5 x 2 | 5.65 | 9.7 % | 0.5 x 2 | 5.21 | 12.5 % |
  | MP2 (PB diode) | bias | 4 x 8 | 3.38 | 3.5 % | 4 x 8 | 4.42 | 9.0 % |
  | MP7 (Ip copy to IREF) | bias | 4 x 8 | 2.19 | 1.5 % | 4 x 8 | 2.83 | 3.7 % |
  | MPTB (tail boost, m = 6) | hold_comparator | 1 x 1 | 2.23 | 1.5 % | 1 x 1 | 2.21 | 2.3 % |
  | MPF0 (O1's quarter unit) | hold_comparator | 1 x 4 | 2.36 | 1.7 % | 1 x 4 | 2.13 | 2.1 % |
  | MN1 (beta multiplier) | bias | 4 x 4 | 1.23 | 0.5 % | 4 x 4 | 1.64 | 1.2 % |
  | MP1 (loop mirror) | bias | 4 x 8 | 0.97 | 0.3 % | 4 x 8 | 1.30 | 0.8 % |
  | MN6 (stage 2) | hold_comparator | 8.5 x 2 | 1.36 | 0.6 % | 8.5 x 2 | 1.27 | 0.7 % |
  | MP5, MP6 (CTAT share's mirror), each | bias | 4 x 8 | 0.85, 0.82 | 0.2 % | 4 x 8 | 1.10, 1.07 | 0.6, 0.5 % |
  | MPT, MPD (tail, IBN diode) | hold_comparator | 1 x 1 | 1.08, 0.91 | 0.3, 0.2 % | 1 x 1 | 1.06, 0.95 | 0.5, 0.4 % |
  | MN2 (beta multiplier) | bias | 32 x 4 | 0.49 | 0.1 % | 32 x 4 | 0.64 | 0.2 % |
  | R2, R1 (res_high_po, 0.43 to 0.49 % sigma) | hold_comparator | 0.35 x 53, 5.73 x 6 | 0.49, 0.35 | 0.1 % | 0.35 x 69, 5.73 x 6 | 0.55, 0.46 | 0.1 % |
  | sense finger against the array (5.2 mV) | clamp_array | 5 x 0.5 | 0.04 | 0.0 % | 5 x 0.5 | 0.05 | 0.0 % |
  | every other device (rss) | | | 0.29 | | | 0.36 | |
  | root-sum-square | | | 18.1 mA of 94.3 (19.2 %) | | | 14.7 mA of 122.8 (12.0 %) | |
  | 12-sample holding run, tt | | | pd 0: sigma 19.2 mA on 78.7; pd 1: 18.6 on 70.0 | | | pd 0: sigma 17.3 mA on 83.3 (60.1 to 106.6); pd 1: 17.4 on 74.0 (47.9 to 97.7) | |

  The static threshold's relative sigma fell from 19 to 12 %, but the holding run's only from 24 to 21 %: the
  holding current also carries each sample's lag (stage 2's current sets it, and MP8 is the largest share) and
  its VH at the release. Goal not met: with sigma 17.4 mA, mean - 3 sigma is 21.8 mA at tt (pd 1), and about 0 mA
  at ss_hot (mean 52.9 mA); mean + 3 sigma is about 156 mA at ff_cold (mean 103.9 mA). Next by share: MP8 as a
  matched source (three separate 1/1 instances alone take it from 6.5 to ~3.7 mA); the 2/16 load as a longer
  stack; MND; MP2 and MP7 at 8/16 (same W/L, half the spread) once the bias's wake and start-up are checked with
  their larger gates.
- **Corners of the holding current (first round).** holding, schematic, pd 0 / 1: tt 83.3 / 74.0, ss_cold 71.3 / 64.3,
  ss_hot 62.9 / 52.9, ff_cold 103.9 / 98.5, ff_hot 88.4 / 78.1 mA: inside 40 to 150 mA, but not re-centred on 75 to
  125 mA (ss_hot and ss_cold at pd 1 are under 75). The 9 to 10 mA between pd 0 and pd 1 comes with VH at the
  release (3.7 to 3.9 V at pd 0, 2.9 to 3.3 V at pd 1), which raises the sense finger's Ron; the spread ff_cold /
  ss_hot (~1.9) is wider than 125 / 75, so a change of V_REF alone cannot re-centre it.
- **Copies made with m: one mismatch draw for several drawn units (C2, second round).** MP8's m = 3 (and the tail's
  MPT m = 3 and MPTB m = 6, the bias's MP5 m = 5, R1's m = 4) drew one threshold shift for the whole copy in ngspice,
  where three drawn units average three: MP8's share of the static threshold's sigma read 6.5 mA as one draw. Fix:
  every unit that sets a ratio or a balance is its own instance (the same currents: comparator_lag at tt, a plain
  ngspice run through sizing/kit.py, read 0.768 us before and after); MP8's three units now give 3 x 2.14 mA, rss 3.7
  mA.
- **A stacked mirror load starved the input pair at low VH.** A load of two 2/16 in series a side (the same lag, 0.767
  us at tt, the same plain run; each side's share 2.7 and 1.3 mA against 5.5 mA for the single 2/16) lifted DA by
  ~0.16 V. In the holding bench at ss_hot, pd 1, the latch then never reset (ihold_ma 0): with VH at ~3 V the tail
  node sat at 1.38 V and DA at 1.32 V, so MPA had 0.07 V across it (comparator_threshold with VH = 3.0 V, ss_hot, at
  40 mA of array current: RST low with V_SNS at 4.8 mV, ~10 mV under V_REF). The single 2/16 load (drawn ABBA, two 1
  um fingers a side) was put back: DA 1.15 V against T 1.38 V there, and RST high. A load that matches better needs
  the headroom first (a lower DA, or the tail node lifted).
- **A larger MND pushed the lag to 1.4 us.** MND 1/4 with MN6 17/4 (the same W/L, 4x the area, sigma 4.1 mV in place
  of 8.2) read comparator_lag 1.41 us at tt against 0.77 us (the same plain run): O1's time constant is its
  capacitance (mostly MN6's gate) over MND's gm, and MND's gm is fixed by its current in weak inversion, so its share
  and the lag trade against each other through MN6's area. MND stays 0.5/2.
- **A larger PB mirror with the Ic/10 share failed to start numerically at ss_hot.** MP1, MP2, MP3, MP7 at 8/16 (and
  MPR 10/16: the same W/L, 4x the area) took MP2's share from 4.4 to 2.2 mA and MP7's from 2.8 to 1.4 mA
  (apportioning, tt). With MP5 at 10 units as well, the holding deck at ss_hot stopped at 0.45 us of the power-up
  ("Timestep too small", at the PD pin and the latch's QB, pd 0 and 1); either change alone ran (the same deck to 1.5
  us). The PB mirror was left at 4/8 for this round; it is the largest share now (below).
- **Corners re-centred with the CTAT share (C2, second round).** With IREF nearly flat over temperature (Ic/5) the
  holding current fell from the cold to the hot corners by ~18 % (ss_hot 52.9 against ss_cold 64.3 mA at pd 1), while
  the sense finger's Ron rises with temperature: the corners spread ~1.9 (ff_cold / ss_hot). Fewer CTAT units into
  IREF give a V_REF that rises with temperature: with Ic/10 (R2 105 um) the hot corners came out 10 to 17 % above the
  cold ones (holding, schematic, corrected reading, pd 0 / 1: ss_cold 77.8 / 74.3, ss_hot 94.8 / 86.6, ff_cold 113.6 /
  112.3, ff_hot 128.7 / 122.1 mA); Ic/7 lies between. Now (Ic/7, seven MP5 units; R2 102 um), holding, schematic, pd 0
  / 1, the current at the last time point where the gate is still above 0.99 VH (a local copy of the bench; the
  bench's own reading, at the last point before the gate falls under 0.8 VH, in brackets):

  | corner | pd 0 (mA) | pd 1 (mA) | VH there, pd 0 / 1 (V) |
  |---|---|---|---|
  | tt | 110.2 (114.6) | 103.8 (103.7) | 4.07 / 3.35 |
  | ss_cold | 88.9 (95.2) | 85.4 (88.3) | 3.92 / 3.37 |
  | ss_hot | 94.9 (96.2) | 86.7 (84.3) | 3.98 / 3.19 |
  | ff_cold | 125.1 (131.4) | 124.4 (126.6) | 4.14 / 3.51 |
  | ff_hot | 127.9 (129.1) | 120.9 (115.1) | 4.02 / 3.15 |

  85.4 to 127.9 mA: a spread of 1.50 (1.96 before), inside 40 to 150 with the ends at ss_cold pd 1 and ff_hot pd 0.
  The lowest corner is now ss_cold and the highest ff_hot, not ss_hot and ff_cold, where the two corner mismatch rows
  stand. The 0.8 VH reading is up to 6.3 mA higher at the cold corners at pd 0 (the bump during the gate's collapse)
  and up to 5.8 mA lower at the hot corners at pd 1, where the current still falls over the last points.
- **Holding current's mismatch, second round (C2, open).** sizing/apportion.py on comparator_threshold.sp (tt, VH =
  4.5 V, Q high; its ramp now starts at 240 mA, above the larger threshold), the largest shares:

  | device | cell | W x L (um) | shift (mA) | share |
  |---|---|---|---|---|
  | MP2 (PB diode) | bias | 4 x 8 | 6.42 | 19.3 % |
  | MN3B, MN3A (mirror load), each | hold_comparator | 2 x 16 (2 fingers) | 5.29, 5.23 | 13.1, 12.8 % |
  | MND (O1's diode) | hold_comparator | 0.5 x 2 | 5.21 | 12.7 % |
  | MPA, MPB (input pair), each | hold_comparator | 96 x 12 | 4.36, 4.35 | 8.9 % |
  | MP7 (Ip copy to IREF) | bias | 4 x 8 | 4.15 | 8.1 % |
  | MN1 (beta multiplier) | bias | 4 x 4 | 2.46 | 2.8 % |
  | MP8A, MP8B, MP8C (stage-2 source), each | hold_comparator | 1 x 1 | 2.14 | 2.1 % |
  | MPF0 (O1's quarter unit) | hold_comparator | 1 x 4 | 2.12 | 2.1 % |
  | MP1 (loop mirror) | bias | 4 x 8 | 1.95 | 1.8 % |
  | MN6 (stage 2) | hold_comparator | 8.5 x 2 | 1.27 | 0.8 % |
  | MPTB (tail boost, 6 units), MPT (3 units), each | hold_comparator | 1 x 1 | 0.34, 0.35 | 0.06 % |
  | root-sum-square | | | 14.6 mA of 169.5 (8.6 %) | |

  The relative sigma of the static threshold fell from 12.0 to 8.6 %: the offset terms (the pair, the load, MND, stage
  2) stay in mV while V_REF rose from 10.4 to ~14.4 mV, and MP8's three draws average. The bias's PB mirror (MP2, MP7,
  MN1: 30 %) moves IREF itself and so scales with the threshold.

  The 12-sample holding run at tt (holding, schematic, the local copy's 0.99 VH reading; the bench's 0.8 VH reading in
  brackets): pd 0, 89.7 to 124.0 mA, mean 108.1, sigma 13.2 (94.5 to 126.8, sigma 12.6); pd 1, 84.7 to 119.2 mA, mean
  101.2, sigma 13.6 (85.0 to 118.0, sigma 13.3): 12 to 13 % of the mean, against 21 to 24 % in the first round.
  Against the goal (mean from each corner, sigma from this run): the low side holds (ss_cold pd 1: 85.4 - 3 x 13.6 =
  44.6 mA; ss_hot pd 1: 45.9 mA), the high side does not (ff_hot pd 0: 127.9 + 3 x 13.2 = 167.4 mA; ff_cold pd 0 164.6
  mA). Centred for equal margins (R2 ~91 um: corners ~76 to ~114 mA) both ends would miss by a few mA at this sigma:
  the goal needs sigma near 11 mA or less, or a narrower corner spread (now 1.50). The corner mismatch rows, run once
  each (holding, 12 samples, schematic; the sign-off's statistic on the bench's 0.8 VH reading, the 0.99 VH reading in
  brackets): holding_current_mismatch_ss_hot met, mean - 3 sigma 47.9 mA at pd 1 (mean 81.0, sigma 11.0; [82.9, 11.8:
  47.4]) and mean + 3 sigma 124.4 mA at pd 0 (94.7, 9.9; [92.7, 10.0: 122.7]); holding_current_mismatch_ff_cold
  missed, mean + 3 sigma 185.0 mA at pd 0 (mean 130.0, sigma 18.3, samples 103.7 to 151.8; [124.5, 18.7: 180.6]) and
  179.0 mA at pd 1 (124.0, 18.3; [122.7, 18.9]); its lower bound 69.1 mA. The sigma grows from hot to cold, 10 to 12
  mA at ss_hot, 13 to 14 at tt, 18 to 19 at ff_cold: the weak-inversion devices whose current errors set stage 2's
  balance (MND, MP8, MPF0) and the bias's mirror give dI/I = dVt / (n Ut), larger as Ut falls, and their shares were
  apportioned at 27 C only. ff_hot (not run with mismatch) has the highest corner mean (127.9 mA, pd 0). Next by
  share: the PB mirror (MP2, MP7, and MP1, MP3, MPR with them) at 8/16 once its numerical start at ss_hot is
  understood; the load and MND, both bound by headroom and lag (above); more stage-1 current while Q is high, within
  the comparator_dc row's 4 uA (3.04 uA at ff_hot now).
- **Holding current's mismatch, third round (C2, out of reach in the bias and R2).** The row: mean + 3 sigma at
  ff_cold 150 mA or less, with ss_hot's mean - 3 sigma 40 mA or more. sizing/apportion.py at ff_cold and ss_hot
  (comparator_threshold.sp, VH = 4.5 V, Q high; sizing/tables/apportion_ff_cold.csv and apportion_ss_hot.csv, on the
  second round's schematic), beside tt:

  | device | cell | W x L (um) | tt (mA) | ff_cold (mA) | ss_hot (mA) |
  |---|---|---|---|---|---|
  | MND (O1's diode) | hold_comparator | 0.5 x 2 | 5.21 | 9.17 | 3.21 |
  | MP2 (PB diode) | bias | 4 x 8 | 6.42 | 7.30 | 5.37 |
  | MN3B, MN3A (mirror load), each | hold_comparator | 2 x 16 | 5.29, 5.23 | 7.10, 7.02 | 3.86, 3.80 |
  | MPA, MPB (input pair), each | hold_comparator | 96 x 12 | 4.36 | 5.27 | 3.53 |
  | MP7 (Ip copy to IREF) | bias | 4 x 8 | 4.15 | 4.63 | 3.58 |
  | MP8A, B, C (stage-2 source), each | hold_comparator | 1 x 1 | 2.14 | 3.39 | 1.49 |
  | MPF0 (O1's quarter unit) | hold_comparator | 1 x 4 | 2.12 | 3.16 | 1.69 |
  | MN1 (beta multiplier) | bias | 4 x 4 | 2.46 | 3.06 | 1.84 |
  | MP1 (loop mirror) | bias | 4 x 8 | 1.95 | 2.26 | 1.55 |
  | MP6 (CTAT share's copy) | bias | 4 x 8 | 1.17 | 2.21 | 0.37 |
  | MN6 (stage 2) | hold_comparator | 8.5 x 2 | 1.27 | 2.13 | 0.84 |
  | static threshold; root-sum-square | | | 169.5; 14.6 | 189.3; 19.7 | 152.1; 11.2 |
  | the bias's devices (rss) | | | 8.4 | 9.8 | 7.0 |
  | the comparator's and the sense finger (rss) | | | 12.0 | 17.1 | 8.8 |

  The comparator's share grows toward ff_cold on two counts: a millivolt at the input costs 15.0 mA of array current
  there against 12.4 at tt and 10.1 at ss_hot (the threshold over V_SNS at the trip: R1 low with the res corner and
  the array's Ron low), and stage 2's offsets referred to the input double (MND: 0.61 mV at ff_cold, 0.32 mV at
  ss_hot). Even a bias with no mismatch at all leaves 17.1 mA at ff_cold: with the holding bench's sigma about 0.95 of
  the static one, mean + 3 sigma stays above 150 mA unless the mean falls under ~100 mA, and R2 cannot lower ff_cold
  that far while ss_hot keeps 40 mA: with this round's figures (pd 1, below: ff_cold 122.6 +/- 18.6, ss_hot 92.5 +/-
  14.3 mA) a V_REF scaled by s meets ff_cold for s up to 0.77 and ss_hot for s from 0.90. Attempts (each holding run below is the sign-off's
  on the schematic comparator and bias, on the benches with the 5 us power-up and the pulse at 15 us; 12 samples):

  - *Attempt 1 (kept): the PB mirror at 4x its area.* MP1, MP2, MP3 and MP7 at 8/16 (the same W/L, threshold sigma
    1.06 mV in place of 2.12; the cascodes stay 4/8), drawn as their own group in layout/core.py. Apportioning at
    ff_cold: MP2 3.66 mA (7.30), MP7 2.35 (4.63), MP1 1.13 (2.26); the bias's rss 5.98 mA (9.81), the whole 18.1 mA
    (19.7, computed from the two runs), -8 %. The static thresholds did not move (comparator_threshold, plain runs: tt 169.47, ss_cold 142.70,
    ss_hot 152.09, ff_cold 189.30, ff_hot 203.00 mA). Holding, nominal: ff_cold 122.68 / 121.41 mA (pd 0 / 1), ss_hot
    94.25 / 87.96 mA. Mismatch at ff_cold, pd 1: mean 122.6, sigma 18.6, mean + 3 sigma 178.4 mA (83.3 to 144.1), against
    126.6, 24.2 and 199.3 mA (96.2 to 163.8) with the 4/8 mirror on the same seeds and deck (plain ngspice runs of the
    sign-off's sample decks); at pd 0 both read 267 mA (next item). ss_hot, pd 1: mean 92.5, sigma 14.3, mean - 3 sigma
    49.6 mA (73.6 to 117.5), against 92.4, 14.3 and 49.5 mA (70.3 to 115.9) with the 4/8 mirror (plain runs of the
    sign-off's sample decks); pd 0, the first six samples of the sign-off's run: 87.9 to 109.2 mA (mean 100.0, sigma
    7.4). One ss_hot sample (seed 8, pd 1) stalled in the power-up with the 8/16 mirror (Benches, below) and read
    73.6 mA once the holding bench's ratio nodes had a 1 V floor. MPR/MPCR (READY's 1.25 x
    copy) stay 5/8: at 10/16 (MP2's length) the holding deck's power-up stalled at ss_hot ("timestep too small" at
    the latch's node e2, 0.45 us into the ramp: at pd 0 and 1 on the 20 us ramp, at pd 0 on the 5 us ramp, with
    the ratio nodes' 1 V floor too; 5/8 runs at both). The copy ratio is then set across two lengths: MPR over MP2 reads 1.39 (tt), 1.43 (ss_cold), 1.35
    (ff_hot), against 1.15, 1.12 and 1.19 with the 4/8 mirror (MPR's drain held at 2.5 V, plain runs), so READY now
    rises at ~61 % of the settled Ip where it rose at ~81 %; bias_ready 0.055 us (tt) and 0.073 us (ss_cold)
    against 0.027 us (plain runs, schematic) and 0.099 (ff_cold) to 0.231 us (ss_cold) extracted (`signoff sim
    signoff/core.toml bias_ready`, every corner; 0.047 to 0.094 us before); startup ratio_min 1.000 at tt and
    ss_cold (IREF 0.140 and 0.123 uA); wake at tt 3.94 us (3.09 before: the PB line's larger gates). The drawn bias
    is 562.7 x 86.3 um (453.6 x 86.3 before); DRC and LVS clean (`signoff run signoff/core.toml --only drc,lvs`).
    Holding at the other corners (pd 0 / 1, with the ratio nodes' 1 V floor): tt 108.87 / 104.22, ss_cold 90.95 /
    86.95, ff_hot 122.52 / 119.60 mA; vh_margin_v 0.81 V least (ss_cold, pd 1). comparator_lag 0.690 us at tt (0.750
    with the 4/8 mirror, the same deck) and 0.839 us at ss_cold; comparator_dc at ff_hot ivh_max_ua 3.038, trips -0.75
    / +2.5 mV. tt, pd 0, the first 12 of the locked row's 24 seeds (first phase, plain runs of the sign-off's deck):
    90.8 to 145.9 mA (mean 114.9, sigma 18.4), every sample latched past the on-time; pd 1 and seeds 13 to 24 not run.
  - *The same mismatch run at pd 0.* Three of the 12 samples (seeds 1, 2 and 8 with the 8/16
    mirror; 1, 3 and 12 with the 4/8 one) release the clamp at 205 to 206 mA at the end of the minimum on-time (2.4 us
    after the set, the limit still at 200 mA: q_held_6us 0), so mean + 3 sigma reads 267.2 mA (mean 139.1, sigma
    42.7; 4/8 mirror 267.6); the other nine read 83.3 to 140.6 mA (mean 116.9, sigma 17.0). At pd 1 the same seeds
    read 140 to 144 mA (there the bias wakes with the set). Not traced further; the likely reading is that these
    samples' thresholds lie above 200 mA until V_REF has sagged (next item): the static threshold at ff_cold is
    189.3 mA with a sigma of 18 to 20 mA. With the 40 us power-up of the second round no sample released early.
  - *V_REF sags while VH droops (a what-if, not made).* In the holding deck at ff_cold, pd 0 (the 4/8 mirror, the 20 us
    power-up), IREF 5 us after the set is 142.3 nA (MP7 101.8, MP6 40.5 nA, hysteresis off), which through R2
    (87.9 kohm there, from the 175.4 nA and 15.41 mV before the pulse) gives 12.5 mV; V_REF reads 9.03 mV (VH falling
    0.1 V/us, the tail node T 1.90 to 1.82 V from 5 to 10 us after the set). The missing ~40 nA is the displacement
    current of MPB's gate (1152 um2, its n-well on VH and its source on T, both falling), the only other branch on
    R2's 88 kohm node: the holding current is set by a V_REF 28 % under the static one (122 against 189 mA), and by
    each sample's droop. With IREF and the hysteresis unit scaled by 4 (MP7, MPC7, MP6, MPC6 and MPH, MPHS as four
    units each) and R2 at 25.3 um (a what-if copy of the cells), V_REF reads 11.62 mV against 12.62 expected: the sag
    falls from 3.5 to 1.0 mV, as R2. That needs the hysteresis devices of the comparator to scale with IREF (with
    MPH alone, the return step would fall to ~0.4 mV, under the ~1 mV over which O2 crosses, C3), so it is not made
    here; nor is the CTAT share moved again: Ic/10 narrowed ff_cold against ss_hot (113.6 / 86.6 mA, second round)
    but puts ss_cold lowest (74.3 mA at pd 1; the static sigma there 12.7 mA, apportioning of the 22 largest devices with the
    8/16 mirror: mean - 3 sigma ~36 mA), and Ic/7 gives the
    narrowest spread over all five corners (1.50).

  Best figure: ff_cold, pd 1, mean + 3 sigma 178.4 mA (pd 0 267.2 mA, from three early releases). The row's three
  attempts (its out_of_reach): this round's PB mirror, the second round's larger MND and its stacked mirror load.
  The way on lies in the comparator: V_REF's node at a lower impedance (IREF x 4, R2 / 4, the hysteresis unit x 4:
  sag 3.5 to 1.0 mV), or the pair's wells off VH; and stage 2's balance (MND 9.2 mA, the load 7.1 mA a side at
  ff_cold), bound by the lag and the headroom as recorded above.
- **Comparator rows after the second round** (schematic, sign-off runs unless said). comparator_lag: 0.58 (tt), 0.82
  (ss_cold), 0.79 (ss_hot), 0.50 (ff_cold), 0.62 us (ff_hot). comparator_dc: mid_us 0 to 0.0015 us; ivh_max_ua 1.42
  (ss_cold) to 3.04 uA (ff_hot); trips -0.25 to -1.75 mV ("below") and +0.75 to +2.5 mV ("hold"). wake: 2.05 (ff_hot)
  to 3.21 us (ff_cold). startup: ratio_min 0.9991 (ss_cold) to 1.000; IREF 0.123 (ss_cold), 0.140 (tt, ss_hot), 0.145
  (ff_cold), 0.170 uA (ff_hot). standby at tt: 1.41 uA PD low, 0.021 uA PD high.
- **The holding reading moves with the largest step (open, holding bench).** holding, release and cycle at tt, pd 0
  and 1, were run once with a 10 ns largest step in place of 1 ns (local copies of the decks, plain ngspice with the
  sign-off's options). release and cycle gave the same figures (iclamp_late_ma 0.00148 / 0.0000438 mA, recover_us
  3.862 / 3.857 us at pd 0), and no latched run flipped: q_held_6us = 1, retriggers = 0 and the release at
  52.285 us (pd 0) in both. holding did not: ihold_ma 83.26 (1 ns) against 74.40 mA (10 ns) at pd 0, 73.97 against
  69.50 mA at pd 1. Cause (the waveforms of both pd 0 runs): the array's current is 74.4 mA in both up to the
  release; the gate then collapses in ~0.4 ns, the rail rises, and the current into the VDD pin bumps to 83.7 mA
  during the collapse (displacement current into the array's drain). With a 1 ns step the last point before the
  gate crosses 0.8 VH lies inside the collapse (gate at 0.81 VH: 83.3 mA); with 10 ns it lies 4 ns before (74.4 mA).
  The holding current is the 74.4 mA; the 1 ns figures above and in the corner list read high by up to ~9 mA. The
  reading wants the last point before the gate starts to fall (say above 0.99 VH), in the holding bench.
- **Path budget (open).** DET at V_T+ to 1.05 A in the array takes 2.9 ns at tt and 3.9 ns at ss_hot (discharge,
  10 ns rise) against the 2.5 ns budget. The peaks stay at 3.4 to 4.9 V, far inside 7.5 V: the driver's gate follows
  VH, which follows the rail through the bypass from the start of the edge, so the array conducts before the Schmitt
  trips. The budget is kept as written and reported as missed.
- **VH droop while latched.** VH falls from 6.6 V at the set to 3.8 V at the release (holding, tt, pd 0) and to
  3.1 V at pd 1; in the mismatch run it reaches 2.6 V at the release (pd 1), near the bias's 2.8 V floor. The steady
  load is inside its 4 uA budget: with a 0 V source in each block's VH lead (a debug copy of the holding deck at tt,
  pd 0, mean over 44 to 50 us), the comparator draws 1.64 uA, the bias 0.73 uA, the latch and the held diode under
  0.1 uA, and the array's gate gives back 0.73 uA through the driver as VH falls; VH falls 0.076 V/us there. Most of
  the fall comes in the first 4 us after the set: 6.6 to 5.4 V in 0.3 us as the reservoir charges the array's
  gate, then 5.4 to 4.7 V by 44 us (0.19 V/us), when the latch draws 2.9 uA (its on-time NOR and first squaring
  inverter conduct while the timer runs down) and the comparator 2.1 uA, against the budget's 4 uA in all. The
  timer's crowbar is the part to cut (a longer L or a current-starved NOR). With the NOR's pull-up at L = 80 um, the
  squaring stage at L = 8 um and the V_UV detector added, the same debug copy (final cells, tt, pd 0) reads the
  latch at 0.7 to 1.2 uA over the first 4 us (peak ~1.1 uA; 2.9 uA mean and 7.3 uA peak before) and ~0.3 uA after
  (the detector), the comparator 1.8 to 2.8 uA and the bias 0.75 uA; VH is 6.07 V at the set and ~4.6 V 12 us later.
  At pd 1 the bias and the comparator draw ~150 to 180 uA for ~0.1 us as they wake with the set (comparator 146 uA,
  bias 29 uA, first cut, tt): VH falls ~0.4 V more than at pd 0 in the first 0.2 us, which is most of the pd 1
  deficit at the release.

- **The latch held the array on when its control could not act (C1, open in part).** VH is not replenished while
  the clamp is latched. After a long hold it drooped under the bias's floor, READY fell, the comparator was forced
  to "hold", and the latch kept the array on at any current: long_hold (100 us at 100 mA, then 20 mA) ended with
  20 mA in the clamp and the rail at 14 to 36 mV at every corner at pd 0 (and at ss_cold and ss_hot at pd 1), with
  VH at 1.4 to 2.2 V at the step (first cut, schematic). Fix: a fail-safe release in cells/sr_latch.spice. MR1B
  (gate UV) in parallel with the comparator's reset device resets the latch through MR2 (gate EXP), so the release
  below V_UV needs neither the bias nor READY and still waits for the minimum on-time and for TRIG low (V1). UV comes
  from a detector run from Q: two PMOS diodes of the bias's reference-side size (4/8) and an ~8 Mohm res_high_po
  load, b = VH - 2 Vsg, sensed by a 1/4 NMOS against a quarter-size copy of the first diode's current. Its polarity
  is fail-safe: OKB is held at "VH low" at rest and while the stack wakes, and only a conducting stack pulls it to
  "VH good". V_UV (block bench, VH ramped down at 20 mV/us): 2.99 V tt, 3.41 ss_cold, 2.57 ss_hot, 3.22 ff_cold,
  2.39 V ff_hot, against the bias's floor (IREF at 95 % of its value, a VH ramp on bias and comparator alone) of
  2.74, 2.99, 2.57, 2.84 and 2.43 V, and READY's fall at 2.40, 2.66, 2.20, 2.52 and 2.07 V. The detector draws
  ~0.45 uA of VH at 4.5 V (tt) while latched and ~50 pA at rest. With MU2's n-well on VH (as the bias's MPC2) V_UV
  stood 0.25 to 0.34 V higher (3.29, 3.75, 2.84, 3.54, 2.64 V): at ss_cold, pd 1, the holding bench's first
  release then came from the fail-safe at 87 mA (VH 3.54 V, margin 0.0006 V) and not from the comparator, and the
  margin was 0.29 V at tt and 0.16 V at ff_cold (pd 1, holding); MU2's well on its own source fixed it (ss_cold,
  pd 1: 63 mA, margin 0.39 V, a local copy of the bench). The release acts at any VH at which the latch's
  devices conduct: with the first cut's Schmitt (which sets the latch at VH near 1 V on a hot plug at ss_hot and
  ff_hot), the new latch releases the clamp and the rail is up for good 6.8 us (ss_hot) and 8.7 us (ff_hot) after the
  step (hot_plug, a local copy with the first cut's schmitt.spice, pd 0).
- **A V_UV detector that tracks the floor only in part (open).** The detector's V_UV falls ~5.5 mV/K against the
  floor's ~2.5 mV/K (three CTAT drops at a CTAT current, where the bias's two diodes run at a PTAT current). Placed
  for the 0.3 V margin at the cold corners, it sits on the floor at ss_hot (2.57 V) and 0.04 V under it at ff_hot
  (2.39 against 2.43 V: IREF at ~94 % there), still 0.32 to 0.37 V above READY's fall, so no VH is left where the
  comparator is forced to "hold" and the latch cannot be released. A stack whose current at the trip is PTAT (a degenerated mirror: V_UV about 3.0 to
  3.16 V, nearly flat, at four corners in a block run, but no trip at ss_cold) is the next candidate, alone or
  ANDed with this one (V_UV = the lower of a flat and a falling threshold follows the floor's slope).
  Tried: a three-diode stack of 0.42/20 devices against a fixed pull-up (0.2 uA at 5 V, but V_UV 3.5 V at tt and
  ~1 V of spread over temperature); a native NMOS at Vgs = 0 as the reference current (1.2 nA at tt, 17 pA at
  ss_cold, 33 nA at ff_hot: unusable); a 5 Mohm load (0.5 to 0.7 uA).
- **Timer crowbar while latched.** The on-time NOR's pull-up (two PMOS of 0.42/4) and its first squaring inverter
  drew 3 to 7 uA from VH while TM ran down (VH fell 0.2 V/us for ~3 us after the set, holding, tt). Fix: the NOR's
  pull-up is four 0.42/20 PMOS in series and the first squaring inverter 0.42/8; the slower EXPN lengthened the
  on-time to 4.8 us at ss_hot, so RT is three legs (0.75 Mohm) where it was four: 2.05 (ff_cold) to 3.63 us
  (ss_hot) on the latch_ontime block bench, inside 1.5 to 5 us.
- **Hot plug set the latch with DET under V_T+ (V2).** A 29 mA-limited supply stepping to {vdd} lifts the rail at
  ~29 V/us. Y1's pull-down (an NMOS of 0.42/20 with its gate on DET) coupled Y1 to DET through ~10 fF of
  gate-channel capacitance once DET passed its threshold, while it sank only nA: at ss_hot and ff_hot Y1 followed
  DET, TRIG followed the rail to 1.4 to 1.7 V with DET at 0.99 to 1.24 V, the latch set with VH near 1 V and the rail
  stayed at 0.54 V (ss_hot) and 0.91 V (ff_hot) with 29 mA in the clamp (hot_plug, first cut). Fix: Y1's pull-down
  is a 0.33 Mohm res_high_po (V_T+ 2.62 to 3.06 V, V_T- 1.55 to 1.66 V; TRIG 0.11 V or less on a 30 V/us rail to
  4.5 and 5.5 V at every corner, block bench with the rc_detector). The early trip on a discharge edge, which came
  from the same coupling, is kept by 40 fF of MIM from DET to Y1: TRIG crosses mid-rail at DET 1.8 to 2.0 V on an
  unpowered 1.1 V/ns edge (1.8 to 1.9 V before) and 2.9 to 3.0 V on a powered 1 V/ns edge (2.6 V before). With the
  resistor alone that trip lagged to DET 4.2 to 4.4 V and the powered peak rose from 8.3 to 10.0 V (release, tt).
  The powered trip still comes ~0.3 V of DET later than the first cut's: the powered peak is 8.62 to 8.95 V (8.27
  to 8.53 V before) and VH on the powered pulse 7.61 to 8.07 V (7.10 to 7.64 V; release, every corner), inside the
  10.5 V row but further from the pending 6.5 V rows. A larger CY buys it back at the cost of the hot plug's
  margin: 60 fF gives a powered trip at DET 2.69 to 2.80 V, 80 fF 2.58 to 2.70 V with Y1 lifted to 0.66 V by the
  30 V/us rail at ss_hot (TRIG still 0.08 V), against ~0.4 V at 40 fF (block bench); 40 fF was kept.

## The fail-safe release: the choice

Two ways were open for C1: release the latch whenever VH is below V_UV, or keep VH alive while latched. A latched
clamp holds the rail at tens of millivolts, so VH can only be kept alive by holding the rail a diode above VH
while latched, which makes the latched clamp a shunt regulator near 5 V (a feedback loop, with its stability to
show, and the latched array dissipating ~0.5 W at 100 mA) or by a charge pump on VH. The release below V_UV needs
only a detector and one device in the latch's reset stack, draws nothing at rest, and ends every hold of any
length in a release whatever the bias and READY do; its cost is that a hold ends after ~20 to 40 us (the
endurance) even with the supply above the holding current, when the clamp re-arms through the re-arm window. The
release below V_UV was chosen.

## Oxide on the powered pulse (powered_vh_max, powered_gate_max)

The release bench's post script (benches/gate_stress.py) reads the largest gate-to-source, -drain or -body voltage of
every core device over the powered pulse (5.5 V rail through 20 mA, the 1 ns pulse), the VH domain and the rail
domain apart. On the first cut (schematic, release, ss_hot): VH domain 8.02 V (pd 0) and 8.57 V (pd 1: the bias's
enable gate sits on PD, tied to the rail), rail domain 8.53 V (the Schmitt's always-on pull-up MPZ, gate on VSS,
carries the whole peak). The trigger waits for the rail to rise by V_T+ (2.5 to 3.2 V) from 5.5 V, so the peak is
8.1 to 8.6 V and every device whose terminals span the rail and ground sees it. Attempts, each recorded:

- **Attempt 1: a series resistor in the held path.** The held diode, the bypass PMOS and the bypass's drain PNP feed
  an inner node VHD, joined to VH by a resistor (the PNP's base and the bypass's n-well on VHD, so no junction
  bypasses it). Ideal resistor, ss_hot, pd 0 (release / discharge): 50 ohm gave VH 6.62 V / peak 4.38 V; 100 ohm
  6.22 V / 5.16 V; 150 ohm 6.02 V; 300 ohm 5.79 V / 6.75 V. With 100 ohm of res_high_po (w 10, l 1) VH stays at 6.06
  to 6.43 V at every corner (release, schematic: powered_vh_max met), but the holding bench at tt reads VH at the
  release 2.96 V (pd 0) and 2.45 V (pd 1) against 3.85 and 3.1 V without it, and the holding current at pd 1 falls
  to 49.5 mA: the reservoir starts the hold ~1 V lower, and the fail-safe release's margin over V_UV (at least 0.3 V
  above a V_UV of about 3 V) is lost. The gate rows stay missed: VH domain 7.19 to 7.52 V (TRIG's gates), rail
  domain 8.15 to 8.57 V. The node VHD also needed 50 fF to let the discharge converge (the diode has no series
  resistance). Not adopted: the 20 pF reservoir cannot both stop below 6.5 V on a powered pulse and hold the
  control above V_UV + 0.3 V through the holding ramp.
- **The state before attempts 2 and 3.** release, pd 0 / 1, the Schmitt, latch, driver and held diode extracted:
  ss_hot VH 8.85 / 8.85 V, peak 9.71 V, gate_max 9.71 / 9.71 V; ff_cold VH 8.41 / 8.41 V, peak 9.40 V, gate_max 9.40 /
  9.40 V. With the Schmitt and the held diode from their schematics (the view of the attempts below): ss_hot 8.25 V,
  9.13 V, 9.13 V; ff_cold 7.80 V, 8.80 V, 8.80 V. The drawn Schmitt reads ~0.6 V higher than its schematic: on a rail
  rising at ~1 V/ns, a trip ~0.6 ns later.
- **Attempt 2: a limiter on VH.** What it can reach: the held diode (diode_pw2nd_05v5 with rs_int = 0) has no series
  resistance in the model, so while the rail runs 3 to 4 V above VH on the spike a shunt on VH alone would have to
  take the diode's whole current, i.e. clamp the rail through the diode: a second array, not a limiter. A limiter
  therefore needs resistance in the held path (attempt 1's RS) and trims what RS lets through. It must act within the
  ~4 ns spike (VH rises at ~1 V/ns) and draw nothing at VH = 5.5 V, so it cannot be a biased detector (the passive
  six-PMOS stack of the cell moves ~84 mV a decade a device and carries nanoamps at 6.5 V). With no bias the only
  reference is VH's own resting level held on a capacitor, and a PMOS whose gate sits there turns on one threshold
  above it: 5.5 V plus |Vtp| (~1.05 V at ss_hot, as the clamp's drain below shows) is already the row's 6.5 V before
  the overdrive that any current needs. Tried in a local copy of held_diode: the diode, the bypass and its PNP onto an
  inner node VHD (50 fF of MIM), RS ~98 ohm of res_high_po (w 10, l 1) from VHD to VH, VR = VH through ~77 kohm (0.35
  x 88 um) into ~8.8 pF (66 x 66 um of MIM, tau ~0.7 us), and the clamp, 2 x 1000 um of PMOS (L 0.5, source VH, gate
  VR) over a 200 um NMOS (gate VR: off on an unpowered rail, where VR starts at 0), in place of the passive stack.
  View for this and attempt 3: the changed block and the other of the two (Schmitt, held diode) from their schematics,
  latch and driver extracted, comparator, bias, detector, reservoir and array schematic; the same view unchanged is
  given beside each figure where it was run. release, pd 0 / 1: ss_hot VH 6.57 / 6.57 V, peak 9.20 V, gate_max 9.20 /
  9.38 V (unchanged 8.25 V, 9.13 V, 9.13 V); ff_cold VH 6.63 / 6.63 V, peak 8.85 V, gate_max 8.85 / 9.03 V (unchanged
  7.80 V, 8.80 V, 8.80 V). The clamp hardly conducts below 6.7 V: in a plain ngspice run of the release deck to 0.3 us
  after the pulse (ss_hot, pd 0, the drawn Schmitt extracted) VR rose from 5.50 to 5.66 V through the clamp's ~3 pF of
  gate, and the clamp's drain reached only 0.18 V at VH 6.72 V; in the same run with RS ~57 ohm (w 20, l 1.5) VH read
  7.64 V without the clamp, 7.23 V with 400 um and 7.02 V with 2000 um, so RS does most of the work. Costs (pd 0 / 1):
  holding, tt: VH max 6.15 V, margin over V_UV 0.96 / 0.51 V, holding current 112.8 / 108.6 mA (unchanged 7.39 V, 1.76
  / 0.96 V, 106.7 / 102.7 mA); standby (PD low / high), tt: 1.407 / 0.020 uA (unchanged 1.408 / 0.021 uA), at 125 C PD
  high 1.631 uA (unchanged 1.716 uA), ff_hot: 5.40 / 3.66 uA (unchanged 5.57 / 3.83 uA: the passive stack that the
  clamp replaces drew more); discharge, ss_hot: pd 0 peaked at 4.70 V (unchanged 3.85 V) and then stopped at 58.7 ns
  ("timestep too small" at the PNP on VHD), and pd 1 did not end (stopped after 9 minutes, where the unchanged deck
  takes under a minute). Not adopted: it misses the row at both corners, and RS and VHD break the discharge's
  convergence.
- **Attempt 3: a trip sooner.** What it can reach: release, ss_hot, pd 0 (the drawn Schmitt extracted, a plain run to
  0.3 us after the pulse): the rail leaves 5.5 V ~1 ns after the pulse starts and rises at ~1 V/ns; DET, ~0.93 of the
  rail's rise, crosses 2.8 V at 4.5 ns, TRIG 3 V at 5.4 ns and GATE 3 V at 6.0 ns; the rail peaks at 9.72 V at 5.9 ns
  and VH, a diode under it, at 8.86 V. So VH at 6.5 V or less needs a peak of ~7.4 V: the array at 1 A within ~2 ns of
  the rail leaving 5.5 V, where the path through DET (V_T+ 2.5 to 3.2 V on DET, which stays) takes ~5 ns. The rail's
  own edge tells a discharge from the slow rises that must not trip: a second RC of tau ~5 ns follows the rail's rise
  itself in an edge's first nanoseconds (~1 V within 1 ns at 1 V/ns), but reaches only tau x dV/dt on a slow one: 0.15
  V at 30 V/us (a current-limited power-up), 0.025 V on false_trigger's 5 V/us steps, 0.75 V at 150 V/us (the fastest
  recovery after a release, which bounds tau). Tried in a local copy of the Schmitt: CF, 590 fF of MIM (17 x 17 um)
  from VDD to F, RF ~7.4 kohm of res_high_po (0.35 x 7 um) from F to VSS, and MZF, 60/0.5 um (12 fingers) with its
  gate on F, from Z to VSS beside MZ and MZ2. No DC path: V_T+ on DET is unchanged. Sizes from plain runs of the
  release deck (ss_hot, pd 0, the drawn Schmitt extracted with the three devices added), VH / peak: 200 fF, 20 kohm,
  10 um: 7.01 / 7.89 V; the same with 40 kohm: 6.93 / 7.82 V (tau matters little, as F follows the rail while t <<
  tau); 400 fF, 10 kohm, 30 um: 6.69 / 7.57 V; 590 fF, 7.4 kohm, 60 um: 6.57 / 7.45 V. release, pd 0 / 1: ss_hot VH
  6.46 / 6.46 V, peak 7.34 V, gate_max 7.34 / 7.34 V; ff_cold VH 6.33 / 6.33 V, peak 7.34 V, gate_max 7.34 / 7.34 V;
  tt VH 6.35 / 6.35 V, peak 7.32 V; ss_cold 6.37 / 6.37 V, 7.37 V; ff_hot 6.37 / 6.36 V, 7.25 V (gate_max 7.25 to 7.37
  V at these three); the clamp current 10 to 40 us after the pulse stays at 0.0068 mA or less (ff_hot). Costs (pd 0 /
  1): holding, tt: VH max 5.78 V, holding current 102.6 / 95.9 mA, no retrigger, margin over V_UV 0.93 / 0.29 V:
  missed at pd 1 (0.3 V); holding, ss_cold: VH max 5.33 V, margin 0.44 / 0.006 V, and at pd 1 the clamp released at
  159.5 mA, over the 150 mA row, when VH reached V_UV: the fail-safe and not the comparator ended the hold (unchanged:
  VH max 6.83 V, margin 1.27 / 0.63 V, 88.7 / 84.8 mA); false_trigger, ff_hot: 0.141 / 0.138 mA (unchanged 0.138 /
  0.135 mA: 3 uA more); hot_plug, ff_hot: 0.176 us, no set, largest clamp current 1.12 mA, TRIG at most 0.33 V
  (unchanged 0.175 us, 1.10 mA, 0.17 V); hot_plug, ss_hot: 0.160 / 0.158 us, no set, 1.24 mA, TRIG at most 0.36 V
  (unchanged 0.160 / 0.144 us, 1.21 mA, 0.22 V); holding, ff_cold (the largest holding current, so the fastest
  recovery after the release): 117.7 / 117.9 mA, no retrigger, margin 0.91 / 0.35 V (the unchanged view not run
  there); discharge, ss_hot: 3.85 V, path 4.39 ns (unchanged 3.85 V, 4.43 ns); standby, tt: 1.408 / 0.022 uA
  (unchanged 1.408 / 0.021 uA); at 125 C, PD high, 1.734 uA (unchanged 1.716 uA: MZF's leakage adds ~19 nA to the
  stretch row's figure). Not adopted: it meets powered_vh_max at all five corners on the Schmitt's schematic (6.33 to
  6.46 V; with the drawn Schmitt and the three devices added VH read 6.57 V at ss_hot, so the drawing's wiring would
  need the margin back), but costs holding_vh_margin at tt and ss_cold and holding_current at ss_cold, pd 1, and
  leaves powered_gate_max at 7.25 to 7.37 V.
- **Attempts 2 and 3 together.** release, pd 0 / 1: ss_hot VH 5.68 / 5.68 V, peak 7.40 V, gate_max 7.40 / 7.59 V;
  ff_cold VH 5.75 / 5.75 V, peak 7.37 V, gate_max 7.37 / 7.57 V; holding, tt: VH max 5.22 V, margin over V_UV 0.53 /
  0.17 V (missed at pd 1), holding current 109.3 / 105.1 mA. Not adopted, for the costs of each.
- **Why VH's margin at the hold's release goes with VH's peak.** In the holding bench the pulse lands on a powered
  rail too, so the reservoir starts the hold at the spike's overcharge, and nothing recharges it once the latched
  clamp pulls the rail down. VH max / margin over V_UV at the release, pd 0 / 1 (holding): tt, unchanged 7.39 V, 1.76
  / 0.96 V; attempt 2 6.15 V, 0.96 / 0.51 V; attempt 3 5.78 V, 0.93 / 0.29 V; both 5.22 V, 0.53 / 0.17 V; ss_cold (4.5
  V rail), unchanged 6.83 V, 1.27 / 0.63 V; attempt 2 5.51 V, 0.36 / -0.003 V (and at pd 1 the fail-safe released at
  152.1 mA, over 150); attempt 3 5.33 V, 0.44 / 0.006 V (159.5 mA). The margin at pd 1 rests on the overcharge that
  powered_vh_max limits: at ss_cold it falls ~0.48 V for each volt off VH's peak (0.63 V at 6.83 V, ~0 at 5.5 V), so
  it needs VH at ~6.1 V or more at the hold's start on a 4.5 V rail, 1.6 V over the rail, while the release row allows
  VH at most 1 V over a 5.5 V rail. Both attempts lower VH's peak relative to the spike (RS slows VH, the sooner trip
  shortens the spike), so both take the overcharge away on the 4.5 V rail too. The two rows meet together only with
  VH's peak pinned near an absolute 6.1 to 6.5 V whatever the rail's resting level, which needs a reference that acts
  within nanoseconds and is silent at 5.5 V (attempt 2's analysis: a zero-bias device can only refer to VH's own
  rest), or with less VH load while latched at pd 1 (the bias waking and the boosted comparator), a lower V_UV, a
  larger reservoir, or VH kept alive while latched (the other option of the fail-safe choice above): each outside the
  held diode and the Schmitt.
- **powered_gate_max while the rail peaks above 6.5 V.** The row counts the core's MOS gates only. The rail's peak is
  above 6.5 V on any triggered clamp here: the rail leaves 5.5 V, 1 V under the row, at ~1 V/ns, a detector needs ~1 V
  of that rise and the driver and array ~1 ns more; with attempt 3 it is 7.34 V, without it 9.13 to 9.71 V. So every
  core gate that faces the rail across a ground-referenced terminal sees more than 6.5 V. In the plain run with
  attempt 3 (ss_hot, pd 0, peak 7.45 V, VH 6.57 V, the drawn Schmitt extracted with the three devices) the devices
  over 6.5 V were: the Schmitt's MPZ (gate VSS, source on the rail) 7.45 V, its output inverter (gate Z) 7.33 to 7.40
  V and MNH (gate TRIG) 7.37 V; the gates on TRIG, which runs to the rail's level over VH, in the latch (the set
  device MS, the on-time NOR's NMOS) and in the driver's first stage, 7.37 V; the bypass PMOS (source on the rail,
  gate QA near 0 V) 6.95 V; MNT in the latch, 7.22 V, whose drain tm1 is kicked over VH (to 7.22 V here, and to 7.40 V
  against a VH of 5.82 V in the run below) by the 9.7 fF of TRIG's wire that the drawn latch puts on it (against ~4 fF
  to VSS); and about twenty-five VH-domain devices at 6.5 to 6.85 V (VH plus nodes that overshoot VH or dip under VSS
  by ~0.3 V as they switch). The same run with the Schmitt's Z stage and output inverter on VH (CF kept on the rail)
  and attempt 2's clamp with RS ~57 ohm read VH 5.82 V, peak 7.60 V, and only three devices over 6.0 V: MZF 7.23 V (F
  dips to -2.5 V as the rail collapses after the trip: F needs a clamp to VSS), the bypass PMOS 7.13 V (the rail
  against QA) and MNT 7.01 V (tm1). At pd 1 PD is tied to the rail through 1 kohm and the bias's enable gates take the
  rail (not run in that form). So the row can be met with the rail at ~7.5 V only by a core in which no gate faces the
  rail across a ground-referenced node: VH held near 6 V (both attempts at once, with their costs above), the
  Schmitt's output stages on VH, the bypass's gate kept no lower than the rail minus 6.5 V while the rail rises (QA's
  pull-down returned to a node that follows the rail's rise, such as DET), PD's input behind a pass device with its
  gate on VH, a clamp on F, and tm1 shielded from TRIG in the latch's drawing; it cannot be met while a core device
  keeps its gate on a ground-referenced node and a terminal on the rail, as the Schmitt's always-on pull-up and the
  bypass do now. Those are changes in the Schmitt, latch, bias and held diode, each with its own benches (the Schmitt
  on VH against hot_plug and the unpowered trip at DET = V_T+ above all), and none is made here.
- **A floating node in the latch's schematic.** With the latch from its schematic (not the sign-off's view, which
  simulates it extracted), gate_stress read 23.9 V on MPE1 at ss_hot (release): e1, between the on-time NOR's two
  series PMOS, floats while both are off and carries no capacitance in the schematic but the devices' own. The
  extracted latch (e1 with its wiring) does not show it. Not traced further.

## Benches

- **Holding current read on a collapsing clamp.** Read where Q / VH falls through 0.5, the holding current came out
  35 mA at tt (pd 0) while the supply's limit, which the latched clamp carries, was still 66 mA at that moment: the
  driver's first stage trips while Q is still above VH / 2, so the array's current was already falling. Q / VH at
  0.9 still read 4.3 mA at ss_cold (pd 1), and the first time point past the gate's fall read 3.8 mA in a
  mismatch sample at tt, where the step was coarse. Fix: the bench reads the current at the last time point before the array's gate first falls below
  0.8 VH, from 1 us after the set.
- **V_UV read in the same run.** V_UV depends on the sample (the detector's devices and the bias's), so the holding
  bench reads it in a second phase of the same run: the limit returns to 200 mA, a second pulse sets the latch,
  the comparator holds, and the fail-safe releases the clamp when VH reaches V_UV; the run stops there (ngspice's
  stop) to stay short. Both VH readings are taken as ihold_ma is, at the last point before the gate falls below
  0.8 VH; VH falls ~0.3 V within ~0.1 us as the driver switches, so both readings sit that much under the detector's
  trip, and their difference is the margin.
- **Block benches started under the larger V_REF.** With V_REF raised to ~14 mV at tt (~16.4 mV at ff_hot, ~19.4 mV
  with the return step added), comparator_lag's copies started at V_SNS ~16 mV, under V_REF at ff_hot, so copy 1
  never rose (lag not measured), and comparator_dc's first run (V_SNS ~16 mV) read V_REF in "below", step added, so
  the staircase never went under it (trips not measured, ff_hot); comparator_threshold's ramp began at 160 mA, under
  the 169.5 mA threshold at tt. Fix: the lag copies start at ~24 mV, the DC bench's first run at ~28 mV, the
  threshold ramp at 240 mA.
- **At 100 mA the comparator ends the long hold.** long_hold's limit is 100 mA, which was above every corner's
  holding current in the first cut (52 to 97 mA). Since the corners were re-centred (87 to 122 mA on the holding
  ramp, whose lag reads ~15 mA under the static threshold), 100 mA is under the static threshold at the corners run:
  long_hold at tt and ss_cold (pd 0 / 1, after the power-up was shortened) read endurance_us 3.09 / 3.20 and 3.21 /
  5.16 us, the comparator's release once the on-time has run out, with VH still at 4.3 to 5.3 V. So long_hold now
  checks that a 100 mA supply releases the clamp and that the 20 mA step after it leaves it off; the fail-safe's
  release after a droop is exercised by the holding bench's second phase (200 mA, every corner and the tt mismatch
  run: vuv_v, vh_margin_v) and by hot_plug. The bench's 100 mA is kept as written. With all six core blocks
  extracted (CI's run, the drawn comparator and the bias's 8/16 PB mirror) the picture splits with pd: at pd 0 (every
  corner) and at ss_hot and ff_hot, pd 1, the comparator releases after 2.4 to 4.3 us with VH at 3.8 to 5.3 V; at tt,
  ss_cold and ff_cold, pd 1, the clamp holds until the fail-safe releases it, 17.3 to 32.4 us after the set, with VH
  at 2.64 to 3.42 V. Recovery after the step is 0 us everywhere.
- **The latch's power-up row read the ramp's foot.** latch_powerup_state (latch_powerup, the sr_latch extracted,
  12 samples at every corner) first read the highest Q / VH from VH = 1.5 V and missed at ss_cold (0.195 to 0.202
  against 0.2, 3 of 60 values out; ff_cold 0.197): on the 100 ns ramp Q sat at ~0.3 V while VH passed 1.5 V, and
  was at 3 mV by VH = 2.0 V (a plain run of sample 7). The spread over samples was 0.003: the figure was the
  cold corners' foot of the ramp, where the 5 V devices (Vtn + |Vtp| ~2.1 V at ss_cold) are not yet on, not the
  latch's state. Fix: the row reads from VH = 2.5 V, and the foot is printed apart (latch_powerup_q_low); at
  ss_cold the row then reads at most 0.0004.
- **The holding bench's ratio nodes stalled a power-up.** With the bias's PB mirror at 8/16, one mismatch sample of
  the holding deck at ss_hot, pd 1 (seed 8) stopped 0.11 us into the supply's ramp ("timestep too small" at bgn's
  branch); a copy with both ratio sources (Q / VH, GATE / VH) held at constants ran through, so the stall came from
  the solver's step control on those two nodes, which swung with VH near their 0.1 V floor. Fix: the floor is 1 V
  (every reading is taken with VH above 2 V); the sample then reads 73.6 mA, and the nominal runs read as before
  (holding, 8/16 mirror, pd 0 / 1: ss_hot 94.09 / 87.96 against 94.25 / 87.96 mA, ff_cold 122.78 / 121.63 against
  122.68 / 121.41 mA; vh_margin_v within 0.01 V). wake, long_hold and the discharge fixture keep the 0.1 V floor.
- **Wake-up timed on READY alone.** READY rises at 70 % of I_REF, 0.03 us after PD falls; V_REF comes within
  5 % of its settled value only ~3 us later (wake, every corner). Fix: wake-up is timed until
  READY is high, V_REF stays within 5 % of its settled value and the comparator's output has settled (3.09 us at tt).

## Layout

The driver and the held diode are drawn (layout/core.py, `make gds`; signed off by `signoff run signoff/core.toml`).
Each failure met while drawing them, with its cause and its fix:

- **Cuts off the 5 nm grid.** The first driver failed KLayout's via2.1a_b (a via2 0.205 um long) and via2.2
  (0.195 um apart). Cause: an array of cuts was centred in its box with an offset of 2.5 nm, and each cut's corners
  were rounded to the grid apart, so alternate cuts grew or shrank by a grid step. Fix: the offset is rounded down
  to the grid first and every cut is placed at whole pitches from it.
- **A drain strip too short to hold its via.** The limiter's 0.5 um fingers failed met1.6 (metal-1 area) and
  via.5a (metal-1 enclosure of via1): the drain strip was sized for its one mcon only. Fix: a drain strip covers
  its mcons and the drain bus's via1 row, whichever is larger.
- **VDD shorted to VSS through a riser.** The held diode's first LVS found VDD and VSS one net (the substrate's):
  the PNP array's collector ring was taken up to the VSS rail on a metal-3 riser that overlapped the emitters'
  VDD riser. Fix: the collector's riser sits at the ring's other end.
- **Junction figures.** Magic gives each source/drain column its area and its whole perimeter, gate edges included,
  and splits a shared column between its two fingers. The schematics' ad, as, pd, ps are now those sums (driver
  and held diode; the shunt NMOS became 10 fingers of 10 um), so the schematic and the extracted netlist carry the
  same junctions. The driver's figures had been estimates (ad = 0.33 um x W, pd without the gate edges).
- **The bypass's PNP.** The extractor cannot see a MOS drain's vertical PNP, so the schematic's 12 pnp_05v5 are
  drawn as 12 kit-sized PNPs beside the bypass (held_diode.spice says how); the silicon holds about twice the PNP
  simulated, whose collector current only discharges the rail.
- **The extracted held diode lacks rs_int = 0 (open).** Magic writes diode_pw2nd_05v5 with its area and perimeter
  only, so an extracted held_diode brings back the kit's ~4e-11 ohm series resistance that gave a false standby
  current at the top level (see Simulation). The block bench (held_diode_drop) does not see it; the standby bench
  will once the held diode's layout is simulated there.

The matched groups for the blocks still to draw (layout/core.py: mos_group with diff_pair, mirror and ratio_group
over it, and res_group) were proven on a scratch cell that is not kept: a 40/8 PMOS pair ABBA (4 fingers of 10 um a
side, n-well on its own net), a 2/16 NMOS mirror ABBA (fingers of 1 um), a 1:8 of 4/4 units in 3 x 3 and two 0.35 um
res_high_po of two 20 um legs each, ABBA; then a pair in two rows AB/BA, a mirror with two copies ABCCBA, the 1:8 in
one row and R1 (four 5.73 x 6 legs in parallel) beside R2 (0.35 x 53). Both are DRC clean (KLayout's deck, Magic's
full rules) and match in LVS (`signoff run` on a throw-away configuration of kind analog). Failures met on the way:

- **Gate heads on the diffusion.** The first scratch cell failed li.3, licon.4 and m1.2 (64, 9 and 24 places): each
  finger's contact head was drawn from its bus side right up to the diffusion, so its li and metal 1 came within
  0.07 um of the columns' strips. Fix: the head is 0.35 um tall and 0.3 um off the diffusion, as in Mos.
- **Resistor implant against the ring's.** psdm.1 (0.365 um for 0.38): the legs' p+ implant and the ring's were too
  close with the ring 0.6 um off the legs. Fix: 0.8 um.
- **Dummies kept by LVS.** With only source and drain on one net (gate on the ring's net), netgen kept every dummy
  (7 NMOS classes in the layout for 4 in the schematic). Fix: a dummy's gate goes on the same net as its source and
  drain (the neighbouring column's: off at Vgs = 0), and netgen drops it.
- **An off-centre 1:8.** The 3 x 3 group's unit sat 0.67 um off the centroid of the eight in x and 0.68 um in y: the
  middle row broke its diffusion on both sides of the unit (its source is not the eight's) and had more buses than
  the others. Fix: every row as tall as the tallest, and the same breaks in every row ("B|B|B/B|A|B/B|B|B"). Each
  group returns its devices' centroids to check this. The same holds for a mirror with two copies: written ABCCBA it
  breaks where neighbours share no net, which the drawing finds left to right (d A B | C C B | A d), and B sits
  0.45 um off; written "AB|CC|BA" the breaks are symmetric and all three centroids coincide.

The Schmitt is drawn (layout/core.py, `schmitt()`): 107.3 x 40.4 um (4334 um2), DRC clean (KLayout's deck and
Magic's full rules), LVS matched, and its rows schmitt_vtp and schmitt_vtp_unpowered (schmitt_thresholds, V_T+ on
DET 2.5 to 3.2 V) met at every corner extracted. Rx (8 legs of 25 um) and RY (13 legs of 30 um) are straight
res_high_po legs in one p+ ring; MND sits beside MPS (the two that set V_T+); MZ, MZ2 and MNO are one diffusion
(Z | z1 | VSS | TRIG), so the schematic's MZ, MZ2 and MNO now carry Magic's split junctions (the shared columns'
area and perimeter halved). Failures met:

- **MIM via3s too near the plate's edge.** capm.4 (KLayout: via3 enclosed by capm 0.14 um; Magic's capm.4-via3.4)
  in 36 places: mim() filled the plate less 0.08 um with via3s, which centres them 0.10 um from its edge. Fix:
  mim() fills the plate less 0.14 um, and the Schmitt's 4.4 x 4.4 um MIM and the latch's four are drawn by it (the
  latch's had passed only because their plates left room for the centred cuts); DRC clean and LVS matched again
  (`signoff run signoff/core.toml --only drc,lvs`).
- **Rails above the resistors.** The first drawing put the metal-4 rails above the tallest group (the 30 um
  resistor legs): 107 x 57 um, most of it empty over the MOS groups. The rails now run beside the resistors, just
  above the MOS groups, from the resistors' risers east (and the resistor ring's VSS riser leaves at its bottom):
  107 x 40 um.
- **A row on a block not drawn.** With the latch (sr_latch) instantiated as TRIG's load, the rows failed for
  "sr_latch has no layout yet". The bench now loads TRIG with the drawn driver and the latch's four TRIG inputs as
  sized in sr_latch.spice (MS, MPE1, MPE1B, MNE2), their other terminals on the nodes a reset latch holds.
- **V_T+ with VDD = DET read at 0.95 V (ff_cold, schematic).** Below VDD ~1 V every device of the Schmitt is off
  and TRIG sits at VDD/2 (a divider of leakage and capacitance), so "TRIG through VDD/2 from VDD = 0.8 V" found a
  crossing there; the bench's former 60 fF ideal load had held TRIG just under VDD/2 and hidden it. Fix: V_T+ is
  read from the first rise through VDD/2 after TRIG is pulled below VDD/4 (at once where it already is at 0.8 V, as
  at the hot corners, where the first fix found no falling crossing and voided the run); a TRIG that never settles
  low voids the run. TRIG settles low at VDD = DET of 0.80 (hot) to 1.17 V (ss_cold), extracted; until then it is
  up to 0.59 V (schmitt_trig_below_range_v, ss_cold), which no gate of the latch reads as high.
- **Extracted V_T+ 20 to 50 mV under the schematic's.** Each straight leg carries its own heads in the kit's model
  (a head resistance and l + 0.247 um a device), so 8 and 13 legs read Rx and RY a few per cent above the
  schematic's single devices, and both lower V_T+ (less diode current, less MPS current to trip). The worst row,
  2.61 V (schmitt_vtp_unpowered, ff_hot, extracted), keeps 0.11 V over the 2.5 V floor; fewer, longer legs would
  cut the shift at the cost of height.

The latch is drawn (sr_latch in layout/core.py, 267 x 84 um; DRC clean in both decks and LVS matched on its first
run: 53 devices, 8 ports). Each device is one finger (the schematic's nf = 1), so the drawing's junctions are the
schematic's: Magic's ad, as, pd and ps equal cells/sr_latch.spice's for all 43 MOS, and none changed. Its row,
latch_ontime (the block bench made a sign-off deck), is met at every corner, extracted. What the drawing met:

- **Wiring against the power-up skew.** The first channel packed its tracks by span alone and laid Q's beside QB's
  and VH's: 25 fF from Q to QB and 26 fF from Q to VH (extracted), which lift Q with a fast-rising VH. Q rose to
  0.65 V (tt) and 0.72 V (ss_cold) on a 100 ns ramp of VH with TRIG and RST low (0.26 and 0.28 V in the schematic);
  it still powered up reset. Fix: Q's track is the lowest, beside VSS's, and QB's the highest, beside VH's, so their
  wiring adds to the skew the MIMs give (Q to VSS 35 fF, QB to VH 29 fF): Q's peak is 0.22 to 0.31 V over corners
  (a local deck on the extracted netlist, 100 ns and 20 us ramps, every corner, no mismatch run).
- **On-time longer extracted.** 2.31 (ff_cold) to 4.08 us (ss_hot) extracted against 2.05 to 3.63 us in the
  schematic (latch_ontime): TM carries 0.14 pF of wiring and of CT's fringe (7 % on CT), EXPN 27 fF on its weak
  pull-up, and RT's 16 legs add 16 contact heads where the schematic has 3. Inside 1.5 to 5 us; 0.9 us left at
  ss_hot.
- **TRIG to Q doubled.** 0.41 (ff_cold) to 0.78 ns (ss_hot) extracted against 0.21 to 0.40 ns in the schematic: Q
  and QB run the block's width (78 and 61 fF of wiring). The driver's NOR takes TRIG itself, so the latch is off
  the discharge path; the path's 0.4 ns latch share holds only in the schematic.
- **MIMs beside the legs, not over them.** The kit's KLayout deck refuses a capm that straddles poly, li or metal 1
  (capm.10) and one over 40 um across (capm.6), so CT and CA sit beside their legs inside each RC's ring.

The holding comparator is drawn (hold_comparator in layout/core.py, 373.6 x 80.2 um, 29979 um2; DRC clean in both
decks, LVS matched). Two tiers about a channel of metal-4 rails. Below: R1 and R2 side by side with dummies
(res_group), the input pair common-centroid in two rows (diff_pair ABBA/BAAB), the fifteen tail and INA units on IBN
each its own device in one interdigitated group (ratio_group). Above, left to right: QN's and READYB's inverters,
the mirror load (mirror ABBA) over the pair's east half, then the devices on T, O1 and O2 (MPTS with the output
inverter's PMOS, MND, MPF0, MN6, MP8's three units, MNCL, INA with MPCL and MPHS), INB, MPH and the NAND with the
output inverter's NMOS, grouped by size in their rings. The matched groups' buses stop at each net's westmost column.
Junction figures in cells/hold_comparator.spice are Magic's: the four MPTB units at the unit rows' ends share one
column with the row's dummy (ad or as 0.145, pd or ps 1.29 on that side), MN6 (1.2325, 9.08) and INB (0.1218)
exact; the pair's and the mirror's sums equal Magic's. Its row, comparator_alone_lag (the comparator alone, IBN and
IREF from bench current sources at the bias's Ip and Ic for the corner's temperature, behind 10 kohm and 50 fF), is
met extracted at every corner (table below). What the drawing met:

- **P+ diffusion 15 um from an n-tap (LU.3).** The pair's two rows of 12 um fingers sit in one n-well ring, 41 um
  tall: 14 places in Magic's rules. Fix: an n+ tap bar across the well between the rows, on the ring's metal 1.
- **Risers over risers.** The top tier's risers came down into the channel over the bottom tier's (met3.2 in 34
  places; LVS shorted RST to IBN). Fix: the top tier's groups are pushed east until their risers clear the bottom
  tier's by 0.35 um. A port's rail drawn 3 um long at least ran past the span it had been packed by and shorted KS
  to IREF on a shared track: the spans are packed at that length.
- **The pair's n-well open.** The pair has no VH column, so its ring had no bus to tie it (LVS: two PMOS bodies on
  an unmatched well net). Fix: a via stack from the ring's north side up to VH's rail.
- **Lag doubled by O2's and O1's wiring.** The first drawing's lag was 1.63 us at tt extracted (0.73 us in the
  schematic; comparator_alone_lag with IBN 0.11 uA fixed). O2 carried 73 fF, 14.6 fF of it to O2B (INA's input to
  its output: Miller on the node MP8's 0.33 uA must lift), O2B 56 fF and O1 128 fF. Removing caps from the extracted
  netlist in local decks (tt) showed O2 with O2B and O1 set it, DA much less. Fix: every device on O2 (INA, MNCL,
  MN6) beside MP8's riser, O2's and O1's rails on the channel's top tracks (four of their five risers come from the
  top tier), VH's rail between O2's and O2B's, O1's beside O2B's (it moves O1's way): O2 41 fF, O2B 29 fF, no O2 to
  O2B coupling left over 1 fF; 1.22 us at tt. Still short: with the caps on O2 and O2B removed the lag would be
  0.90 us, on O1 1.00 us (tt). What remains is the groups' metal-2 buses, which run each row's full width: O1's and
  DA's over the pair's two 132 um rows and the mirror's 100 um row (O1 124 fF, DA 130 fF, mostly fringe to the
  well and the substrate). Buses cut to each net's own columns, or a shorter mirror, are the next step.

- **Buses over the whole row, and the mirror far from the pair.** The next drawing (1.20 us at tt, 1.32 at ss_cold,
  extracted) still carried O1 118 fF, DA 130 fF and T 167 fF of wiring: each matched group's metal-2 buses ran its
  rows' full width, and the mirror sat at the block's west end, so that O1's rail ran ~160 um to MND and MN6. Fix:
  a bus starts at its net's westmost column or gate in the row (mos_group's cut, used by this block only); the
  mirror sits over the pair's east half with its risers just west of the pair's; MPTS, MND, MPF0 and MN6 follow it
  at once (O1's rail 68 um, DA's 3 um): O1 75 fF, DA 98 fF.
- **The lag reading moved with the drawing.** Runs of comparator_alone_lag on drawings whose capacitances barely
  differed read 0.95 to 1.35 us at tt. Cause: the bench read the threshold (vth_mv) on the slow copy at the instant
  its RST crossed VH/2, where the decision kicks SNS by up to ~0.4 mV either way (RST's edge, the hysteresis switch
  dumping HS's charge into IREF, ~+30 mV on IREF for ~50 ns); a reading 0.3 mV off moves lag_us by ~0.2 us. Fix in
  both lag benches: vth_mv is read 0.2 us before the edge (the slow ramp moves 0.01 mV in that time), and the edge
  reading is printed beside it (vth_edge_mv). The table below is on the new reading; on it the first drawing read
  1.25 us at tt (1.20 on the old) and the schematic 0.82 (0.785).
- **A switching rail beside the inputs.** One drawing put RST's rail beside IREF's (14 fF): 1.52 us at tt, 0.4 us
  more than with the same caps less that one. Fix: the channel's lowest tracks, each its own, are the quiet nets
  (VSS, KS, SNS, IREF, T, TB, IBN), then VH as a shield; the switching nets are packed above.
- **O2's riser among the bias's.** MP8's O2 riser ran 40 um up the channel beside the units' IBN, T, TB and IS
  risers (13 fF in all): removing those four caps alone took 0.12 us off (tt). Fix: MP8's three units moved to the
  top tier beside MN6 (their own group, O2 has no riser from the bottom tier) and a group's O2 riser is drawn 2 um
  apart from the others (_finish's apart): O2 22 fF (73 fF in the first drawing, 41 fF in the second).
- **MN6's gate on O1.** With the wiring cut, MN6 (8.5/2) was O1's largest load: its gate and its gate-drain overlap
  (Miller through stage 2's gain). MN6 at 4.25/1 (the same W/L, a quarter of the area): 0.96 against 1.16 us at tt
  (a local copy of the extracted netlist), the threshold within 0.1 mV at tt and 0.7 mV higher at ss_cold; 2.125/0.5
  was faster again (0.81 us) but moved the threshold by -1.1 mV. MP8 raised to 4 or 6 units with MN6 scaled did not
  help (more gate on O1). MN6's sigma share roughly doubles (it was 1.27 mA of 14.6).
- **IBN beside RST: the return to "hold" oscillated.** comparator_dc (tt, drawn comparator and bias) read
  ivh_max_ua 8.4 against the 4 uA row: from +1 mV of overdrive on the way back to "hold" the comparator relaxed
  between the states (O2 swinging 0 to 2.4 V every ~2 us, 20 to 46 uA of crowbar). RST's rail lay beside IBN's
  (11.5 fF): each RST edge kicked IBN, the gate of every current source, and MP8's extra current lifted O2 again.
  Removing the caps on RST, RSTB and O3, or on IBN and IS, stopped it; the drawing before showed none (3.4 uA).
  Fix: IBN (with T and TB) on its own low track under VH: 2.28 uA, mid_us 0.0007 us (local copy of the bench, tt).
- **The drawn comparator left "below" too slowly after a set.** With the drawn comparator and bias in the system
  benches the holding bench released at 202 mA before its 6 us check (tt and ff_cold, pd 0; q_held_6us = 0).
  Idle and awake at pd 0 the comparator rests at "below"; after the set O1 climbs from ~0.15 V to the balance
  on the few tens of nA that ~2 mV of overdrive unbalances in the pair, and then INA's starved pull-up lifts O2B:
  one unit (0.11 uA) into O2B's ~60 fF (drawn, with INB's and MPHS's gates). O2B stalled at ~2 V, INB, the NAND
  and the output inverter crowbarred VH down by ~1.5 V in 0.25 us, and the reset acted at the end of the latch's
  on-time. Fix, in steps (a local copy of the holding deck, extracted, pd 0): three INA units and MPH at 1/8 (half
  the hysteresis, ~0.8 to 1.3 mV) returned in time at tt (RST low 1.4 us after the set); at ff_cold (V_SNS only
  13 mV at 200 mA) O2B still stalled; six units returned there (RST low 1.5 us after the set, O2B at VH within
  1.5 us). The hysteresis still acts on the return to "hold" only (V4), and INA's current stays bounded wherever O2
  rests.
- **Six INA units over the crowbar row at ff_hot.** comparator_dc at ff_hot read ivh_max_ua 4.08 against 4 uA: at
  ff_hot O2 rests between the rails in "below" over ~2 mV of overdrive (1.5 to 4.8 V on the steps from -1.0 to
  -3.0 mV; RST stays at the rail), so INA conducts its whole starved current (~1 uA with six units) on top of the
  boosted comparator's 2.9 uA. Fix: five units, 3.87 uA (comparator_dc, ff_hot, drawn core). The wider span
  likely comes with MN6 at 4.25/1 (less stage-2 gain) and the smaller hysteresis step (not traced); the quarter
  unit's larger step was not tried at ff_hot, since it left too little overdrive for the return after a set
  (above).

  comparator_alone_lag (lag_us; IBN = Ip 0.10 / 0.12 / 0.15 uA at -40 / 27 / 125 C; no mismatch run; extracted:
  `signoff run signoff/core.toml -j 2`, build/signoff/core; schematic: the same decks run by hand with
  cells/hold_comparator.spice in place of the extracted netlist):

  | corner | extracted | schematic | vth_mv extracted / schematic | first drawing, extracted (edge reading) |
  |---|---|---|---|---|
  | tt | 0.848 | 0.545 | 14.79 / 14.40 | 1.197 |
  | ss_cold | 0.865 | 0.564 | 14.61 / 14.22 | 1.323 |
  | ss_hot | 0.872 | 0.547 | 18.24 / 17.78 | 1.270 |
  | ff_cold | 0.813 | 0.605 | 11.91 / 11.39 | 1.164 |
  | ff_hot | 0.820 | 0.591 | 14.52 / 13.88 | 1.100 |

  The row (1 us or less) is met extracted at every corner, worst 0.872 us at ss_hot, with DRC clean in both decks
  and LVS matched: `signoff run signoff/core.toml -j 2` passes (SIGNOFF PASS core, every block's row met; five INA
  units). The wiring still costs ~0.3 us: with every wiring cap removed from the extracted netlist the same deck
  reads 0.539 us at tt (the schematic's figure), with O2's 22 fF removed 0.669 us, with O1's 75 fF removed 0.743 us
  (local copies, tt, the drawing with six INA units).

  In the system benches (signoff/reengageclamp.toml, the comparator and the bias extracted with the Schmitt, latch,
  driver and held diode; `signoff sim ... --samples 0`, one bench and corner a run; "5" and "6" are the INA unit
  counts of the drawing run: the last change, five, was rerun at tt and ff_cold and on comparator_dc at ff_hot,
  the other rows are from the drawing with six units):

  | bench, corner | figures (pd 0 / pd 1) |
  |---|---|
  | holding, tt (5) | ihold_ma 84.9 / 79.9; q_held_6us 1 / 1; retriggers 0 / 0; vh_margin_v 2.07 / 1.22 |
  | holding, tt (6) | ihold_ma 84.8 / 79.9; q_held_6us 1 / 1; retriggers 0 / 0; vh_margin_v 2.08 / 1.21 |
  | holding, ff_cold (5) | ihold_ma 88.6 / 92.4; q_held_6us 1 / 1; retriggers 0 / 0; vh_margin_v 1.80 / 1.04 |
  | holding, ff_cold (6) | ihold_ma 91.8 / 92.3; q_held_6us 1 / 1; retriggers 0 / 0; vh_margin_v 1.89 / 1.04 |
  | holding, ss_hot (6) | ihold_ma 70.6 / 65.8; q_held_6us 1 / 1; retriggers 0 / 0; vh_margin_v 2.32 / 1.46 |
  | holding, ss_cold (6) | ihold_ma 73.5 / 71.6; q_held_6us 1 / 1; retriggers 0 / 0; vh_margin_v 1.58 / 0.93 |
  | holding, ff_hot (6) | ihold_ma 82.5 / 79.4; q_held_6us 1 / 1; retriggers 0 / 0; vh_margin_v 2.27 / 1.32 |
  | comparator_lag, tt (6) | lag_us 0.831 (vth_mv 13.93; at the edge 13.76) |
  | comparator_dc, tt (6) | mid_us 0.0026; ivh_max_ua 2.69; trips -0.5 mV to "below", +0.75 mV back to "hold" |
  | wake, tt (6) | t_wake_us 6.77 (V_REF's settling; READY 0.067 us, RST 0.45 us) |
  | startup, tt (6) | ratio_min 1.000 |
  | comparator_lag, ss_cold (6) | lag_us 0.947 (vth_mv 12.47; at the edge 12.30) |
  | comparator_dc, ff_hot (6) | mid_us 0.0012; ivh_max_ua 4.08 (missed, 4 uA): see below |
  | comparator_dc, ff_hot (5) | mid_us 0.0024; ivh_max_ua 3.87; trips -1.5 mV to "below", -0.25 mV back to "hold" |
  comparator_lag with the drawn bias reads more than the comparator alone at ss_cold (0.947 against 0.864 us):
  met, but not with the 0.1 us of margin the alone bench keeps. Every holding corner is met, but the holding current
  came out 20 to 30 mA under the schematic comparator's (tt
  110.2 / 103.8, ss_hot 94.9 / 86.7, ff_cold 125.1 / 124.4 mA, pd 0 / 1): 65.8 (ss_hot, pd 1) to 92.3 mA (ff_cold,
  pd 1). Not traced to the end: the drawn comparator's ~0.3 us more lag is ~6 mA of it (20 mA/us on the ramp); the
  first suspect for the rest is V_REF itself, which VH's droop during the hold pulls down through the pair's ~3 pF
  of gate on IREF (local copies of the holding deck on the drawings just before the last one, pd 0: V_REF 6 to 9 mV
  1 to 6 us after a set at tt and ff_cold, against ~14.5 mV at rest). Not run with the drawn comparator: the
  mismatch rows. With
  the schematic comparator's sigma (11 mA at ss_hot) the low side at ss_hot, pd 1, would be ~33 mA, under 40; the
  high side at ff_cold (sigma 18 mA) ~147 mA, under 150.

The bias is drawn (bias in layout/core.py, 453.6 x 86.3 um, 39157 um2; DRC clean in both decks, LVS matched,
`signoff run signoff/core.toml -j 2`, build/signoff/layb-core): one row of guarded groups under metal-4 rails. Rc (30
legs), RR and Rp (14 legs each, side by side) of 0.35 x 50 um res_high_po in one p+ ring; the 4/4 NMOS units on NB
in one ring: MN1 : MN2 common-centroid (B|B|B/B|A|B/B|B|B), MN2R's eight units in the row above (the replica beside
MN2, next to RR and Rp), MNSD and MNBO above it; the 4/8 PMOS in one n-well ring: the PC mirror (MP5's seven units
about MP6), the PB mirror (MP1, MP2, MP7, MP3), the four cascodes; then the small groups and Csu (16 x 16 um MIM) at
the east end, VH's rail the lowest so that the MIM's top plate reaches it without crossing another rail. The
schematic's ad, as, pd, ps and nf are now Magic's figures of this drawing (signoff extract). Failures met:

- **Latch-up spacing in the tall groups.** LU.2 (9 places, the NB units' five rows, 62 um tall) and LU.3 (6, the
  4/8 PMOS group's three rows, 86 um wide): the middle rows' diffusion lay more than 15 um from the ring. Fix: a tap
  bar across the ring between every two rows, on the ring's metal 1. Looking for the comparator's 1 um gap between
  rows found only some of them: rows are padded to the tallest row's bus count, so the gap is wider where a row has
  fewer buses. The bars now go in every gap of 0.9 um or more between buses with no diffusion in it.
- **The block bench gave no value.** bias_ready's first deck computed PD - {vdd}/2 with `let` in .control, where
  {vdd} is not expanded (ngspice: no such vector). Fix: the differences are bench B-sources, measured as voltages.

  bias_ready (ready_us, PD at VDD/2 falling to READY at VH/2, Q low; the row: 10 us or less; no mismatch run):

  | corner | extracted | schematic | Ip / IREF settled, uA (extracted) |
  |---|---|---|---|
  | tt | 0.064 | 0.029 | 0.119 / 0.137 |
  | ss_cold | 0.071 | 0.030 | 0.085 / 0.119 |
  | ss_hot | 0.094 | 0.041 | 0.132 / 0.137 |
  | ff_cold | 0.047 | 0.023 | 0.113 / 0.145 |
  | ff_hot | 0.066 | 0.019 | 0.175 / 0.170 |

  The row is met at every corner. But READY rises during the start-up kick: when it crosses VH/2 the current in IBN
  is 86x (ss_hot) to 230x (ff_cold) its settled value, extracted (141x to 494x in the schematic), and IREF 38x to
  90x: READY does not yet mark Ip above 70 % of its settled value, as the circuit intends, because MPR's copy of PB
  carries the kick too. READY stays high afterwards (at least VH/2 + 2.25 V from 0.2 us after its rise).
- **comparator_lag at ss_cold: the bias had not settled when the ramp crossed.** With the 8/16 PB mirror the row
  read 1.40 us at ss_cold (0.70 to 0.92 us elsewhere; the comparator alone 0.87 us). Traced in plain runs of the
  sign-off's own deck (ss_cold, the comparator and bias extracted; the fast copy alone, the threshold fixed at the
  sign-off's vth_mv 12.475, internal nodes saved): at the crossing, 17.3 us after Q wakes the bias, IBN was 78.3 nA
  and IREF 112.2 nA against 84.8 and 119.3 nA settled (-7.6 and -6.0 %), so V_REF read 12.47 mV against 13.29 mV
  settled: the threshold the fast copy met was ~0.8 mV under the one the slow copy reads 250 us later, ~0.5 us of
  the ramp. The same deck with the ramp 50 us later read 0.937 us; IREF from an ideal 119.3 nA source 0.973 us; IBN
  from an ideal 84.8 nA sink 1.287 us: V_REF's shortfall is most of it, the slower comparator currents the rest.
  Cause: READY's replica node Y. After the wake it climbs to VH on MPR's excess over MN2R alone (~0.4 Ip with the
  8/16 mirror: MPR over MP2 reads 1.43 at ss_cold) into its ~0.2 pF drawn (136 fF of wiring on a 400 um rail):
  1.6 V at 1 us, 4.4 V only at 18 us (the schematic's Y is at VH within 1 us). Over its last volt the cascode MPCR
  (5/8, 40 um2 of gate) is in triode with its channel following Y, and that channel charge is drawn from its gate
  PCAS, MN2's drain: ~10 nA out of the loop's ~85 nA for ~15 us. Checks (same deck): MPCR's gate on a buffered copy
  of PCAS 0.915 us, MPR's on a buffered PB 1.252 us, MN2R's on a buffered NB 1.655 us; 30 nA more into Y 0.874 us;
  Y's rail moved off NB's and NS's (its 31.5 and 24.6 fF to them down to 3.5 and 7.2 fF, a trial drawing, signoff
  sim) 1.474 us: the coupling was not it. With the 4/8 mirror MPR over MP2 read 1.12 at ss_cold, so Y climbed ~3.5x
  slower and the same charge was drawn at a third of the rate (likely why that drawing read 0.947 us; not rerun).
  Fix: MPCR at 1/1.6, the same W/L at 1/25 of the area, in its own group (the replica's ratio is MPR's; the cascode
  only holds MPR's drain): ~0.4 nA out of PCAS; the bias is 563.4 x 86.3 um. Then INA's NMOS at 1/0.5 in place of 2/1 (the same W/L): a quarter
  of the gate on O2 (~30 fF in all, lifted by MP8's few tens of nA over MN6's), 0.909 to 0.873 us at ss_cold.
  comparator_lag (`signoff sim ... --samples 0`, the comparator and bias extracted):

  | corner | before (CI run) | MPCR 1/1.6 | and INA's NMOS 1/0.5 (vth_mv, vref_mv) |
  |---|---|---|---|
  | tt | 0.846 | 0.848 | 0.802 (13.98, 14.78) |
  | ss_cold | 1.399 | 0.909 | 0.873 (12.50, 14.33) |
  | ss_hot | 0.922 | not run | 0.886 (15.58, 16.68) |
  | ff_cold | 0.764 | not run | 0.712 (12.45, 13.24) |
  | ff_hot | 0.703 | not run | 0.665 (15.45, 15.88) |

  vref_mv (V_REF at 9 us) reads 14.33 mV at ss_cold against 12.88 before: the bias now settles from above, on the
  start-up kick's tail (IREF 127 nA at 9 us, 119.9 at 17 us, 119.3 settled; the trace deck with both changes).
  The other rows on both changes (`signoff sim ... --samples 0`, one bench and corner a run, the six core blocks
  extracted): comparator_dc at ff_hot mid_us 0.0028, ivh_max_ua 3.87, trips -1.25 mV to "below", -0.25 mV back to
  "hold"; at ss_cold mid_us 0.0011, ivh_max_ua 1.73, trips -1.0 / +0.25 mV; at tt, ss_hot and ff_cold ivh_max_ua
  2.55, 2.74 and 2.51, mid_us 0.003 at most; holding (pd 0 / 1; q_held_6us 1 and retriggers 0 in every run) at tt
  ihold_ma 79.7 / 77.7 (77.9 / 76.3 on commit 0dbecea, the same sign-off run), vh_margin_v 1.07 / 1.03; ss_cold 66.7 /
  67.6 mA, vh_margin_v -1 (missed, next item) / 0.75; ss_hot 68.6 / 59.8 mA, 2.30 / 1.26 V; ff_cold 79.1 / 88.0 mA,
  1.67 / 0.88 V; ff_hot 80.4 / 74.5 mA, 0.57 / 1.15 V; holding's tt mismatch run (`signoff sim ... holding --corner
  tt`, 12 fixed-seed samples, pd 0 and 1): ihold_ma 52.9 to 95.5 mA (50.4 to 105.2 in the CI run), vh_margin_v 0.90
  to 1.23 V (0.78 least in the CI run), q_held_6us 1 and retriggers 0 in every sample; wake at ss_cold t_wake_us
  11.18 (16.10 in the CI run: V_REF settles sooner); startup ratio_min 1.000 at tt and ss_cold. Not run on them: the mismatch
  rows at ss_hot and ff_cold, and the other benches and corners. `signoff run signoff/core.toml -j 2` passes (DRC
  clean in both decks, LVS matched, every block row met): comparator_alone_lag 0.802 (tt), 0.832 (ss_cold), 0.836
  (ss_hot), 0.758 (ff_cold), 0.766 us (ff_hot); bias_ready 0.084 (ff_cold) to 0.195 us (ss_cold).
- **The second hold at ss_cold, pd 0, is no longer released within the run (open).** holding at ss_cold (the same
  sign-off runs): pd 1 ihold_ma 67.6, vh_margin_v 0.75; pd 0 ihold_ma 66.7, q_held_6us 1, but vh_margin_v -1: the
  fail-safe did not release the second hold before the run's 105 us. In that phase VH droops at only ~8 mV/us below
  the bench sink's 4.0 V (the core's own draw, pd 0), so it reaches V_UV (~3.4 V) only at ~120 us. Before the MPCR
  change the row was met there only because the comparator released the second hold falsely, at 200 mA, at ~104 us
  with VH at 3.3 V: as VH drooped, Y followed it down and MPCR's channel charge went back into PCAS, lifting V_REF
  from 26.9 to 29.0 mV (the core's VREF node to ground, plain run of the same deck on the earlier extraction); with the
  change V_REF stays at 26.8 to 27.0 mV and the comparator holds. The same deck run to 220 us (plain run, not the
  bench): when the detector trips at VH 3.38 V, Q stalls at ~0.8 VH and VH falls to 2.35 V within 0.2 us and to
  1.38 V by 130 us, and the clamp is released only at 164 us, at VH 1.38 V (vh_margin_v would read 3.28 V: a figure
  the row must not take, so the bench keeps its 105 us). Not traced: what draws VH down at the trip (Q between the rails into the driver
  is the first suspect); it is the fail-safe's, as in "A fast droop of VH carried it past the fail-safe" above.

## V_REF's error while VH droops (C2, fourth round: made, measured, not adopted)

What follows was built and signed off as a drawing (DRC clean, LVS matched) and run in the system benches, and is
not in this release: with it the comparator oscillates near its trips (last item). The cells and drawing stay as the
third round left them, with the lag fix above (MPCR 1/1.6, INA's NMOS 1/0.5).


- **V_REF's sag through R2.** The input pair's gate (~3 pF on R2's node, its n-well on VH) carries C x dVH/dt while
  VH droops in a hold; through R2's ~90 kohm that moved V_REF ~28 % under its static value (third round, above).
  Change: IREF at four times (Ip + Ic/7) and R2 at a quarter, the hysteresis unit MPH at four times (4/8). Schematic
  (holding, `--schematic`, pd 0 / 1): ss_hot 135.9 / 130.2 mA with R2 at a quarter (two 51 um strings in
  parallel), against 87 to 92 mA before: the threshold now stood near the static one, so R2 was shortened to two
  30.6 um strings (0.6 x): ss_hot 86.2 / 79.7, ff_cold 112.1 / 110.4 mA.
- **Four MP7 units of 8/16 stalled the wake.** 3 x 128 um2 more gate on the PB line: READY at ss_cold 4.39 us after
  PD's fall (0.07 us before), wake 21.2 us against 20 (wake, ss_cold, schematic). Fix: MP7 as four 4/8 units (W/L 2,
  MP2's area): the PB line's gate area as before. The ratio across lengths (8 against 16 um) lifts IREF by ~12 % at
  ss_cold (V_REF 16.4 against 14.6 mV at the same R2), taken up in R2's length.
- **A cascode a unit on PCAS slowed the loop.** With MPC7 and MPC6 four units each, PCAS (then MN2's drain, inside the
  loop) carried 6 x 32 um2 more gate: V_REF settled 8.3 us after PD's fall at ss_cold (3.8 us before). Fix: one
  cascode MPC (two 4/8 units) for MP7 and MP6 together. Tried and undone: ending the start-up kick at READY (a
  series NMOS on YB in the kick's path): wake 10.9 us, the loop then crept from 61 % of Ip on its own.
- **The drawn bias lost 36 % of V_REF while VH droops (the holding current 20 to 30 mA low extracted).** With the
  above, holding extracted read ss_hot 53.8 / 46.6 mA against 86.2 / 79.7 on the schematic, and in the hold V_REF
  read 7.4 to 7.8 mV extracted against 10.5 to 10.8 mV (holding, ss_hot, pd 1, plain runs of the sign-off's decks).
  The bias alone (its extraction or schematic with the schematic comparator, VH ramped 5 to 3 V at 0.1 V/us, ss_hot):
  V_REF 12.0 to 5.2 mV extracted, 12.1 to 10.6 mV schematic; after a 1 V step down the extracted V_REF took ~15 us to
  recover, the schematic's ~1 us; static at VH = 4 V they agree (11.89 and 12.02 mV). Cause: every node of the PTAT
  loop on the PMOS side follows VH (PB, PCAS, A1), and a capacitance of it to a ground-referenced net draws
  C x dVH/dt out of the loop, amplified by the loop about 1/(1 - 1/(1 + ln 8)) = 1.5. Drawn, PCAS (MN2's drain) had
  53 fF to NB, 45 to VSS, 35 to SU and 15 to S2 (metal-4 rails interleaved by span, and MN2's eight drain columns).
  Removing the extracted capacitors of one net at a time (V_REF at VH = 4 V on the ramp, 6.24 mV with all) pointed at
  PCAS (8.47), NB (7.57) and PB (7.06); all capacitors removed, 9.60 mV. Fixes, each run on the same ramp: the rails of
  A1, PCAS, PB and PC next to VH's under a VH shield rail (7.11 mV); PCAS from its own generator (MPG1, MPG2, MNG),
  outside the loop, MN2 into PB (7.59 mV); MN2 cascoded by MNC2 (gate on NS), so its drain wiring sits on a
  ground-referenced node (9.05 mV, static 11.43; schematic 10.80 / 11.94). What is left: PB's ~60 fF to NS, VSS and
  the enable nets (MP3's drain and MNC2's gate beside PB), and NB's ~50 fF to nets that follow VH.
- **Where the rows stood with it (extracted, `signoff sim` runs).** holding, pd 0 / 1: ss_hot 69.5 / 63.3 mA, ff_cold 101.7 / 98.4,
  ss_cold 75.2 / 70.2 (vh_margin_v 1.41 / 0.31); comparator_lag at ss_cold 0.779 us; wake at ss_cold 3.76 us (16.1 in
  the last CI run). Mismatch, 12 fixed-seed samples (first phase): ss_hot pd 0 mean 70.8, sigma 9.1, mean - 3 sigma
  43.4 mA (met); pd 1 mean 62.8, sigma 8.1, 38.4 mA (missed, 28.9 before); ff_cold pd 1 mean 96.9, sigma 14.4, mean +
  3 sigma 140.2 mA (met, 138.8 before); pd 0 samples 1 and 8 release at 204.6 and 205.2 mA when the on-time runs out,
  the other ten 77.5 to 117.7 mA (bounds -5.7 to 244.3 mA). No length of R2 meets both: 5 % more V_REF puts ss_hot
  pd 1 at ~40.3 and ff_cold pd 1 at ~147 mA, with the early releases at ff_cold pd 0 more likely.
- **The early releases at ff_cold, pd 0 (open, traced in part).** Sample 8 (the sign-off's deck, run with its
  start-up file, ngbehavior=hsa): RST rises 0.35 us after the set with V_SNS 12.8 mV and V_REF -7.7 mV (the pulse's
  kick on R2's node), falls at 16.5 us and rises again at 17.0 to 17.3 us with V_SNS 13.1 against V_REF 5.5 mV: the
  comparator says "below" with 7 mV or more of "hold" at its input, while VH falls from 6.1 V after the pulse, and the
  latch resets at 17.5 us when the on-time runs out. The same deck without the start-up file (ngspice's default
  compatibility) holds: RST stays low and V_REF 7.5 to 7.8 mV. So either stage 2's balance (MP8 on the IBN line against
  MN6) moves with VH's slope after the pulse, or the solver mode decides it; not told apart.
- **The second phase's bench sink collapsed the bias.** At 12 uA (VH falling ~0.5 V/us) the drawn bias's loop fell
  to ~15 % of its current, and when the sink let go at 4.1 V the comparator, recovering, said "below" with V_SNS at
  13.5 and V_REF at 1.5 mV and released the clamp at 200 mA (holding, ff_cold, pd 0, extracted: vuv_v read 4.75 V, VH
  where the gate began to lag VH's fall, and vh_margin_v -0.30 V). The last CI run's vuv_v of 3.35 to 4.01 V at
  tt, ss_cold, ff_cold and ff_hot, pd 0, are likely the same misfire (not rerun on that design). Fix: the sink at 4 uA:
  vuv_v 2.864 V against 2.863 V with no sink at all (plain runs of the sign-off's deck, ff_cold, pd 0; 145 against
  169 s). Not adopted with the rest: on the release's bias the 4 uA sink leaves more corners' second hold above
  V_UV at the run's end (ss_cold, pd 0, already is at 12 uA: holding_vh_margin, above), so the bench keeps 12 uA, and
  the second phase's vuv_v at pd 0 stays suspect where it reads above the block bench's V_UV (signoff/pending).
- **The comparator oscillated near its trips (why it was not adopted).** The whole sign-off on the fourth round
  (`signoff run`, 1343 s on 6 cores) failed comparator_no_crowbar_rest: ivh_max_ua 12.4 (ff_hot), 11.1 (ff_cold),
  7.4 (tt), 5.6 (ss_hot), 3.96 uA (ss_cold) against 4. A plain run of the ff_hot deck (its start-up file) shows a
  ~1.3 MHz oscillation on the steps from -1.0 to +0.5 mV: O2B toggles every ~0.37 us, V_REF swings 5.7 to 20.7 mV
  with each edge (the hysteresis node HS, at VH while its switch is off, dumps its charge into R2's node as the
  switch closes), and the comparator returns to "hold" with V_SNS ~0.8 mV under V_REF. Tried, each `--schematic`
  at ff_hot (the schematic oscillates too, 10.0 uA): the switch moved above MPH (HS never at VH) 10.9 uA; MPH at 1/2
  in place of 4/8 (an eighth of its gate on IBN) 10.9 uA (tt 7.6). Not traced further. The same row reads 3.87 uA at
  ff_hot on this release's comparator (MPH 1/8 into R2's 102 um). Also measured on the fourth round, in the same
  sign-off run: holding_current_mismatch_ss_hot pd 1 mean - 3 sigma 26.1 mA (mean 64.8, sigma 12.9), and at
  ff_cold three samples released at 202 to 205 mA (pd 0 samples 1 and 11, pd 1 sample 11).

## The fail-safe regenerates (D1)

- **The fail-safe release stalled on a slow droop.** With the detector's output OKB following VH's droop (no
  feedback) and the reset (MR1B on UV in series with MR2 on EXP) ratioed against INV_A's 4 um PMOS, Q sat between
  the rails while VH drooped through V_UV: latch_droop (schematic, ss_cold, 10 mV/us) held Q / VH between 0.2 and
  0.8 for 2.42 us; in the whole macro the driver's stages and the latch's PMOS then crowbarred VH down and the array,
  its gate at VH, carried the supply. Fix (cells/sr_latch.spice): (1) a hysteresis in the V_UV detector: RB is
  tapped at t = 0.8 b (RBA 1600 um over RBB 6400 um); MUS (gate b) acts through MUSX (gate UVB) while VH is good,
  MUS2 (gate t) through MUS2X (gate UV) once OKB has started to say "VH low", so the edge regenerates and VH must rise
  0.32 to 0.35 V above V_UV (schematic, every corner) to say "good" again; (2) the request REQ = NOR(UVB, EXPB,
  TRIG) = UV AND EXP AND NOT TRIG drives QB to VH through MQH (2 um, gate REQB), so INV_A's pull-up is off and Q
  falls through MNA and the reset stack with nothing against it, and GATE (Q OR TRIG) with it. latch_droop
  (extracted, tt and ss_cold, 1, 10 and 100 mV/us): Q between 0.2 and 0.8 VH for 5 to 18 ns, Q / VH ~0 at the end.
  V_UV as before within 4 mV (schematic, VH ramped at 25 mV/us with TRIG high: 2.981 V tt, 3.407 ss_cold, 2.560
  ss_hot, 3.219 ff_cold, 2.375 ff_hot; the return 3.320, 3.761, 2.913, 3.548, 2.695 V).
- **The hysteresis's second sense device lowered V_UV at the hot corners.** With MUS2 on the tap always on (no
  MUS2X), it added to MUS's pull-down: V_UV 20 mV lower at ss_hot (2.544 against 2.563 V) and ff_hot (2.358 against
  2.379 V, 0.07 V under the bias's 2.43 V floor, the budget's 0.05 V exceeded; schematic, the same ramp). Fix: MUS2X
  (gate UV) lets MUS2 act only once the detector says "VH low"; the falling trip is MUS's alone again.
- **A tap at 0.7 b gave too much hysteresis.** 0.52 V (tt) and 0.55 V (ss_cold): the detector woke "good" only above
  3.96 V at ss_cold. Fix: the tap at 0.8 b, 0.32 to 0.35 V.
- **A PMOS in series with INV_A's pull-up slowed the set.** The request first opened MPA's path (MPX, 8 um, gate
  REQ): TRIG to Q 0.78 ns at ss_cold and 0.73 ns at tt (extracted, latch_ontime) against 0.60 ns before (schematic
  0.38 against 0.31 ns). Fix: the request drives QB to VH (MQH) instead, off the set's path: 0.64 ns at ss_cold,
  0.59 ns at tt (extracted; the rest of the 0.04 ns is the wider cell's Q and QB tracks).
- **latch_droop: the set pulled VH under V_UV.** The draft deck fed VH from its source through 100 kohm from the
  start: the set's charge into the driver's stages and the 13 pF gate pulled VH from 4.2 to 2.8 V (ss_cold), under
  V_UV, and the fail-safe reset the latch as the on-time ran out (q_set 8e-7, "not set"). Fix: a 1 ohm switch
  parallel to the 100 kohm until 15 us, so VH is at {vdd} when the detector wakes and the on-time runs out.
- **latch_droop: one solver step jumped over the trip.** With ngspice's own step control on the ramp (nostepsizelimit,
  steps of 5 to 20 us), Q went from VH to VSS in one ~0.4 us step, VH 0.44 V lower, at VH 3.25 V against the
  detector's 2.97 V (extracted, tt, 10 mV/us): q_mid_us read 0 for any latch. A bound of ~1 mV of VH a step (a sine
  of 10 mV / rate period into 1 pF, on no node of the circuit) still let Q fall in one 30 ns step. Fix: the bound on
  the ramp and 1 ns from the detector's first move (OKB above 0.3 V) until Q and GATE are low.
- **slow_droop does not reach the D1 droop rate (open).** On the macro as landed (the old latch's extraction, ss_cold,
  pd 0) VH droops at ~40 mV/us through V_UV (the core's own ~0.8 uA and the bench's 0.1 uA on 20 pF) and the old
  latch released 2.8 ns after Q's fall (61.5 us, VH 3.16 V), as the new one does (2.4 ns, 62.3 us). The ~8 mV/us
  droop at V_UV is holding's second phase at ss_cold, pd 0 (VH 4.06 V at 41 us to 3.55 V at 103 us, after the
  12 uA bench sink). There VH reaches V_UV only at ~124 us, after the deck's 105 us, so holding_vh_margin reads -1
  (the second hold not released within the run) with the new latch too. A plain copy of that run extended to 170 us
  (extracted core, ss_cold, pd 0): the fail-safe released the second hold at 124.9 us at 200.7 mA, Q between 0.2
  and 0.8 VH for 9.3 ns, vuv_v 3.06 V, vh_margin_v 1.63 V (the landed latch: Q stalled and VH fell to 1.4 V before
  a release at 164 us). Fix (benches/holding.sp): the run goes on to 150 us at most (it still ends at the second
  release), so the slowest droop's fail-safe release lies inside it.
- **slow_droop at ss_hot, pd 0: the clamp retriggers after the fail-safe's release (open).** The release itself is
  clean (4.4 ns from Q's fall at 70.3 us, VH 2.29 V), but the rail, recovering at ~200 V/us (200 mA into 1 nF), sets
  the latch again within ~0.2 us with the rail near 2.2 V: ARM is at VH (1.5 to 2.2 V there), too low for the
  detector's shunt to hold DET down. Each new hold starts with VH under V_UV and ends at the on-time, so the clamp
  cycles: 3 sets after the release, rail_end 0.058 (extracted, pd 0); pd 1 recovers after 2 sets (rail_end 1.0).
  The landed latch does the same on this bench (3 sets, rail_end 0.090): a retrigger of the release with V_UV under
  3 V (2.56 V at ss_hot), not the latch's regeneration. ss_cold, tt, ff_cold and ff_hot recover with no set after
  the release, at pd 0 and 1.

## A bias that restarts and a trip independent of VH's slope (D2, D3, D4): made, measured, not adopted

Both blocks below were redesigned, drawn (DRC and LVS clean) and measured on their block benches (bias_droop,
comparator_slope, with their rows), the comparator in two rounds (R2M; the pair's wells on its tail), but neither is
in this release: in the whole macro each broke the holding bench,
a locked row. This release keeps the drawn bias and comparator of the release before (R2 102 um), the two block
benches and their rows (open, signoff/pending), and these records.

- **The restarting bias in the holding bench** (its design below, extracted with the rest of the core; holding, tt,
  pd 0, this release's latch and comparator): the clamp released at 198.1 mA when the on-time ran out, with VH at
  2.06 V: VH collapsed within ~5 us of the pulse. Cause: the start-up (MS, MS2, W/L 1/2, gates on RDB = !READY at VH,
  pulling PB and PCAS into VSS) acts while READY is low after the pulse, pulls the PB line far down, and every PB copy
  then conducts: milliamperes from the 20 pF reservoir. Tried: MS, MS2 at 0.42/20 (a kick of tens of uA): VH held
  (4.29 V at the release), but V_REF read 16 to 24 mV against its static ~14 mV in the 3 us after the pulse, while
  VH fell ~0.3 V/us, and the comparator released at 202.0 mA at the on-time's end (extracted). The same with CS2
  removed (schematic): held, 100.7 mA; with CS2 (schematic): 153.5 mA: CS2 returns more than the lines take at
  that droop. With the comparator's R2 at 58.8 um as well (extracted): pd 0 met (tt 56.3, ss_hot 49.9, ff_cold 58.8
  mA), but at pd 1 the clamp released at 199 mA (tt, ff_cold) with VH at 2.3 V: the bias wakes with Q, READY is low
  for microseconds, and the kick through the PB copies draws ~0.3 mA from VH. Open: a kick limited to a fraction of
  Ip at any VH (its own current source, not a switch to VSS), and CS2 sized against the droop of the macro's hold.
- **The comparator re-centred without its slope fix** (R2 58.8 um, MPH 1/4.8, the bias of this release, extracted):
  holding tt 39.9 / 37.3 mA and ss_hot 29.3 / 26.1 mA (pd 0 / 1), under 40 mA: with V_REF still sagging while VH
  droops (the pair's gate-to-well path and the bias's lines), the static threshold cannot be re-centred alone.
  comparator_dc at ff_hot met (3.88 uA).

### The bias through a stopped loop and a drooping VH (bias_droop)

The bias must restart whenever its loop is near zero with EN high, and READY must fall when it is. Block bench
bias_droop (PD low, Q high, every corner, extracted unless said). What was tried, cause and fix:

- **Bootstrap capacitors stalled the wake kick.** With PB, PCAS and PC each bootstrapped to VH (MIM 20 x 24, 24 x 24
  and 12 x 24 um, ~5x each line's capacitance to the rest), the edge-triggered kick (Csu discharged by MNSD, a 4/4
  copy of MN1) ended before the lines had moved ~3.6 pC: Ip 2 nA 39 us after PD fell (bias_ready, tt, schematic).
  Fix then: MNSD 1/4 (ready 0.22 us, tt, extracted); the edge-triggered kick has since gone (below).
- **A stopped loop never restarted.** PB shorted to VH for 1 us at pd 0: the kick acts only on EN rising, so the loop
  stayed at zero and READY at VH (ready_stopped 1.0, IREF not back by 40 us; tt, schematic). Fix: the kick runs
  whenever READY is low with EN high (MS, MS2 gated by RDB = !READY), and READY comes from detectors that read a
  dead loop as "not ready".
- **READY could not fall fast through Y.** Y (~0.15 pF) is pulled down by MN2R at ~Ip and must swing ~4 V: microseconds.
  Fix: Z, a small node (a PB copy against an NB copy): when the PB side stops, NB (~1 pF of gates) decays over
  ~0.5 us, so MZN pulls Z down at once. On the long metal-4 rail Z was 165 fF and READY did not fall at all in the
  stop (tt); Z's devices in one cluster: 81 fF; then 2 Ip / 3 Ip of MZN at 4/4: READY fell 0.35 to 0.5 us into the
  stop; short devices (MZP 2/2, MZN 1/1) x 5: 0.22 us at tt, met at tt, ss_hot and the ff corners, 0.40 us at
  ss_cold (ready_stopped 1.0 from 0.3 us there, the row missed).
- **The kick into NB locked itself on.** With MEN's source on NB the kick lifts NB, so the detectors' NB copies win:
  at ff_hot Z rested at 4.2 V, READY low, the kick on for good and IREF at 16 uA (bias_ready not measured, extracted).
  Fix: the kick pulls PB and PCAS towards VSS; the PB side then feeds NB through MP1.
- **Z2's ratio was too tight.** An NB copy 1/2 against a PB copy 1/8 left Z2 at 2.3 V with READY at half VH and IREF at
  0.18 uA (tt). Fix: MZ2N 4/4 (~Ip) against MZ2P 1/8 (~Ip/4).
- **The NB side collapsed under a live PB side.** VH falling at 1 V/us, ss_cold: NB fell 0.3 V while the bootstrapped
  PB kept its Vsg, IREF fell to ~3 % of its static value and stayed there, and Y and Z (PB copies against NB copies)
  read "running" (iref_share_1 0.04). Fix: Z2, an NB copy against a weaker PB copy, pulls READY low then (0.94).
- **The bootstrap capacitors do not cure a steady droop on the drawn block.** Extracted, IREF fell to 0.42 of its
  static value at 0.1 V/us and 0.03 at 1 V/us (tt), the committed bootstrap alone as much as with the new start-up.
  Cause: while VH falls at s, each line's capacitance to nodes that do not follow VH (drawn: PB ~110 fF, PCAS
  ~105 fF, to VSS, NB, RDB, NS; NB ~110 fF to nodes that do) takes C x s from the loop in steady state, and a
  capacitor to VH returns none of it (it only makes the line follow at once). Sensitivity, schematic, tt, 0.1 V/us:
  100 fF PCAS-VSS 0.97 -> 0.86, 60 fF PB-VSS -> 0.90, 60 fF NB-VH -> 0.95. Fixes: rails reordered (PB, PCAS, PC
  beside VH; NB between VSS and NS): 0.42 -> 0.65; CS2, 14 x 14 um of MIM from VH to MN2's source, which draws
  ~0.4 pF x s from S2 through MN2 while VH falls: 0.98 to 0.995 at 0.1 V/us and 0.94 to 0.96 at 1 V/us, every
  corner. Rising VH pushes S2 up and throttles MN2 for ~Rp x C = 0.3 us: the start-up covers it.
- **Restart after a stop is slow with the bootstrap capacitors (open).** The loop's small-signal settling, a 10 nA
  step into NB for 1 us (tt, schematic): tau ~4 us with the bootstrap capacitors, ~1.3 us without. Every kick lands
  far above or below the operating point and the last 5 % takes ~3 tau: restart_us 13 to 20 us over corners
  (extracted). Tried, tt / ss_hot, schematic: kick MS 0.42/20 or 0.42/8 (15, 15 us), a kick held by an NB copy on
  its gate (16 to 17 us), the kick on PB only (16 / 21 us) or PCAS only (15 / 18 us), into VSS (14 / 17 us); bootstrap
  capacitors at 1/4 of their area 6.7 / 8.0 us (iref_share_1 0.71 / 0.74); none 4.3 / 4.9 us (share_1 0.63 / 0.66,
  schematic). The restart row and the bootstrap capacitors' size pull against each other. The system bench wake,
  with them: 16.6 us at tt and 18.4 us at ss_cold against 20 (V_REF's settling; 4.4 to 11.2 us before them).
  With CS2 in place they are no longer needed for the droop: removed (extracted, CS2 only): iref_share_0p1 0.984 to
  0.990, iref_share_1 0.84 to 0.92 at every corner, restart_us 4.6 (ss_hot, ff_cold), 5.1 (tt), 5.6 (ss_cold) and
  11.0 us (ff_hot: IREF undershoots to 0.94 of its value ~9 us after the release and recovers over ~5 us, not traced;
  likely MPCR's channel charge drawn from PCAS while Y climbs, as on a wake).
- **READY at ss_cold.** READY reaches VH/2 0.29 us into the stop at ss_cold (ready_stopped 0.62 from 0.3 us), 0.07
  to 0.19 us elsewhere: RZ1's threshold is VH - |Vtp|, highest in volts at ss_cold, where Ip is lowest. MZN at 5 x 1/1
  (~5 Ip) already costs ~0.6 uA awake (standby with PD low 2.20 uA at tt against 1.38 before, limit 3).

### The holding comparator's trip and VH's slope (D3, first round: R2M)

- **Where the slope entered.** MPB's gate sits on R2's node with the pair's n-well on VH, so its gate-to-well
  capacitance (~0.45 pF in weak inversion) carried C x dVH/dt into V_REF alone while VH drooped; MPA's gate sat on R1
  (~100 ohm). comparator_slope (bias and comparator, VH 4.6 V at the trip, tt, extracted, R2 102 um): trip 13.80 mV
  with VH flat, and neither sloped copy tripped while its V_SNS fell 7.5 mV below the flat trip.
- **Fix: R2M, R2's matched copy, from SNS to MPA's gate (GA).** It carries no DC current, so it does not enter the
  threshold; both gates then see the same resistance and the same capacitance to the well, and the drop is
  common-mode (~-13 mV on both gates at 0.3 V/us, 102 um). Drawn interleaved with R2 in R1's ring (BCBCCBCB), GA on its
  own metal-4 rail between SNS's and IREF's: extracted, IREF has 41 fF to VH and GA 38 fF. Rejected: the pair's wells on
  T (T ~1 V lower without body effect; the strong-inversion 2/16 load, which keeps the load's offset share ~1/3, no
  longer fits under it), and a lower-impedance V_REF (a larger IREF into a shorter R2 made the comparator oscillate near
  its trips in the fourth round, above). The other VH-slope paths checked: the pair's drain junctions (DA, O1) cancel
  through the 1:1 mirror; MPF0's on O1, MPHS's and the bias's output device on IREF are a few fF (~0.3 mV at 0.3
  V/us). What is left is the bias's IREF itself: with VH held at 24 mV of V_SNS (no trip), IREF fell 148 to 129 nA at
  0.3 V/us (schematic bias before the bootstrap) and 148 to 80 nA at 0.1 V/us, 54 nA at 0.3 V/us (the bootstrapped bias
  extracted, tt), while V_REF - V_GA followed IREF x R2 to 0.1 mV: the comparator's own part is gone.
- **Figures (comparator_slope, tt).** Bias and comparator both schematic, before the bootstrap: slope_err_pct 5.7 %;
  with it: trips 13.53 / 13.13 / 13.22 mV (the 0.3 V/us copy at 5.0 V, before the fourth pass). The comparator
  extracted with the schematic bias (a scratch run of the sign-off's deck): 13.84 / 13.45 / 13.37 mV, 3.4 %. Both
  extracted: no figure (the 0.3 V/us copy never trips; the bias's extraction sags as above).
- **The bench's first draft read the wrong thing.** It moved VH's ramp so that each sloped copy passed 4.6 V at the
  flat copy's trip time, on a 0.25 mV/us V_SNS ramp. The threshold moves with VH's level (~0.8 mV/V, tt, schematic:
  14.27 mV at 6.1 V, 13.64 at 4.6 V), so when the sloped trip came later, the copy sat at 6.1 V longer and tripped
  there, flat (trip_s03 14.27 mV at VH 6.09 V, 4.6 % "error" that was no slope at all). Fix: VH's ramps stay put and
  each copy's V_SNS ramp moves (a third pass by the second's error, a fourth by a secant through both, since the trip
  moves with VH); V_SNS falls at 1 mV/us, four times the threshold's own drift at 0.3 V/us (at 0.5 mV/us copy 3 was
  only ~2 mV above its threshold when its slope began and tripped on the onset, tt, comparator extracted); a sloped
  trip more than 0.25 V of VH from 4.6 V gives no figure. The first draft also started V_SNS at 15.4 mV, under V_REF
  at ff_hot (~16.5 mV, R2 102 um).
- **Re-centring R2.** Static threshold (comparator_threshold, VH 4.5 V, extracted) at 102 um: ss_cold 149.9, ss_hot
  156.9, tt 172.2, ff_cold 187.6, ff_hot 199.2 mA. At 58.8 um (four 14.7 um legs, ~60 kohm): 84.0, 87.4, 99.2, 108.9,
  112.5 mA.
- **The return step shrank with R2.** MPH's eighth of a unit into 58.8 um gave ~0.5 mV: comparator_dc (tt, extracted)
  read 4.5 to 8.8 uA from VH on the steps 0 to +1 mV above the return trip (comparator_no_crowbar_rest missed, 8.80
  against 4 uA), the last stages resting between the rails. Fix: MPH 1/4.8 (the step's ~0.75 mV kept): 2.55 uA, trips
  at -0.75 / +0.75 mV, mid_us 0.001.
- **comparator_lag at ss_cold, 0.99 us (extracted; 0.58 on the schematic).** R2M is not the cause: its legs cut to
  0.5 um in the extracted netlist gave 0.95 us. tt 0.54, ss_hot 0.47 us.
- **The holding bench with R2M: a release at the on-time's end after the pulse (ff_cold, pd 1; open).** Holding, the
  sign-off's deck with the bias's schematic from before the bootstrap and the rest extracted (scratch runs), pd 0 / 1:
  tt 91.6 / 85.0, ss_hot 76.7 / 71.5, ff_cold 97.2 / 203.0 mA. At ff_cold, pd 1 the latch released at 17.41 us, when
  the on-time ran out: VH drooped ~7 V/us after the pulse while the bias woke, both gates fell ~0.2 V (GA -232, V_REF
  -184 mV at 15.2 us), GA recovered slower (-137 against -60 mV at 15.3 us, RST high at 15.36 us) and the comparator
  stayed "below" for 2 us. The same deck with the comparator of R2 102 um and no R2M (GA on SNS, 100 ohm) held and
  released at 120 mA. Cause, as read: far from balance the two gates no longer load alike (the conducting device's
  gate couples to T, which follows VH through the body effect; the other's to its well), so the injection is no longer
  common-mode, and on ~60 kohm MPA's gate (MPA conducting, its channel's capacitance on GA) recovers with a time
  constant of ~0.4 us. Tried: 2 pF from T to VSS (T slower than VH's droop): no change (203.6 mA, RST up at 15.39 us).
  Not tried for lack of time: the pair's wells on T, which removes the pair's coupling to VH altogether (scratch
  schematic, VH 4.6 V: T 1.09 V at tt, 1.21 at ss_cold, 0.99 at ff_hot, with DA only 26 to 72 mV under it, so the
  2/16 load must give way to one of ~0.25 V less Vgs, e.g. 16/8 for the same input-referred share, at the cost of ~0.5
  pF on DA: the 32/8 load's ~0.3 us of lag, above).
- **The bootstrapped bias in the holding bench (merged, tt, extracted; open, in the bias).** Holding tt pd 0 released
  at 203.4 mA (on-time's end) and pd 1 at 1.9 mA (the fail-safe at V_UV); ss_hot 201.6 / 36.4 mA, ff_cold 205.1 /
  201.2 mA (pd 0 / 1, scratch runs of the deck at those corners, everything extracted). The same tt pd 0
  deck with the bias's schematic from before the bootstrap held (91.6 mA). After the pulse the bootstrapped bias's IREF
  read ~2.5 times its static value for microseconds (V_REF - V_GA + V_SNS ~22 to 27 mV against 8.8, 1 us after the
  pulse; its schematic the same), so the comparator said "below"; during a slow droop its extraction's IREF sagged
  (148 to 80 nA at 0.1 V/us, 54 nA at 0.3 V/us, comparator_slope's copies with V_SNS held high, tt), so the 0.3 V/us
  copy of comparator_slope never trips with both blocks extracted.
- **comparator_dc at ff_hot with R2M: the return to "hold" oscillates (open).** comparator_no_crowbar_rest missed at
  ff_hot: ivh_max_ua 9.97 (extracted; tt 2.55): trips at -1.5 and +0.25 mV, 6.5 to 10 uA on the steps +0.25 to
  +0.75 mV going up. A plain run of the deck with more nodes saved: RST rises six times in 8 us on the +0.5 mV step,
  V_REF swings -11 to +42 mV and O2B 0 to 5.5 V, the fourth round's oscillation (HS's charge into R2's node at each
  edge), now that GA too sits on ~60 kohm and takes the decision's kickback. Tried, each in the extracted netlist
  (plain runs): 2 pF from IREF to KS and from GA to SNS, so that a kick divides by more capacitance: ivh_max_ua 9.41,
  V_REF 3.3 to 21.4 mV, still oscillating; the same capacitors on the ff_cold, pd 1 holding case above: 202.9 mA, no
  change. MPH at 1/8 with R2 58.8 um missed at tt instead (8.80 uA, above).
- **Slope bench figures.** The comparator extracted with the bootstrapped bias's schematic (scratch runs of the
  sign-off's deck, R2 58.8 um): tt 7.75 / 7.58 / 7.71 mV (flat / 0.1 / 0.3 V/us), 2.2 %; ss_cold 6.74 / 6.51 / 6.60,
  3.4 %; ss_hot 8.36 / 8.22 / 8.49, 1.7 %; ff_cold 6.82 / 6.65 / 6.67, 2.5 %; ff_hot 8.15 / 8.05 / 8.23, 1.1 %; every
  sloped trip at 4.58 V. Both extracted (the sign-off's runs): no figure at any corner; ss_hot 8.03 / 4.69 mV (-42 %)
  and the 0.3 V/us copy at 4.10 V, ff_hot 8.16 / 5.45 mV (-33 %), 3.98 V; at tt, ss_cold and ff_cold the 0.3 V/us copy
  never trips in the fourth pass.

### The holding comparator's pair on its own tail (D3, second round)

The first round's R2M (R2's matched copy in MPA's gate path) made VH's slope common-mode near balance, but broke two
rows: the release after the pulse at ff_cold, pd 1 (203 mA at the on-time's end: far from balance the two gates load
unlike and MPA's gate recovers slowly on ~60 kohm), and comparator_dc at ff_hot (the return to "hold" oscillated,
9.97 uA from VH against 4). This round is on the bias of the main line (cells/bias.spice and layout/core.py's bias()
from before its bootstrap capacitors).

- **The pair's n-wells on T.** Source and well tied (their own n-well, ring and tap bar on T, apart from VH's): the
  gates have no capacitance to VH at all, and the wells' capacitance to the substrate loads T, which is common-mode.
  R2M is gone (MPA's gate back on SNS, R1's ~100 ohm). Without body effect T sits at 0.92 (ff_hot) to 1.23 V (ss_cold)
  at the trip (comparator_threshold, VH 4.5 V, Q high, extracted), ~0.7 V lower than with the wells on VH.
- **The load for the lower T.** The 2/16 strong-inversion mirror (Vgs ~1.1 V at 0.5 uA) left DA only 26 to 72 mV
  under T. Sized from sizing/tables (gm/ID, L 8): at W/L 2 and 0.5 uA a side the NMOS Vgs is ~0.65 (ff_hot) to 0.93 V
  (ss_cold); at that inversion (gm/ID ~15 to 22, near the pair's) the load's share of the offset is its sigma_Vt
  times ~0.9, so the area keeps it: 24/12 (288 um2, 0.48 mV a device) against 16/8 (128 um2, ~1.5 x the share).
  Measured: DA 0.20 (ff_hot) to 0.31 V (ss_cold) under T at the trip (tt 0.27, ss_hot 0.25, ff_cold 0.26; extracted);
  apportioning (sizing/apportion.py --only, tt, schematic): MN3A / MN3B 5.57 / 5.50 mA a device against 5.18 / 5.40
  with 2/16, the pair 4.41 / 4.36 mA, rss of the five 11.4 mA at 98.0 mA. The whole table (sizing/tables/
  apportion_tt.csv, the main line's bias): 97.96 mA, sigma 12.89 mA (13.2 %; 96.66 / 12.55 mA in the first round, R2M
  and the bootstrapped bias), MN3A / MN3B 5.59 / 5.52, MND 5.49, MPA / MPB 4.43 / 4.34 mA.
- **R2 re-centred.** The pair without body effect trips ~0.7 to 1.1 mV past V_REF, so the thresholds rose (schematic,
  58.8 um: 93.6 to 127.9 mA). comparator_threshold (ihold_static_ma, extracted): R2 52.8 um: ss_cold 86.0, ss_hot 95.0,
  tt 103.6, ff_cold 111.0, ff_hot 120.3 mA; R2 51.2 um (four legs of 12.8 um, adopted): 83.5, 92.4, 100.9, 108.1,
  117.0 mA.
- **comparator_lag (extracted): ss_cold 0.93, tt 0.85 us** (0.99 / 0.54 with the wells on VH and 2/16): the 24/12
  mirror's ~1.5 pF on DA puts its pole at ~0.15 us boosted; the ss_cold figure improved with the pair's lower T
  (MPA further from triode); ff_hot 0.84, ff_cold 0.73 us, ss_hot 1.03 us (missed; 0.47 with the wells on VH and 2/16:
  open, the 24/12 mirror's pole is slowest at ss_hot, where its gm/ID is lowest and the tail's current too). comparator_alone_lag (signoff/core.toml, extracted): ss_cold 0.86, ss_hot
  0.97, tt 0.85, ff_cold 0.78, ff_hot 0.90 us.
- **comparator_dc at ff_hot, three tries.** (1) R2 51.2 um, INA's pull-up five units: ivh_max_ua 8.34 (tt 2.59), trips
  -0.25 / +1.25 mV; with R2 52.8 um 3.92 uA. The steps just below the return trip read 3.3 to 4.0 uA: in "below" O2
  comes down off VH as the input nears the return trip and INA's pull-up conducts through its NMOS, up to its starved
  units' current (~1 uA at ff_hot) on top of the 2.9 uA at rest; a plain rerun of the deck returned at +1.0 mV after
  3.6 us on the step with 4.0 uA before it and a kick of V_REF from 2.0 to 17.2 mV at the decision. (2) MPH's switch at
  its source (VH to HS, MPH from HS into IREF) in place of its drain, so that HS's charge and MPHS's channel charge no
  longer land on V_REF: worse, 11.19 uA (two steps resting between the rails, return trip +2.25 mV). (3) INA's pull-up
  four units (one unit's place a dummy beside MPD): 3.72 uA, mid_us 0.0016 (tt 2.46 uA), trips -0.25 / +1.25 mV
  (tt +0.5 / +2.0).
- **Holding (the sign-off's deck without its mismatch rows).** Everything extracted, INA four units: ff_cold pd 1
  62.4 mA (the first round's failing case), tt pd 0 204.1 mA (missed: released at the on-time's end, 18.74 us),
  tt pd 1 53.9, ss_hot pd 0 46.6, ss_hot pd 1 42.3 mA; ff_cold pd 0 199.9 mA (missed). With five units: ff_cold pd 0
  205.0 (missed), pd 1 62.3, tt pd 0 56.5 (holding_vh_margin -0.15 V, missed), pd 1 53.5, ss_hot pd 0 46.5, pd 1
  41.7 mA. The bias's schematic with the comparator extracted (scratch runs): four units ff_cold pd 0 / 1 93.2 / 90.6,
  tt pd 0 / 1 86.7 / 81.1, ss_hot pd 0 / 1 74.7 / 68.4 mA; five units ff_cold 93.5 / 91.2, tt 86.8 / 81.0, ss_hot 74.6 / 68.6 mA, every VH margin 0.77 V or
  more.
- **The releases at the on-time's end with the bias extracted are the bias's.** With the extracted bias, V_REF reads
  26 to 43 mV (~4 x its static ~7.5 mV) for ~2.5 us after the pulse (tt, pd 0; ff_cold, pd 0 the same), so the
  comparator says "below" while the clamp carries 200 mA and the latch's reset acts at the on-time's end. The same
  ff_cold, pd 0 deck with the first round's comparator (wells on VH, R2M) in place of this one released at the
  on-time's end too, with the same V_REF burst (plain runs of the sign-off's deck). With five units the comparator
  recovered from that burst at tt, pd 0 (56.5 mA); with four, O2B rose too slowly after it (3.1 V at 18.0 us, 4.0 V at
  18.5 us), INB, the NAND and the output inverter crowbarred VH down (5.38 to 4.36 V in 0.3 us) and the reset acted at
  the on-time's end: the first round's failure with fewer units, here only after the bias's burst (the bias's
  schematic: 86.7 mA). The low holding currents with the bias extracted (42 to 62 mA against static thresholds of 92
  to 108 mA) are V_REF sagging while VH droops, the bias's too.
- **comparator_slope.** Both extracted: ff_hot 33.6 % (trips 8.11 / 5.41 / 10.83 mV flat / 0.1 / 0.3 V/us), tt and
  ss_cold no figure (a sloped copy never trips), as in the first round with both extracted. The comparator extracted
  with the bias's schematic (scratch runs): tt 9.8 % (7.55 / 7.25 / 6.80 mV), ss_cold 13.8 % (6.34 / 5.98 / 5.46 mV,
  missed), ff_hot 6.7 % (8.14 / 7.92 / 7.60 mV), every sloped trip at 4.58 V. The first round's 1.1 to 3.4 % were with
  the bootstrapped bias, which held IREF through the droop; the main line's bias lets IREF fall 148 to 129 nA
  (-13 %) at 0.3 V/us (first round, schematic, tt), the size of the trip's fall here (-9.8 % at tt): as read, the
  comparator's own part is gone with its pair's wells on T, and what is left is IREF's (not measured apart in this
  round).
- **Open.** (a) Holding tt, pd 0 with the bias extracted: 204.1 mA with INA's four units (56.5 mA with five, which
  miss comparator_dc at ff_hot, 8.34 uA): the comparator's share is O2B's slow rise after the bias's V_REF burst;
  with the bias's schematic every holding case holds (68.4 to 93.2 mA). (b) comparator_slope at ss_cold, 13.8 % with
  the bias's schematic (tt 9.8 %, ff_hot 6.7 %): IREF's own fall while VH droops, as read. (c) comparator_no_crowbar_rest
  at ff_hot is 3.72 uA against 4: the pre-trip rest in "below" climbs with INA's starved current, the structural
  margin is small. (d) comparator_lag at ss_hot 1.03 us against 1 (comparator_alone_lag 0.97 there): a smaller load
  (16/8, ~0.6 pF less on DA) would trade ~1.5 x its offset share for lag; not tried in this round.

- **In this release's macro (not adopted).** With everything extracted the second round's comparator released at
  204.1 mA at tt, pd 0 and 199.9 mA at ff_cold, pd 0 (the drawn bias's V_REF bursts to ~4x its static value for
  ~2.5 us after the pulse, and the comparator says "below" when the on-time runs out), and comparator_lag read
  1.03 us at ss_hot: the release keeps the comparator of the release before.

## The holding current when the limit's ramp starts at the pulse (holding_at_pulse)

- **The latch never reset at ff_cold, pd 0.** holding_at_pulse (the limit ramping from 200 mA to zero over 10 us from
  the pulse's end; the six core blocks extracted) read ihold_ma 0 at ff_cold, pd 0 (the other corners and pds 59.6 to
  140.9 mA). Traced on a run of that deck with the blocks' VH currents read through 0 V sources: when the comparator
  decided "hold" (~2 us after the pulse, inside the on-time), O2B crossed slowly (its starved pull-up) and O3 and RSTB
  with it, and the NAND (1/0.5 devices) and the output inverter (2/0.5, 1/0.5) drew up to ~0.44 mA from VH for
  ~50 ns. VH stepped down ~0.25 V (~14 V/us); V_REF went to about -0.1 V through MPB's gate-to-well capacitance, and
  the bias's loop was thrown towards its zero-current state (S2 59 -> 26 mV). With the limit already falling it never
  recovered, and with PD low and READY high nothing restarted it (D2, D4). The outcome sat on a knife edge: the same
  deck without the sign-off's compatibility mode (ngbehavior hsa), or with 0 V sources added in the core, released
  at 87 mA.
- **Fix: no stage after INB draws more than ~10 uA while its input crosses.** The NAND's O3 devices at INB's size
  (0.42/4), the output inverter 0.42/2; the NAND's READY devices stay 1/0.5. Scratch runs of the deck with those
  devices changed in the extracted netlist, the ramp started 0.1 us before the pulse's end, at its end and 0.2, 0.5,
  1 and 2 us after it, every corner, pd 0 and 1: every case reset, 55.9 to 145.0 mA; ff_cold pd 0 72.5 to 81.8 mA
  (S2 back to 48 mV within 4 us of the decision). The highest, ss_cold pd 0 with the ramp at the pulse (139 to 145
  mA), is the release at the on-time's end: the comparator says "below" after the pulse until the on-time runs out,
  and the limit has come down to ~140 mA by then. Drawn (layout/core.py: the NAND and output inverter in groups of
  their own sizes; MPTS's ring, left with no VH column, tied to VH's rail from its south side), DRC and LVS clean.
- **Still open: a bias that restarts and a READY that falls when the loop is dead (D2, D4).** A schematic cut of
  the bias (a detector Z, a PB copy against a weaker NB copy, ANDed into READY; a kick drawing current from PCAS
  while READY is low, through two 0.42/20 NMOS in series) met bias_ready_when_stopped, bias_restart and both droop rows
  on the schematic at every corner (restart 2.9 to 3.7 us), but its kick was not bounded: 1.7 to 16 uA through the
  limiter from VH = 2.5 to 6.5 V at ff_cold, and up to 0.61 mA from VH just after the release in bias_droop, as the
  PB copies multiply it (the earlier redesign's failure). The kit's 5 V NMOS has no model past L = 20 um. Not drawn,
  not adopted: the kick needs a current that does not grow with VH.

## The minimum on-time against the comparator's recovery after a pulse (holding, tt mismatch)

- **A mismatch sample released at the on-time's end.** The fixed-seed mismatch run of holding at tt, pd 0 (the
  comparator with the long NAND and output inverter, the six core blocks extracted) read 69.5 to 98.8 mA in eleven
  samples and 203.4 mA in sample 5. Traced on a run of that sample's deck: the pulse's rise of VH throws V_REF to
  336 mV; it decays under V_SNS (15.8 mV at 200 mA) only 1.2 us after the pulse, with V_REF's static value at
  14.9 mV (a static threshold near 190 mA) and the overdrive then growing only as VH's droop pulls V_REF down
  (~3 mV/us). O2B rose at 18.10 us; the on-time (3.1 us at tt) ran out 0.03 us later, before RST had fallen, and the
  latch reset. With the NAND's fast devices of the release before, RST fell in time: the sample sat on the same race.
- **Fix: CT 33.25 x 33.25 um in place of 31 x 31 (15 % more on-time).** latch_ontime (extracted) 2.65 to 4.67 us
  against 2.33 to 4.13 (limits 1.5 and 5). Scratch runs of the sample's deck with CT scaled in the extracted
  netlist: 68.8 mA at 1.15 x, 68.3 mA at 1.3 x (VH's margin 2.17 V). The ff_cold samples 5 and 12 at pd 0 still
  release at the on-time's end at 1.15 x (205.6 and 204.9 mA); at 1.3 x sample 12 held (91.8 mA) and sample 5 did
  not (205.9 mA), and 1.3 x would put ss_hot's on-time at ~5.4 us, over the bound. The race itself is D3's: the
  static threshold near or above 190 mA in a sample is released by VH's droop alone.
- **slow_droop at ss_hot, pd 1, with the longer on-time.** The whole run (signoff, CT 33.25 um) met every row it met
  before but slow_droop_recovered at ss_hot, pd 1: 0.261 after 2 sets (met with CT 31 um). It is the retrigger of pd
  0's open row (the rail recovering on the bench's 200 mA supply sets the latch again with VH at ~2 V, and each set
  lasts an on-time before the fail-safe releases it again): the row reads the rail in the last microsecond of a run
  that ends 10 us after the first release, so where that microsecond falls in the chain moves with the on-time.

## The bias's bounded restart (D2, D4): adopted

READY = NOR(YB, ZB) with Z (MZP, a PB copy 2/2, against MZN, an NB copy 1/1), and a kick out of PCAS through MKE
(EN) and MKS (RDB = !READY) into RK; no CS2 and no bootstrap capacitors. Block benches bias_droop and bias_ready,
every corner; "schematic" or "extracted" as said. What was met and tried, cause and fix:

- **The kick grew with VH.** Two nfet 0.42/20 in series on RDB (square law in VH) passed 1.7 to 16 uA from VH = 2.5
  to 6.5 V (ff_cold), and 0.61 mA from VH after the release in bias_droop. The kit's 5 V native NMOS
  (nfet_05v0_nvt) is no depletion device: gate on source, W/L 1/25, it passes 0.16 nA at tt and 2.5 pA at ss_cold
  (Vth ~0.25 V at tt; its bins are W = 0.42 to 10 um, L = 0.9 to 25 um). Fix: the kick is a resistor's current, RK
  4050 um of res_high_po (81 legs of 50 um) from KR to VSS: with PB held at VH (PCAS one diode under VH, the worst
  case) 0.26 to 1.04 uA at ss_cold, 0.30 to 1.13 at tt and 0.35 to 1.32 uA at ff_cold for VH = 2.5 to 6.5 V (a DC
  sweep of the block, loop held); it ends when READY rises. 5000 um kept it under 1.07 uA but restarted in 5.07 us at
  ss_cold (schematic).
- **The kick ended with NB still low (ff_cold).** The kick drives the PB side, so Z (a PB copy against an NB copy) reads
  "alive" once PB has slewed, while NB, ~1 pF of gates charged only through MP1, still lags: at ff_cold READY rose
  0.85 us after the release with IREF at 37 % of its value and the loop crawled back for ~4 us (restart_us 5.72,
  schematic). Fix: RDB's pull-down runs through MRDD, an NB copy (16/4, four 4/4 units in the NB group): the kick
  outlasts READY by ~0.2 us while NB is low and ends at once when NB runs. An NB copy of ~Ip (4/4, ~1 us) overshot and
  restarted slower at tt, ss_cold, ff_hot (4.25, 4.75, 3.5 us against 2.35, 4.25, 1.35); 16/4 gave 2.0 to 3.8 us at
  every corner (schematic). MRDD carries no static current (RDB at VSS).
- **Z's rail held READY up in the stop (extracted).** Z drawn on the rail band (four metal-3 risers ~70 um tall and a
  metal-4 rail) was 51 fF; MZN (~Ip) pulled it down too slowly: ready_stopped 0.82 at tt and 1.0 at ss_cold and
  ss_hot (READY at 4.1 V 0.3 us into the stop at tt). Fix: Z's four groups side by side and their risers joined by a
  short metal-4 strap just above their pins: ready_stopped met at every corner (extracted).
- **The loop's lines took charge from rails that swing (extracted).** NB lay beside Y (37 fF) and PCAS (28 fF), PB
  beside PC and NS: restart_us 7.7 to 9.4 us (tt, ss_cold, ss_hot) and iref_share_0p1 -0.01 to 0.48. Fix: fixed
  tracks VH, PB, PCAS, PC (the VH-referenced lines) then VSS, NB, NS; the NOR's and RDB's PMOS in a group beside
  Z's (RDB 97 -> 62 fF, READY 114 -> 63 fF): restart_us 6.0 to 8.5 us and iref_share_0p1 0.42 to 0.76 (every corner).
- **Open: the restart extracted.** restart_us 6.0 (ss_hot) to 8.5 us (ss_cold) against 5: when the kick ends, the
  loop is off its operating point (below it without MRDD, above it with: IREF 2.2x at tt) and the drawn PB and NB lines
  (~1.2 pF each) settle over ~1 us time constants. MRDD's width changes the figure erratically (4 x 8/4: 3.65 us at tt
  but 10.2 at ss_hot; 4 x 10/4: 4.1 at ff_cold, 6.5 at ff_hot), so the end of a fixed-current kick is not the knob;
  a kick that shrinks as the loop nears its operating point is the next step. Tried on the extracted netlist: a
  second kick path in parallel with MKS, gated by KG, a PB copy against an NB copy (proportional to NB's lag): with
  the PB copy at half the NB copy's strength (1/4 against 1/1) the loop and KG oscillated at tt (IREF 0.45 to 1.06 of
  its value, period ~4 us); at equal strengths (1/2 against 1/1) 2.85 to 5.15 us at every corner, but KG then rests
  between its rails at the operating point (a standing kick that mismatch moves), so not adopted. The droop rows missed extracted
  (iref_share_0p1 0.42 to 0.76, iref_share_1 0.002 to 0.025): without CS2 the drawn lines' capacitance to
  ground-referenced nodes takes C x dVH/dt from the loop, as recorded above.
- **The whole macro with this bias (extracted with the rest of the core, samples left out).** holding at tt: 86.5 /
  78.0 mA, vh_margin 1.92 / 0.56 V (pd 0 / 1); holding_at_pulse at tt 85.4 / 82.2 mA; holding at ff_cold: 91.8 / 90.7
  mA, vh_margin 0.96 / 0.33 V, met but 0.33 V against 0.3 (the release's run read 0.53 V or more at every corner):
  the added current awake (MZN's ~Ip: 0.157 uA at tt, 0.26 uA at ff_cold, schematic) and any kick while READY is
  low speed VH's droop in the hold. Not run: the other corners, the mismatch rows.
- **The whole run with this bias (signoff, everything of the core extracted; not adopted).** Every row that this
  release meets held but holding_current_mismatch_ss_hot: mean - 3 sigma 30.4 mA at pd 1 (samples 43.1 to 74.1 mA;
  this release 40.9 mA). The ff_cold samples no longer release at the on-time's end (pd 0 54.2 to 114.7, pd 1 54.0 to
  114.0 mA), but their spread widened and the 3 sigma bound fell to 30.7 mA (still missed). holding at every corner
  63.6 to 91.6 mA with vh_margin 0.35 (ff_cold, pd 1) to 2.22 V; the tt mismatch run 51.3 to 101.7 mA. slow_droop at
  ss_hot 0.244 (pd 0). Core: bias_ready_when_stopped met at every corner; bias_restart 6.0 to 8.5 us and both droop
  rows missed.
- **The ss_hot row's pass was the seeds'.** The holding decks of the two whole runs (the bias before, 8545175, and
  this bias, 5a731cd) run again at ss_hot, phase 1, with the kit's seeds 13 to 36 in place of 1 to 12 (the decks as
  the sign-off wrote them, `.option seed` changed):

  | bias | pd | seeds 1-12: mean, sigma, mean - 3 sigma (mA) | seeds 13-36 | seeds 1-36 |
  |---|---|---|---|---|
  | before | 1 | 58.9, 6.0, 40.9 | 56.5, 8.8, 30.0 | 57.3, 8.0, 33.3 |
  | this | 1 | 60.9, 10.2, 30.4 | 64.4, 10.3, 33.6 | 63.2, 10.2, 32.6 |
  | before | 0 | 67.3, 6.6, 47.5 | 65.1, 10.2, 34.6 | 65.8, 9.1, 38.6 |
  | this | 0 | 70.3, 10.8, 37.9 | 74.0, 11.1, 40.7 | 72.7, 11.0, 39.8 |

  Over 36 seeds the two biases give the same spread and this one a higher mean; the bias before read 39.8 mA in one
  of them (seed 26, pd 1). At ff_cold, pd 0, seeds 13 to 36 (holding decks of the same runs): the bias before 51.5 to
  113.5 mA, this one 63.2 to 141.8 mA; neither released at the on-time's end in those 24 seeds. A device added or
  removed anywhere in the netlist changes every later device's draw for a given seed, so one seed's figure does not
  compare across the two. Adopted, with the spread itself taken up next (R1 doubled, below).

### The restart extracted: the kick less the loop's own current (made, measured, not adopted)

Target: bias_restart 5 us or less at every corner, extracted (now 7.12, 8.54, 5.98, 6.47 and 6.08 us at tt, ss_cold,
ss_hot, ff_cold and ff_hot). Runs: bias_droop and bias_ready, extracted, every corner, unless said; "patched" means
the drawn netlist of this branch with the new devices added in SPICE (copy A of bias_droop alone, ~2 s a run).

- **Where the time goes (tt).** From the release (41 us) PB slews from VH to its operating point on the kick alone
  (~0.9 falling to 0.7 uA into ~1.2 pF: READY at 42.8 us); the tail (MRDD) then keeps ~0.5 uA flowing through MP2,
  so every PB copy overshoots (IREF 2.2x at 43.4 us), and the loop relaxes on its slow mode: a 10 nA, 1 us step into
  NB decays with tau ~1.9 us (small signal), ~1.5 us from above and ~2.5 us from below in large signal (IREF 0.5 to
  0.95 in 7 us with no tail). So the kick must leave PB, NB and NS within ~20 % of the operating point, ~2 us after
  the release, at every corner.
- **The kick less the loop's own current (commit 3c3bf88, reverted in 17e9592).** MPK (a PB copy, 2/4: ~Ip) and
  MPKC (a PC copy, 20/8 in five fingers: ~0.7 Ic) feed KR through MKP (4/0.5, gate RDB), so the kick out of PCAS is
  RK's current less the loop's, and vanishes near the operating point; no standing current (KP at VH once RDB is
  low), the bound unchanged (both off while PB is at VH). Overshoot fell from 2.2x to 1.0 to 1.8x. Drawn, with MRDD
  at 8/4: restart 7.43, 5.85, 5.27, 6.93 and 5.98 us, bias_ready 0.10 to 0.21 us, ready_stopped met, but
  iref_share_0p1 0.641, 0.364, 0.671, 0.630 and 0.755 against 0.656, 0.421, 0.683, 0.647 and 0.763 (MPK and MPKC
  add 5.9 and 8.1 fF from PB and PC to VSS). Not adopted. Cause: where the kick vanishes is RK's current over the
  copies' gain, and RK's current goes as (VH - 2 Vsg)/RK: ~+-25 % over the corners, so the ss corners (4.5 V) land
  below the operating point and crawl on the slow mode while the ff ones (5.5 V) overshoot 1.5 to 1.8x; and the
  kick's end (RDB's ramp through MRDD) sits on a knife edge: one 4/4 unit more or less in MRDD, or one MPKC finger,
  moved ss_cold between 4.6 and 10.2 us (patched). A PB copy alone (no MPKC) left ss_hot at 7 to 10 us (patched).
- **MKP dropped out before MKS.** At 1/1, MKP (source at KR, ~2.5 V, so its threshold is raised by the body effect)
  turned off early in RDB's ramp while MKS still carried the kick: an unsubtracted tail, IREF 1.3 to 1.5x. Fix: MKP
  4/0.5, which stays on until the kick ends.
- **A new net in the rail band moved the droop rows.** KP packed among the other rails took O7's track; O7 (MP7's
  cascode source) moved from beside PD and QN to beside Q and RDB, and iref_share_1 fell from 0.005 to -0.03 (tt).
  Fix: KP on a track of its own above the others (every other net keeps its track; iref_share_1 back to 0.002 to
  0.019). The residue of the droop row above is the devices' own capacitance to VSS.
- **NB held through the stop (patched, not drawn).** MN1's diode connection through a switch gated by Z (and by SU,
  for the wake), so that NB keeps the operating point while PB is dead: NB still lost ~0.1 V (in weak inversion
  10 mV is ~30 % of the current), coupled down from PCAS's 1.4 V fall at the release (~33 fF from MN2's drain and
  the rail against NB's ~1 pF), since the switch opens only when Z falls 0.1 to 0.3 us into the stop, after MN1 has
  shed PCAS's upward push. Gated by Z alone, the wake locked at ss_cold: the start-up pumped the floating NB, MZN
  beat MZP and Z stayed low (ss_cold's models at 5 V). With a PB-copy subtraction (MPK 6/4, MKP 2/1): 3.8, 5.3,
  8.4, 4.9 and 2.7 us (ss_hot crawls).
- **A latch ending the tail when NB has caught up (patched, not drawn).** KG, a PB copy against an NB copy armed by
  RDB, pulling RDB down through a strong switch: at equal strengths KG rested between its rails with the kick on
  (RDB at 4 V, IREF settled at 1.12x: a standing kick); with the PB copy at 0.6 to 0.8x it ended the tail at once,
  since after a stop NB leads PB (NB decays slowly and PB starts from VH): 9 to 13 us (every corner's models at 5 V).
- **The fast bench read the wrong supply.** Copy A cut out of the run's deck ran every corner at 5 V: the sign-off
  tool sets the corner's supply with a `.param vdd` at the deck's end. With it kept, the cut copy gives the whole
  bench's figure to within 0.15 us.
- **Open.** A kick set by a resistor cannot know the operating point within ~20 % over the corners and VH; the next
  step is a target from the loop's own replica (MN2R and RR against an NB copy, in current mode, armed by RDB so that
  it draws nothing at rest), or a faster slow mode (less gate area on PB and NB, which moves the mismatch rows).

## The holding current's spread: R1 doubled and R2 with it, MP8 at four units (ss_hot and ff_cold mismatch rows)

- **Where the spread comes from.** holding at ss_hot, pd 1, phase 1, seeds 1 to 12, on the decks of the whole run of
  5a731cd (the bias above, the core extracted), with the kit's mismatch kept in one group of devices at a time (the
  others' instances pointed at copies of the kit's 5 V MOS models with the mismatch factor at 0): every MOS of the
  comparator without mismatch read 57.4 to 64.9 mA (sigma 2.3 mA), all of them 43.1 to 74.1 (10.2). Sigma with one
  group alone: the pair 5.46 mA, MND 2.96, MP8 2.82, MPD 2.73, the tail's units 1.86, MN6 1.72, MPF0 1.41, MPIS
  0.43, the load 0.36 (the logic and MPH 1 to 3). Cause: every offset of the comparator, ~0.8 mV in all, is read
  against V_SNS's slope: the finger (Ron_s ~400 ohm at tt, in its linear region with the array) and R1 divide the
  array's drain-source voltage, V_SNS = I*R1/1000/(1 + R1/Ron_s), 0.082 mV/mA at R1 = 103 ohm, so the pair's 0.5 mV
  alone is ~5.5 mA.
- **Fix: R1 206 ohm (two legs in place of four), R2 170 um in place of 102 (x 1.66).** V_SNS's slope becomes 0.136
  mV/mA, so every offset counts 1/1.66 as many mA, while R2 scaled by the same factor keeps V_REF's static value and
  its droop-driven sag (both IREF x R2) at the same current. Screened first on the netlists of that run with the two
  resistors edited (no redraw): ss_hot, pd 1, seeds 1 to 12: sigma 10.2 -> 6.4 mA, mean 60.9 -> 62.8; ff_cold, pd 0:
  74.3 to 112.1 mA (sigma 11.8 against 18.5); the corners' nominal holding within +10 % of before (tt 87.8 / 78.4,
  ss_cold 85.6 / 77.7, ss_hot 75.8 / 63.5, ff_cold 95.4 / 89.9, ff_hot 84.5 / 68.3 mA, pd 0 / 1). The heads of R1's
  legs stay a ratio with R2's, and R1's own size of dummy closes the row ("dABBBBAd").
- **The lag grew with R2.** comparator_lag (its bench's source retuned so that V_SNS still falls at 1.6 mV/us through
  R1's 206 ohm, the budget's rate; the holding bench's ramp reads 2.7 mV/us now) read 0.800 to 1.005 us, over the
  row at ss_hot (0.898 before); comparator_alone_lag 0.845 to 0.960 us. Cause, shown on the ss_hot deck: the same
  deck with R2's legs back at 25.5 um read 0.913 us, so it is the reference node's impedance (171 kohm against the
  pair gate's ~3 pF), across which the tail's motion on the ramp reaches MPB's gate for longer. Tried on that deck:
  the pair at the same area as 64/18 (1.045 us), 144/8 (1.015), 192/6 (1.052): the 96/12 pair is the fastest; MPF0
  at 1/8 (1.003); two more tail boost units (0.987, but ~0.3 uA more on comparator_dc's current row, which reads 3.83
  of its 4 uA at ff_hot); MP8 at four units (0.913: O2 rises a third faster) read 4.04 uA on comparator_dc at ff_hot.
  Fix: MP8 four units and INA's starved pull-up (MPIS) four units in place of five: comparator_dc at ff_hot 3.88 uA,
  ss_hot 2.74 uA, the lag at ss_hot 0.917 us (deck edits). The static trip rises ~1.1 mV (MN6 must sink a fourth
  unit more), ~4 % of the holding current.
- **MP8's unit drained VH in the hold.** Drawn so, holding at ff_cold, pd 1 read vh_margin 0.257 V against 0.3 (VH
  at the release 3.08 V against 3.17 with three units, V_UV 2.83 V): the fourth unit's ~0.15 uA, on top of the
  bias's dead-loop detector (MZN, ~Ip), sped VH's droop; ss_cold pd 1 read 0.331 V. Fix: the tail's boost at five
  units in place of six, so that the comparator draws what it drew before: 0.347 V (ff_cold) and 0.394 V (ss_cold),
  comparator_lag at ss_hot 0.928 us, comparator_dc at ff_hot 3.65 uA (deck edits). Drawn (the units group
  B|T|S|S|D|S|T|B / B|T|S|B|B, MP8's group of four), DRC and LVS clean, every unit's junctions Magic's.
- **Mismatch rows, the drawing extracted (signoff sim holding, seeds 1 to 12, phase 1), MP8 at four units and the
  tail's boost at six.** ss_hot pd 1: 49.2 to 77.1 mA, mean 64.6, sigma 7.8, bounds 41.2 and 87.9; ss_hot pd 0 bounds
  52.0 and 104.2; ff_cold pd 1: 75.1 to 119.5, bounds 54.0 and 143.3; ff_cold pd 0: 69.7 to 127.3, bounds 50.8 and
  144.3. Met, with 1.2 mA (ss_hot, low) and 5.7 mA (ff_cold, high) to spare: the corners' centring (ss_hot lowest,
  ff_cold highest) now sets the margin, not the offset alone.
- **MP8's unit drained VH in the hold.** Drawn so, holding at ff_cold, pd 1 read vh_margin 0.257 V against 0.3 (VH
  at the release 3.08 V against 3.17 with three units, V_UV 2.83 V): the fourth unit's ~0.15 uA, on top of the
  bias's dead-loop detector (MZN, ~Ip), sped VH's droop; ss_cold pd 1 read 0.331 V. Fix: the tail's boost at five
  units in place of six, so that the comparator draws what it drew before: 0.347 V (ff_cold) and 0.394 V (ss_cold),
  comparator_lag at ss_hot 0.928 us, comparator_dc at ff_hot 3.65 uA (deck edits). Drawn (the units group
  B|T|S|S|D|S|T|B / B|T|S|B|B, MP8's group of four), DRC and LVS clean, every unit's junctions Magic's.
- **Mismatch rows, the drawing extracted (signoff sim holding, seeds 1 to 12, phase 1).** ss_hot pd 1: 49.2 to 77.1
  mA, mean 64.6, sigma 7.8, bounds 41.2 and 87.9; ff_cold pd 1: 75.1 to 119.5, bounds 54.0 and 143.3; ff_cold pd 0:
  69.7 to 127.3, bounds 50.8 and 144.3. Met, with 1.2 mA (ss_hot, low) and 5.7 mA (ff_cold, high) to spare: the
  corners' centring (ss_hot lowest, ff_cold highest) now sets the margin, not the offset alone.
- **The on-time race at ff_cold came back with the boost at five.** The drawing with the tail's boost at five (this
  release): ff_cold pd 0 79.5 to 128.0 mA (bounds 64.7 and 137.8), ss_hot pd 0 68.6 to 97.9 mA (bounds 59.0 and 106.0), ss_hot pd 1 56.3 to 82.7 mA (bounds 48.7 and 89.2), but ff_cold pd 1
  sample 6 released at 202.1 mA, 2.9 us after the pulse, when the minimum on-time ran out (the other eleven 72.8 to
  103.4 mA). The nominal holding current rose ~10 % at every corner with the boost at five (tt 98.9 / 88.7 mA, ss_hot
  85.7 / 71.8, ff_cold 106.6 / 101.6, pd 0 / 1) and MP8's fourth unit raised the static trip by ~1.1 mV: a sample
  whose static threshold lies above 200 mA at ff_cold is released by VH's droop alone, the race of the release before
  (D3). ff_cold's row stays in signoff/pending with these figures; the repair is D3's (a trip that VH's slope cannot
  move, then the static threshold re-centred under 150 mA).

## The return to "hold" after a discharge (holding_current_ramp_start_mismatch)

- **A limit that starts to fall 1 to 1.5 us after the pulse reset the clamp at up to 164 mA.** holding_at_pulse with
  the parameter tdelay (the time from the pulse's end to the start of the limit's ramp), tt, 12 fixed seeds, the six
  core blocks extracted, the comparator of the release before: PD low, tdelay 1 us 76.9 to 156.2 mA (two samples
  over 150), 1.5 us 76.9 to 164.2 mA (one over); PD high met (70.1 to 108.3 mA). Each miss was a reset when the
  minimum on-time ran out with RST still high, so the figure was the limit at that moment (falling 20 mA a
  microsecond).
- **Cause, traced on sample 6 (tdelay 1 us, PD low).** The pulse's step of VH throws V_REF to ~0.45 V (MPB's
  gate-to-well capacitance), and the bias's loop is kicked up with it (S2 from 82 to 213 mV; IREF 1.75 times its
  static value 1 us after the pulse, back to it only ~3 us after), so the comparator sits deep in "below": O1 at
  ~0.05 V, O2 at VH. V_REF fell under V_SNS ~1.8 us after the pulse (VH's droop, D3). From there O1 climbed back to
  its balance at the few tens of nA that a few mV of overdrive give (~0.27 V/us), and O2 then fell ~5 V on MN6's
  small excess over MP8: RST was still high when the on-time ran out, 3.5 us after the set, with V_SNS 4.7 mV above
  V_REF. The trip at that moment was ~115 to 140 mA: the decision was late, not wrong.
- **Screened (the sign-off's decks with the extracted netlist edited; these screening runs lacked the sign-off's
  .spiceinit, ngbehavior=hsa, so they ranked the candidates and the drawn design was then judged by signoff sim).**
  On sample 6: 1 or 3 pF from PB to VH, or PB, PCAS and PC bootstrapped to VH (3, 3 and 1 pF): 150 to 155 mA, and the
  bootstrapped lines stalled the bias's start; 2 or 5 pF on V_REF: no change; 2 pF from NB or 1 pF from S2 to VSS (a
  smaller burst): held, with 0.5 us to spare; an ideal source into O1 under 0.6 V: held with 0.02 us to spare; an
  ideal stop on O2 at 1.5 V: held with 1.1 us. On the 26 decks at PD low (tdelay 1 and 1.5 us): a follower stop on
  O2 (three diode drops, O2 at ~2.2 V) alone held 25 (sample 3 at 1 us: 154 mA); a catch on O1 alone held sample 3
  but not sample 6; both held all 26 (77.5 to 113.7 mA), the decision 1.2 to 1.75 us before the on-time's end. A stop
  at two diode drops (O2 at ~1.1 V) did not help sample 6.
- **Fix: O1's catch and O2's follower stop (cells/hold_comparator.spice).** MCA (2/2), an NMOS from VH with its
  source on O1 and its gate on CG = Vgs(MCB 1/2) + Vgs(MCC 16/2), holds O1 ~0.3 V under its balance in "below" and
  carries ~1 nA at the balance. MNF (1/0.5) puts MP8 behind a follower whose gate VC = CG + Vgs(MC1 1/4), one chain
  on an eighth unit (MPVC 1/8, ~14 nA): O2 stops at 1.7 to 2.1 V in "below" (tt) and MP8's current stops with it, so
  INA's starved current is all that flows there, as on comparator_dc's steps next to the trip before. Drawn in
  layout/core.py (MCA beside MND, MNF in MNCL's group, the chain at the top tier's east end, P8 on the channel's top
  track), DRC and LVS clean, junctions Magic's.
- **What the drawing cost, and how it was bought back.** comparator_lag (extracted), the release's lag on 1.6 mV/us:
  0.93 us at ss_hot before; with MCA at 8/2, the stop's three diodes from VSS and a second quarter unit for CG beside
  them, and P8 on a low track, 1.04 us at ss_hot and ss_cold (P8's ~10 fF of drawn wire is charged with O2: removing
  it from the netlist read 0.98 us, removing the catch 1.04); P8 on the top track and the stacks at the east end,
  1.007; MCA 4/2, 0.999; INA's NMOS at 2/0.5 in place of 1/0.5 (a lower threshold for a little more gate), 0.988 /
  0.989 (ss_hot / ss_cold). VH's budget: that drawing (two quarter units) in the whole sign-off read holding_vh_margin
  0.304 V at ff_cold, pd 1 (0.340 V before), each quarter unit ~20 nA drawn from VH through the hold. One chain (MC1
  1/4 over CG) on a quarter unit: 0.324 V at ff_cold (signoff sim), comparator_lag 0.987 / 0.998; the chain beside
  MNF (a shorter VC wire) read 1.013 us at ss_cold (300 fF on VC took it only to 1.006); MCA at 2/2 with the chain
  at the east end, 0.983 / 0.986 us. That drawing in the whole sign-off read holding_vh_margin 0.329 V and
  holding_vh_margin_mismatch 0.298 V at tt, pd 1, sample 7 (missed; 0.347 V before). MPVC at 1/8 (this release):
  0.352 and 0.418 V.
- **This release, the whole sign-off (make signoff, the six core blocks extracted).**
  holding_current_ramp_start_mismatch 68.9 to 148.3 mA. The highest is tt, PD high, the ramp 1 us after the pulse,
  sample 5: the bias wakes with Q, V_REF's overshoot puts the comparator in "below" ~1.2 us after the pulse, and it has
  not returned to "hold" when the on-time runs out, so the latch resets there at the limit of that moment: met, with 1.7
  mA to spare, on the race this row is about (open: D3, a trip that VH's droop and the bias's wake cannot move). PD low
  73.9 to 108.3 mA; PD high with the ramp 1.5 us after the pulse 68.9 to 103.8 mA. holding_current_at_pulse 67.0 to
  107.1 mA, every corner released by the comparator (134.4 mA at the on-time's end before).
  holding_current_mismatch_ff_cold met: 3-sigma 60.5 / 143.4 mA (it missed with a sample at 202.1 mA before); ss_hot
  48.4 mA; tt 65.9 to 112.6 mA. holding_vh_margin 0.352 V, its mismatch row 0.418 V. comparator_lag 0.795 to 0.986 us,
  comparator_alone_lag 0.842 to 0.938 us, comparator_dc 3.66 uA at ff_hot, standby with PD low 2.14 uA (1.53 before:
  INA's starved current now flows at rest in "below"), wake 4.49 to 6.25 us.
- **A sample is not the same sample after a change of netlist.** The kit's mismatch draws follow the order of the
  instances, and Magic orders a redrawn cell's devices afresh, so every drawing deals the fixed seeds out anew. The
  two-quarter-unit drawing read the ss_hot, pd 1 mismatch row's lower bound at 39.7 mA on seeds 1 to 12 (mean 70.1,
  sigma 10.1 mA); its decks on seeds 13 to 24 read 48.7 mA (sigma 7.6), and the comparator of the release before on
  seeds 1 to 24, 46.5 mA (sigma 7.5; 48.7 on seeds 1 to 12, 43.7 on 13 to 24): over 24 seeds 44.4 and 46.5 mA, no
  change in the comparator's spread shown. These seed runs were the sign-off's holding decks with `.option seed`
  edited, not committed.

## The hysteresis's switch kicks V_REF (the ramp 1.2 us after the pulse): made, measured, not adopted

- **A limit that starts to fall 1.1 to 1.25 us after the pulse resets the clamp at up to 152.3 mA.** The row also runs
  tdelay 1.2 us now. holding_at_pulse, tt, 12 fixed seeds, the six core blocks extracted, this release's comparator: PD
  high, sample 5, 148.3 mA at tdelay 1 us, 150.7 at 1.1, 152.3 at 1.2 and 103.4 at 1.3 us; every other sample at PD high
  and every sample at PD low 69 to 108 mA at 1 to 1.5 us. Each miss was a reset as the minimum on-time ran out with RST
  still high, at the limit of that moment.
- **Cause, traced on sample 5 (tdelay 1.2 us, PD high).** The bias wakes with Q, and its overshoot brought V_REF to
  within 0.3 mV of V_SNS (26.4 against 26.7 mV) 1.2 us after the set, with the limit still at 200 mA: the comparator
  decided "below". As O2B fell, MPHS switched MPH's eighth unit into R2, but MPH had charged HS to VH (4.3 V) while MPHS
  was off, and HS fell to ~1.3 V into V_REF's node: V_REF went from 26.4 to 67.6 mV within 50 ns, ~15 times the intended
  step (~2.4 mV), and came back under V_SNS only ~0.75 us later, after the ramp had started. With the overdrive that the
  falling limit then gives, the comparator was still in "below" when the on-time ran out, 3.7 us after the set. At PD
  low the comparator rests in "below" before the pulse (no current in the array), MPHS on and HS low, and stays there
  until its return to "hold": no decision to "below" comes after the pulse. At PD high it sleeps at "hold" (READY low),
  MPHS off, so HS stood at VH when the bias woke.
- **Screened (the sign-off's decks, .spiceinit included, the extracted netlist edited).** A PMOS from HS to VSS that
  takes MPH's current while the output says "hold", so HS rests at a PMOS Vgs (~1.3 V) in both states. With its gate on
  O2: sample 5 at tdelay 1.2 us released by the comparator at 102.7 mA, "hold" 0.36 us before the on-time's end; the 120
  decks at tt (PD low and high, tdelay 1, 1.1, 1.2, 1.3 and 1.5 us) 69.3 to 107.6 mA. With its gate on O3 (INB's output,
  no load on O2, the release's slow node), sample 5 at tdelay 0.8 to 1.3 us: 0.9 us and later released by the comparator
  (99 to 103 mA), "hold" 0.10 to 0.51 us before the on-time's end, the later the ramp the sooner; at 0.8 us the reset
  came as the on-time ran out, at 144.7 mA (the limit had fallen that far by then).
- **Attempt 2, first part: MPHT, gate on O3.** Drawn in INA's PMOS group beside MPHS, the two sharing HS
  (layout/core.py), DRC and LVS clean, junctions Magic's. It draws ~14 nA from VH in "hold".
- **What the kick had hidden: VC and CG beside O3's rail.** The whole sign-off of that drawing read
  holding_current_at_pulse 36.1 mA at ff_hot, pd 0 (the ramp from the pulse's end; 67.0 to 107.1 mA at every corner
  before). Traced on that deck: the comparator returned to "hold" ~1.2 us after the pulse, and O3's fall (5 V) pulled VC
  from 1.73 to 0.75 V and CG from 0.88 to 0.15 V: the channel's first-fit packing had put O3's rail between CG's and
  VC's (~8 fF to each), and the chain's ~14 nA restores them only over several microseconds. O2's stop (VC less MNF's
  Vgs) then sat at INA's threshold (~0.45 V), so when the limit fell through the trip O2 crept up to it and O2B fell
  from VH over ~2 us; the step now comes only as O2B passes INB's threshold, and the release came at 36 mA. The drawing
  before had O3's rail between them too (~6 fF to each; MPHT's riser lengthened it), but there the step, and HS's kick,
  came as soon as O2B fell ~1 V under VH. The same deck with those two capacitances moved to VSS: 86.8 mA; with MPHT's
  gate on O2 in place of O3: 37.8 mA.
- **Attempt 2, second part: VC and CG on their own tracks beside VSS** (layout/core.py: the channel's quiet nets VSS,
  VC, CG, KS, SNS, IREF, T, TB, IBN, VH). Extracted: no capacitance from O3 to either, ~1.7 fF from READYB to VC and
  ~1.3 fF from O1 to CG the largest to a moving net; a return to "hold" at ff_hot, pd 0 moves VC from 1.75 to 1.67 V.
  DRC, LVS and pex clean. holding_at_pulse (signoff sim, every corner, pd 0 and 1, and its tt mismatch rows): 66.9 to
  107.8 mA (ff_hot, pd 0: 86.8), holding_current_ramp_start_mismatch 69.0 to 111.9 mA; comparator_lag 0.962 us at
  ss_cold, 0.923 at ss_hot (0.986 and 0.928 before).
- **A wider run of ramp starts (not a row: the sign-off's decks with tdelay 0.8, 1, 1.1, 1.2, 1.3 and 1.5 us, PD low and
  high, 12 fixed seeds, MPHT drawn with VC and CG still beside O3):** 144 values, 68.9 to 111.9 mA, each a release by
  the comparator (a reset as the on-time ran out would read the limit of that moment, 140 mA or more).
- **Not adopted: the same drawing released holding_current_mismatch_ff_cold at 204.8 mA.** Its clean-clone CI run (the
  whole sign-off): pd 0, sample 4, 204.8 mA (3-sigma 8.1 / 208.5 mA; 89.6 mA for that sample with VC and CG still beside
  O3, the same draws). Traced on that deck: the comparator returned to "hold" 0.08 us before the on-time ran out; O2B
  then rose on INA's starved pull-up only to ~2.3 V while VH drooped at up to 0.7 V/us (INB and the NAND conducting with
  O2B between the rails), the bias's lines lost ~90 mV of Vgs with it (D3), and O2, no longer held down by a depressed
  stop, crept up to INA's threshold 2 us later with V_SNS still ~20 mV above V_REF: a reset at 200 mA. The same deck
  with MPHT's drain on HS (the comparator of this release in that drawing) reset there too (204.2 mA): the stall comes
  with the drawing's tracks for VC and CG, not with the steering. Both parts stay on the branch wip-steer; the row stays
  pending. Open: a return to "hold" that lifts O2B to VH while VH droops (D3).
