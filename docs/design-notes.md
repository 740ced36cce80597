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
  timer's crowbar is the part to cut (a longer L or a current-starved NOR).

## Benches

- **Holding current read on a collapsing clamp.** Read where Q / VH falls through 0.5, the holding current came out
  35 mA at tt (pd 0) while the supply's limit, which the latched clamp carries, was still 66 mA at that moment: the
  driver's first stage trips while Q is still above VH / 2, so the array's current was already falling. Q / VH at
  0.9 still read 4.3 mA at ss_cold (pd 1), and the first time point past the gate's fall read 3.8 mA in a
  mismatch sample at tt, where the step was coarse. Fix: the bench reads the current at the last time point before the array's gate first falls below
  0.8 VH, from 1 us after the set.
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
