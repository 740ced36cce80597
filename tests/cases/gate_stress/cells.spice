* cells of the gate_stress test case
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
rd d 0 1meg
rg g 0 1meg
rs s 0 1meg
rb b 0 1meg
.ends sky130_fd_pr__nfet_g5v0d10v5
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
rd d 0 1meg
rg g 0 1meg
rs s 0 1meg
rb b 0 1meg
.ends sky130_fd_pr__pfet_g5v0d10v5
* the Schmitt runs on the rail: its devices are the rail domain
.subckt schmitt DET TRIG VDD VSS
xm1 TRIG DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
rt TRIG VSS 1k
.ends schmitt
.subckt sr_latch A B Q VH VSS
xm2 Q A VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xm3 Q B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
rq Q VSS 1k
.ends sr_latch
* a device with a terminal on VDD is in the rail domain whatever its block
.subckt held_diode VDD VH G VSS
xm4 VDD
+ G VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
rg G VSS 1k
.ends held_diode
.subckt core VDD VSS VH DET A B
xsch DET TRIG VDD VSS schmitt
xlat A B Q VH VSS sr_latch
xhd VDD VH G VSS held_diode
.ends core
.subckt clamp VDD VSS VH DET A B BIG
xcore VDD VSS VH DET A B core
xm9 VDD BIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends clamp
