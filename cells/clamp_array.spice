* clamp_array: the 5 mm rail clamp NMOS array with a 1:1000 sense finger and a Kelvin source tap.
*
* Ports: VDD   the pad side of the array's drain bus (the rail)
*        GATE  the array's common gate (driven by driver)
*        SNS   the sense finger's source; its current returns to KS through R1 in hold_comparator
*        KS    Kelvin tap on the array's inner source bus, the comparator's reference ground
*        VSS   the pad side of the array's source bus (ground, the substrate)
*
* Sizing: 1 A must flow at about 3 V of gate with a few volts of drain (the discharge row); from the kit's Id at
* Vgs 3.0 V, Vds 5 V of 0.31 mA/um (tt, 27 C) and 0.26 mA/um (125 C), 1 A needs ~3.9 mm at 125 C; 5 mm leaves room
* for the slow corner and a gate still rising. Ron x W at Vgs 4.5 V is 1830 ohm um (27 C), so Ron ~0.37 ohm: a 200 mA
* holding supply leaves the rail at ~0.13 V with the bus. The gate load is ~4.3 pF in the kit's model (cgg 0.86 fF/um
* at Vgs 3 V, Vds 2.5 V, sizing/tables/gmid_nfet.csv) and rises toward ~8 pF in deep triode; the driver is sized for
* the plan's 13 pF, which leaves it margin.
* Schematic only: the drawn, ballasted array is later work. The bus resistances are estimates, as kit metal resistors.
*
* Junction areas: 5 um fingers with shared source/drain strips 0.66 um long (0.33 um a finger a side): ad = as =
* 5 x 0.33 = 1.65 um2; the shared strips have no perimeter along the gate, so pd = ps = 2 x 0.33 = 0.66 um a finger.
.subckt clamp_array VDD GATE SNS KS VSS
* Drain bus: 0.15 ohm estimated from the pad to the array's inner drain bus D (metal 4, 3.2 squares)
rbusd VDD D sky130_fd_pr__res_generic_m4 w=100 l=320
* Gate bus: 1 ohm estimated spread over 1000 fingers (metal 1 straps); it delays the far fingers by ~13 ps only
rbusg GATE G sky130_fd_pr__res_generic_m1 w=2 l=16
* Main array: 1000 fingers of 5 um (1:1000 against the sense finger), L 0.5 um (the kit's least L for the 10.5 V
* drain); m keeps each finger's W for the model's narrow-width terms
xm0 D G KS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=1000 ad=1.65 as=1.65 pd=0.66 ps=0.66
* Sense finger: one 5 um finger in the middle of the array on the inner drain bus; a separate instance, so its
* mismatch against the array is drawn on its own (W*L = 2.5 um2)
xms D G SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=1 ad=1.65 as=1.65 pd=0.66 ps=0.66
* Source bus: 0.15 ohm estimated from the array's inner source bus (where KS is tapped) to the pad
rbuss KS VSS sky130_fd_pr__res_generic_m4 w=100 l=320
.ends clamp_array
