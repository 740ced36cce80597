# powered_gate_max: attempt 1

Row powered_gate_max (Largest gate-to-source, -drain or -body voltage of any core device (VH and rail domains), 1 ns pulse on a 5.5 V rail: the 5 V oxide at 6.5 V or less; at most 6.5 V, release bench, every corner, pd 0 and 1).
The attempt in full, with its runs and figures, is in docs/design-notes.md, "Oxide on the powered pulse".

Attempt 1, a series resistor in the held path (100 ohm): VH domain 7.19 to 7.52 V (TRIG's gates), rail domain 8.15 to 8.57 V, release, schematic.
