# Record: sweep

Made by `make sweep` (model/records.py; generated, committed with its generator).

Peak rail against the pulse's amplitude: the discharge bench's 50 ohm line into the unpowered rail
(1 nF), 10 ns rise, 100 ns, PD low, at tt; the model with its parameters fitted at tt (the drawn
blocks extracted), the transistors (the same netlists) at three amplitudes.

| view | set amplitude (A) | plateau (A) | peak rail (V) |
|---|---|---|---|
| model | 0.1 | 0.151 | 2.126 |
| model | 0.2 | 0.238 | 2.245 |
| model | 0.3 | 0.331 | 2.394 |
| model | 0.5 | 0.519 | 2.664 |
| model | 0.7 | 0.707 | 2.911 |
| model | 1 | 0.996 | 3.337 |
| model | 1.25 | 1.238 | 3.699 |
| model | 1.5 | 1.481 | 4.054 |
| model | 1.75 | 1.723 | 4.403 |
| model | 2 | 1.965 | 4.743 |
| transistors | 0.5 | 0.504 | 2.833 |
| transistors | 1 | 0.991 | 3.334 |
| transistors | 2 | 1.961 | 4.738 |

Failed: none
