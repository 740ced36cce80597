* standby: a stiff 5 V supply (ramped in 20 us); PD high until 100 us, then low. The quiescent current is the mean
* supply current of a settled transient, clamp leakage included: 80..100 us with PD high (iq_pd_high_ua) and
* 180..200 us with PD low (iq_pd_low_ua). The specification sets 5 V at the typical corner.
.include fixtures/stiff_rail.spice
vrail src 0 pwl(0 0 20u 5)
vpd pdsrc 0 pwl(0 0 1u 0 2u 5 100u 5 100.1u 0)
.control
set num_threads=1
save v(rail) i(vsense)
tran 0.1n 200u 0 5n
meas tran iq_high avg i(vsense) from=80u to=100u
meas tran iq_low avg i(vsense) from=180u to=200u
let iq_pd_high_ua = iq_high * 1e6
let iq_pd_low_ua = iq_low * 1e6
print iq_pd_high_ua iq_pd_low_ua
.endc
.end
