* reengageclamp: the active 5 V rail ESD clamp hard macro (top level).
*
* Ports: VDD  the 5 V rail, 4.5 to 5.5 V (the pad side of the array's drain bus)
*        VSS  ground, the substrate (the pad side of the array's source bus)
*        PD   power-down, 5 V CMOS level, high = sleep; drives gates only
*
* The RC detector sees a fast rise of the rail and the Schmitt sets the latch; the latch drives the array through
* the tapered driver; the clamp stays on until its own current, read on the 1:1000 sense finger, falls below the
* holding current. The control runs from the held node VH, a 20 pF reservoir charged from the rail through the held
* diode, because the latched clamp pulls a current-limited rail to tens of millivolts.
* The core (core.spice) is the part to be drawn; the detector, reservoir and array stay schematic here.
.include rc_detector.spice
.include reservoir.spice
.include clamp_array.spice
.include core.spice
.subckt reengageclamp VDD VSS PD
xdet VDD VSS DET ARM rc_detector
xcore VDD VSS PD DET ARM GATE SNS KS VH core
xres VH VSS reservoir
xarr VDD GATE SNS KS VSS clamp_array
* Estimated wire loads between the blocks of this level (ideal capacitors: estimates of routing, not devices)
* DET: ~150 um of metal 2 from the detector to the Schmitt
cw_det DET VSS 20f
* GATE: ~1 mm of wide metal 3 from the driver to the array's gate straps
cw_gate GATE VSS 300f
* SNS and KS: ~300 um each of metal 2 from the array's middle to the comparator
cw_sns SNS VSS 40f
cw_ks KS VSS 40f
* VH: ~200 um of metal 3 from the core to the reservoir
cw_vh VH VSS 40f
* ARM: ~150 um of metal 2 from the latch to the detector's shunt
cw_arm ARM VSS 20f
.ends reengageclamp
