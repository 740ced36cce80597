# powered_vh_max: attempt 3

Row powered_vh_max (Largest held-node (gate supply) voltage, 1 ns pulse on a 5.5 V rail; at most 6.5 V, release bench, every corner, pd 0 and 1).
The attempt in full, with its runs and figures, is in docs/design-notes.md, "Oxide on the powered pulse".

Attempt 3, a trip sooner (a 590 fF / 7.4 kohm edge detector on the rail pulling the Schmitt's Z node): VH 6.33 to 6.46 V at every corner with the Schmitt's schematic (6.57 V at ss_hot with the drawn Schmitt), but holding_vh_margin 0.29 V at tt and 0.006 V at ss_cold (pd 1), and holding_current 159.5 mA at ss_cold, pd 1: the hold's margin rests on VH's overcharge from the pulse, ~0.48 V of margin a volt of VH's peak at ss_cold.
