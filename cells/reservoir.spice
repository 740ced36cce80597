* reservoir: the 20 pF MIM reservoir that holds VH while the latched clamp has collapsed the rail.
*
* Ports: VH (top plate), VSS (bottom plate)
* Sizing: the VH load while latched is 4 uA or less, so 20 pF droops 0.2 V/us at most; with the array's gate
* (~13 pF) charged from it at a trigger the sharing loss stays under half of VH. cap_mim_m3_1 is ~2 fF/um2:
* four 50 x 50 um plates give 10,000 um2 and 20 pF. Schematic only: the reservoir stays undrawn in this release.
.subckt reservoir VH VSS
* Four 50 x 50 um MIM units (the unit stays well inside the kit's largest single plate), 5 pF each
xc1 VH VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4
.ends reservoir
