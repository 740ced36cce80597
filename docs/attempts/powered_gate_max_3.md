# powered_gate_max: attempt 3

Row powered_gate_max (Largest gate-to-source, -drain or -body voltage of any core device (VH and rail domains), 1 ns pulse on a 5.5 V rail: the 5 V oxide at 6.5 V or less; at most 6.5 V, release bench, every corner, pd 0 and 1).
The attempt in full, with its runs and figures, is in docs/design-notes.md, "Oxide on the powered pulse".

Attempt 3, a trip sooner (an edge detector on the rail pulling the Schmitt's Z node): the rail's peak 7.25 to 7.37 V and gate_max 7.25 to 7.37 V at every corner (release, the Schmitt's schematic); with attempt 2 as well 7.37 to 7.59 V; meeting the row needs a core in which no gate faces the rail across a ground-referenced node (the Schmitt's output stages on VH, the bypass's gate following the rail's rise, PD behind a pass device), not built.
