# powered_gate_max: attempt 2

Row powered_gate_max (Largest gate-to-source, -drain or -body voltage of any core device (VH and rail domains), 1 ns pulse on a 5.5 V rail: the 5 V oxide at 6.5 V or less; at most 6.5 V, release bench, every corner, pd 0 and 1).
The attempt in full, with its runs and figures, is in docs/design-notes.md, "Oxide on the powered pulse".

Attempt 2, a limiter on VH (RS ~98 ohm and a PMOS clamp): gate_max 9.20 / 9.38 V (ss_hot) and 8.85 / 9.03 V (ff_cold), pd 0 / 1, release: the rail still peaks at 8.85 to 9.20 V.
