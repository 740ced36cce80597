# powered_vh_max: attempt 1

Row powered_vh_max (Largest held-node (gate supply) voltage, 1 ns pulse on a 5.5 V rail; at most 6.5 V, release bench, every corner, pd 0 and 1).
The attempt in full, with its runs and figures, is in docs/design-notes.md, "Oxide on the powered pulse".

Attempt 1, a series resistor in the held path: 100 ohm of res_high_po met the row (VH 6.06 to 6.43 V, release, every corner, schematic) but started the hold ~1 V lower (holding at tt: VH at the release 2.96 / 2.45 V against 3.85 / 3.1 V, 49.5 mA at pd 1) and lost the fail-safe's margin over V_UV.
