# powered_vh_max: attempt 2

Row powered_vh_max (Largest held-node (gate supply) voltage, 1 ns pulse on a 5.5 V rail; at most 6.5 V, release bench, every corner, pd 0 and 1).
The attempt in full, with its runs and figures, is in docs/design-notes.md, "Oxide on the powered pulse".

Attempt 2, a limiter on VH (RS ~98 ohm, a 2 x 1000 um PMOS clamp referred to VH's resting level): VH 6.57 V (ss_hot) and 6.63 V (ff_cold), release, missed; holding at ss_cold, pd 1: margin over V_UV -0.003 V and a release at 152.1 mA; the discharge stopped converging.
