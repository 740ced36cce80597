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
- **.meas results were not vectors in the control block.** Netlist `.meas` lines ran after the control block's
  `run`, so the control block's arithmetic found no vector. Fix: every bench measures inside its control block.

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
- **Offset above its budget (open).** The comparator's input pair (40/8 um, 320 um2 a device) gives ~1 mV of offset
  sigma with the kit's 17.3 mV um for the 5 V PMOS, against the 0.4 mV budget (which needs ~1900 um2 a device). The
  12-sample holding run at tt still lands inside 40 to 150 mA (44 to 108 mA), but with a sigma of ~19 mA. A pair of
  80/16 um (1280 um2) was tried: the sigma fell only to 17 mA and the mean threshold moved down ~18 mA (26.8 mA in
  one sample, pd 1), so the pair is not the main source of the spread; it was put back. The bias's reference, R2
  against R1 and the lag's spread are the next suspects; not yet apportioned.
- **Comparator's last stage stuck after a reference overshoot (open).** In the comparator_lag block bench at ff_hot
  with 1.6 mV of overdrive toward "hold", the bias's start-up overshoot (V_REF 17.7 mV at 1 us against 8.8 mV
  settled) sent the output to "below"; the regenerative feedback of the last stage then held O2 at 2 to 3 V for
  tens of microseconds, with RST high and ~45 uA of crowbar current in its inverter. The bench now starts both
  copies at V_SNS ~16 mV, the level of the 200 mA the holding bench holds (there the comparator starts far inside
  "hold"), and reads its lag there (0.42 to 0.71 us over corners). The last stage's hysteresis against a small
  overdrive is still to be bounded: the feedback current (2 units) should stay well under the stage-2 pull-down at
  1 to 2 mV of overdrive.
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
- **Wake-up timed on READY alone.** READY rises at 70 % of I_REF, 0.03 us after PD falls; V_REF comes within
  5 % of its settled value only ~3 us later (wake, every corner). Fix: wake-up is timed until
  READY is high, V_REF stays within 5 % of its settled value and the comparator's output has settled (3.09 us at tt).
