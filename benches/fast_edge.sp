* fast_edge: 1 A, 1 ns rise, 100 ns wide, through a 50 ohm line into the unpowered rail with 1 nF
* Prints the same figures as the discharge bench (peak_v, iplateau_a, path_ns, vh_max_v).
* The rail is unpowered, so no corner's supply enters; {pd} = 1 ties PD to the rail through 1 kohm, 0 to VSS.
.param pd=0 trise=1n
.include fixtures/discharge_pulse.spice
.end
