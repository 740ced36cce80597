* core: the part of reengageclamp to be drawn: Schmitt, set-reset latch, driver, holding comparator, bias and the
* held diode with its bypass and VH limiter, with the estimated wire loads between them.
*
* Ports: VDD   the rail (the held diode's anode side, the Schmitt's supply)
*        VSS   ground
*        PD    power-down, VDD-level CMOS, high = sleep
*        DET   from rc_detector
*        ARM   the re-arm one-shot, to rc_detector's shunt (VH level)
*        GATE  to clamp_array's gate
*        SNS   the sense finger's source (R1 to KS inside the comparator)
*        KS    the array's Kelvin source
*        VH    the held node (the reservoir hangs on it at the top level)
*
* Internal nets named for the benches: TRIG, Q, QB, QA, RST, VREF (the bias's IREF into R2, V_REF = VREF - KS),
* IBN, READY.
.include schmitt.spice
.include sr_latch.spice
.include driver.spice
.include bias.spice
.include hold_comparator.spice
.include held_diode.spice
.subckt core VDD VSS PD DET ARM GATE SNS KS VH
xsch DET TRIG VDD VSS schmitt
xlat TRIG RST Q QB QA ARM VH VSS sr_latch
xdrv Q TRIG GATE VH VSS driver
xbias PD Q VH VSS IBN VREF READY bias
xcmp SNS KS Q RST VH VSS IBN VREF READY hold_comparator
xhd VDD VH QA VSS held_diode
* Estimated wire loads inside the core (ideal capacitors: estimates of routing, not devices), ~0.13 fF/um of
* metal 1/2 over field: TRIG ~100 um to the latch and the driver; Q ~150 um to the driver, comparator and bias;
* RST, READY ~80 um; VREF ~60 um (a high-impedance node: its wire is part of the wake-up time); QA ~100 um to the
* bypass; VH ~300 um of wide metal 3 strapping every block
cw_trig TRIG VSS 15f
cw_q Q VSS 20f
cw_rst RST VSS 10f
cw_ready READY VSS 10f
cw_vref VREF VSS 8f
cw_qa QA VSS 15f
cw_vh VH VSS 60f
.ends core
