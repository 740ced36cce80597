* gate_stress test case: a clamp-shaped hierarchy of stand-in devices under known voltages (a project-written case).
* The stand-ins carry the kit's MOS names so that the measurement reads them as MOS; each is four large resistors.
* Known answer (with the default parameters): rail domain 8 V (xdut.xcore.xhd.xm4, gate 0 V against VDD at 8 V),
* VH domain 5 V (xdut.xcore.xlat.xm2, gate 1 V against VH at 6 V); the top-level device xdut.xm9 (gate at 20 V) is
* outside the core and not counted.
.param detpk=4 bneg=-2 vddpk=8
.include cells.spice
vdet det 0 pwl(0 0 1u {detpk} 2u 0 3u 0)
vvdd vdd 0 pwl(0 0 1u {vddpk} 2u 1 3u 1)
vvh vh 0 pwl(0 0 1u 6 2u 2 3u 2)
va a 0 pwl(0 0 1u 1 2u -2 3u -2)
vb b 0 pwl(0 0 1u 0 2u {bneg} 3u {bneg})
vbig big 0 pwl(0 0 1u 20 3u 20)
xdut vdd 0 vh det a b big clamp
.control
set num_threads=1
save all
tran 10n 3u
write stress.raw
.endc
.end
