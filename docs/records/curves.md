# Record: curves

Made by `make curves` (model/records.py; generated, committed with its generator).

The datasheet's waveforms at tt, the drawn blocks extracted: the discharge bench's 1 A pulse into the
unpowered rail (transistors, and the model fitted at tt), the holding ramp and its release (a 200 mA
limit falling to zero over 10 us from 21 us, the 1 ns pulse at 15 us, pd 0) and the wake-up (PD falling
at 60 us on a settled 5 V supply).

Failed: none
