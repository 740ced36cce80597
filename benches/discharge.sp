* discharge: 1 A, 10 ns rise, 100 ns wide, through a 50 ohm line into the unpowered rail with 1 nF
* Prints peak_v (highest rail), iplateau_a (mean clamp current 40..90 ns into the pulse), path_ns (DET crossing
* 2.8 V, the Schmitt's nominal V_T+, to GATE crossing 3.2 V, the gate the array needs for 1 A) and vh_max_v.
* The rail is unpowered, so no corner's supply enters; {pd} = 1 ties PD to the rail through 1 kohm, 0 to VSS.
.param pd=0 trise=10n
.include fixtures/discharge_pulse.spice
.end
