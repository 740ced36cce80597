# reengageclamp: review table

The project's one review table: the findings of the design review of the plan (R1 to R7) and the cases of a second
review of the plan (S1 to S4), each with the run that shows it, its figure now and its state. Every figure is from
the schematic of the first cut, from its whole sign-off run (`signoff run signoff/reengageclamp.toml`) unless a
block bench is named; "every corner" means tt, ss_cold, ss_hot, ff_cold and ff_hot, at pd = 0 and 1 where the row
has both.

## Design review of the plan

| id | finding | run that shows it | figure now | state |
|---|---|---|---|---|
| R1 | The held diode must not be a p+/n-well diode (a vertical PNP that gives VH only base current). | standby at tt (both PD); discharge at ss_cold; the netlist cells/held_diode.spice | The held diode is diode_pw2nd_05v5 (n+ in an isolated p-well). The one p+/n-well junction between VDD and VH, the bypass PMOS's drain, is in the schematic as pnp_05v5 (m = 12). Standby 1.40 uA (PD low) and 0.021 uA (PD high) at tt; discharge at ss_cold: peak 3.49 V, VH 2.66 V. | closed on the schematic; LVS of the drawn diode pending with the core's layout |
| R2 | The comparator must be judged on the real 1.6 mV/us ramp, not a 10 mV step. | comparator_lag (block bench: bias and comparator, Q high, 1.6 mV/us through the threshold), every corner; holding at ss_cold and ff_cold | lag 0.795 (ff_cold) to 0.986 us (ss_cold) on 1.6 mV/us with R1 at 206 ohm (the holding ramp now reads 2.7 mV/us), row comparator_lag at most 1 us: met (clean-clone CI run of 08c649d, the comparator and bias extracted; O2's follower stop and O1's catch cost ~0.05 us, bought back in the drawing, docs/design-notes.md) | closed |
| R3 | The holding threshold has an absolute R1 and a PTAT reference: it must stay 75 to 125 mA static over corners. | holding, every corner, pd 0 and 1; the 12-sample mismatch run at tt | 51.8 (ss_hot pd 1) to 96.6 mA (ff_cold pd 0) over corners; mismatch 44.1 to 108.0 mA (pd 1: mean 66.9, sigma 18.6 mA; pd 0: mean 74.7, sigma 19.2 mA). All inside 40 to 150 mA. The spread in mismatch is wider than the plan's (+/-15 % at 3 sigma); a 4x larger input pair narrowed it only to 17 mA, so its source is elsewhere (design notes). | closed for the rows; offset budget open (design note) |
| R4 | With PD high the latch must not obey a comparator that is still waking. | holding at pd 1, every corner; wake, every corner | Q still high 6 us after the set at every corner (q_held_6us = 1); READY 0.03 us after PD falls; wake-up (V_REF within 5 % and the output settled) 3.01 to 3.31 us. | closed |
| R5 | A pulse on a powered rail has no bound on the rail, VH or the gates. | release, every corner (peak_v, vh_max_v, gate_max_v); cycle | Powered peak 8.11 to 8.53 V (row powered_peak at most 10.5 V: met). VH 7.10 to 7.64 V and the largest gate 7.64 V against 6.5 V: rows powered_vh_max and powered_gate_max missed. | open, listed in signoff/pending |
| R6 | The clamp retriggers on its own release, and on a 30 mA domain. | holding (retriggers), cycle at a 29 mA limit, release; every corner | retriggers = 0 at every corner and pd; cycle recovers in 2.99 to 4.23 us (row at most 10 us: met); release: largest clamp current 10 to 40 us after the pulse 0.0068 mA, rail 5.5 V. | closed |
| R7 | The detector-to-clamp path must give 1.05 A within 2.5 ns of DET crossing V_T+ at the slow corners. | discharge and fast_edge, every corner, path_ns (DET at 2.8 V, or at 98 % of its peak where it stays lower, to 1.05 A in the array) | Discharge peak 3.49 to 4.60 V (row at most 7.5 V: met; the 6.5 V stretch too); fast edge 3.49 to 4.57 V (at most 9 V: met). path_ns at 10 ns rise: 3.31 (tt), 3.49 (ss_cold), 4.31 ns (ss_hot), over the 2.5 ns budget; the gate rises with VH from the start of the edge, so the array takes the current while the rail is still low and the peak stays far inside both rows. | rows closed; the path budget is missed as written (design note) |

## Second review of the plan

| id | case | run that shows it | figure now | state |
|---|---|---|---|---|
| S1 | A comparator that always reports "below" passes the holding row: Q falls when the minimum on-time ends, at 108 to 148 mA on the ramp. | holding, every corner, pd 0 and 1: the limit stays at 200 mA until 6 us after the pulse and the project row holding_latched_past_on_time needs Q still high there; the ramp to zero then runs over 10 us and the current is read at the first reset | q_held_6us = 1 at every corner and pd; holding current 51.8 to 96.6 mA | held for the plan; fixed in the bench (row holding_latched_past_on_time) |
| S2 | At release the bypass PMOS (gate on Q) dumps VH into the collapsed rail, and the re-arm shunt loses its supply. | holding (retriggers) and cycle at every corner; cells/sr_latch.spice and cells/held_diode.spice | The bypass's gate is QA = Q OR ARM, made on VH: the bypass stays off through the re-arm window. retriggers = 0; cycle recovers in at most 4.23 us at a 29 mA limit. | held for the plan; fixed |
| S3 | The VH limiter cannot hold 6.5 V when a powered rail is hit, and TRIG, on the rail, puts 8 V on latch gates. | release, every corner (vh_max_v, gate_max_v); project row powered_gate_max added | VH 7.64 V and gates 7.64 V at ss_hot against 6.5 V | held; still open, listed in signoff/pending |
| S4 | Wake-up timed until READY accepts a reference still 30 % low. | wake, every corner: timed until READY is high, V_REF stays within 5 % of its settled value and the comparator's output has settled | 3.01 to 3.31 us, set by V_REF (READY at 0.03 us) | held for the plan; fixed in the bench |

## Review of the first cut (C1 to C6) and of the revised plan (V1 to V5)

Figures from the whole sign-off run of this release (`signoff run signoff/reengageclamp.toml` in CI) unless a block
bench or another run is named. All six drawn blocks of the core (Schmitt, latch, driver, held diode, comparator,
bias) are simulated extracted (capacitance) in every system bench; the detector, reservoir and array are schematic.

| id | finding | run that shows it | figure now | state |
|---|---|---|---|---|
| C1 | The latch could hold the array on when its control cannot act (a long hold; a hot plug at ss_hot and ff_hot): a latch-up. | long_hold and hot_plug, every corner, pd 0 and 1 (rows long_hold_recovery, hot_plug_recovery); long_hold prints the endurance | long_hold: recovery 0 us at every corner and pd (released before the step: at a constant 100 mA the comparator released after 2.4 to 4.3 us at every corner at pd 0 and all but ss_cold at pd 1, and the fail-safe after 29.4 us at ss_cold, pd 1); hot_plug met at every corner and pd; holding's second phase: vh_margin_v 0.54 to 2.31 V and 0.89 V least in the tt mismatch run, but at ss_cold, pd 0, the second hold is not released within the run's 105 us (vh_margin_v -1): VH droops to V_UV only at ~120 us, where Q stalls between the rails and VH collapses to 1.4 V before the release at 164 us (a plain run to 220 us, not traced); and the second phase's 12 uA bench sink can collapse the drawn bias's loop, so a pd 0 vuv_v above the detector's V_UV may be a comparator misfire at 200 mA, not the fail-safe. A plain run with a 12 uA load on VH carried VH past V_UV to 1.33 V with the clamp on at 200 mA (docs/design-notes.md: no such load exists in the macro, but the fail-safe then does not act). Clean-clone CI run of 712321d, the six core blocks extracted. First cut (schematic): long_hold failed at every corner at pd 0 and at ss_cold and ss_hot at pd 1 (the clamp still carried 20 mA, rail 14 to 36 mV); hot_plug failed at ss_hot and ff_hot (rail at 0.54 and 0.91 V with 29 mA in the clamp). Fix: the fail-safe release below V_UV in the latch (a bias-free detector run from Q, through the reset stack after the on-time) and the Schmitt's Y1 pull-down a resistor (V2). | open: holding_vh_margin at ss_cold, pd 0 (signoff/pending); the fail-safe at a slow droop and under a load on VH |
| C2 | The holding current's mismatch sigma (19 mA) is not the input pair's. | the apportioning bench (sizing/apportion.py on comparator_threshold.sp, tt; table in docs/design-notes.md); holding_current_mismatch (tt), holding_current_mismatch_ss_hot and _ff_cold (3 sigma) | every offset of the comparator read against V_SNS's mV per mA: R1 206 ohm and R2 170 um (x 1.66) cut the holding current's sigma at ss_hot from 10.2 to 6.8 mA (group-by-group runs in docs/design-notes.md). Clean-clone CI run of 08c649d, the core extracted, 12 fixed seeds: tt 65.9 to 112.6 mA, met; ss_hot lower bound 48.4 mA, met; ff_cold bounds 60.5 / 143.4 mA, met (the comparator back in "hold" within the on-time, D7) | closed |
| C3 | The comparator's last stage could rest between the rails. | comparator_dc (block bench, DC staircase, every corner; rows comparator_no_mid_rest, comparator_no_crowbar_rest); holding, release and cycle at tt with a 10 ns largest step | comparator_dc (CI run, drawn comparator): mid_us 0.0024 us at most, VH current 1.73 to 3.87 uA (14.2 uA in the first cut at tt); comparator_lag 0.70 to 0.92 us, but 1.40 us at ss_cold (missed, pending). 10 ns against 1 ns largest step (tt, local copies of the decks): release and cycle the same to the digits printed; holding 76.07 / 70.80 mA against 76.25 / 73.66 mA (pd 0 / 1), no sample flipped. | closed |
| C4 | The oxide figure read VH and TRIG only. | release, every corner: gate_max_vh_v and gate_max_rail_v (benches/gate_stress.py, every core device) | release (CI run): VH 8.41 to 8.85 V; gate_max VH domain 8.54 to 9.69 V, rail domain 9.40 to 9.71 V (the Schmitt's pull-up and the bypass carry the rail's peak; at pd 1 PD's input gates sit on the rail) | out of reach: three attempts recorded for each row (docs/attempts/, docs/design-notes.md), none adopted; both rows pending |
| C5 | path_ns over its 2.5 ns budget. | discharge, fast_edge (printed) | path_ns 2.33 to 4.35 ns, discharge; peaks 3.29 to 3.86 V (CI run) | budget kept as written, missed; peaks far inside the rows |
| C6 | The discharge stretch row was never measured. | the sign-off's stretch line for discharge_peak_stretch | discharge_peak_stretch measured: 3.85 V worst against 6.5 V | closed (lock copied again) |
| V1 | A release below V_UV during an unpowered discharge. | discharge and fast_edge print the lowest VH from the trip to the pulse's end and Q at the end (rows discharge_latched_to_end, fast_edge_latched_to_end) | Q / VH at the pulse's end 1.00 at every corner and pd (discharge and fast_edge); lowest VH from the trip 2.05 to 2.50 V (CI run) | closed |
| V2 | The Schmitt's fix must be on DET, not the rail's level. | hot_plug every corner; schmitt_thresholds (core, extracted: V_T+ at VDD = {vdd} and with VDD = DET); discharge and fast_edge peaks | hot_plug met at every corner; V_T+ on DET 2.61 to 3.04 V at VDD = {vdd} and with VDD = DET (schmitt_thresholds, extracted); discharge peaks 3.29 to 3.85 V (3.49 to 4.60 V in the first cut) | closed |
| V3 | The holding bench could read the droop, not the holding current. | holding: vh_margin_v (VH at the comparator's release less V_UV, read in a second hold of the same run), every corner and the 12-sample mismatch run | vh_margin_v 0.905 (ss_cold, pd 1) to 2.26 V over corners; 1.005 V least in the tt mismatch run | closed |
| V4 | A symmetric hysteresis would move the release trip down. | comparator_dc: both trip points | the hysteresis source acts only while the output says "below" (on the return to "hold"); comparator_dc: -1.75 to -0.25 mV to "below", +0.75 to +2.5 mV back to "hold" | closed |
| V5 | The model's parameter list could not reach 5 %. | model_agreement | the model is not built yet | open (signoff/pending) |

## Review of the drawn core (D1 to D8)

The drawn core (every locked row met at every corner with the six core blocks extracted) read again with cases that
no bench of the project ran. Each finding names the run that shows it repaired.

| id | finding | run that shows it | figure now | state |
|---|---|---|---|---|
| D1 | The fail-safe release does not regenerate on a slow droop of VH: Q stalls near VH, VH collapses, and the array holds 200 mA in saturation for tens of microseconds, VH fed from the rail through the held diode. | latch_droop (block bench, VH ramped through V_UV at 1, 10 and 100 mV/us, every corner); slow_droop (system bench, 200 mA held, 0.1 uA on VH, every corner, pd 0 and 1); holding_vh_margin at ss_cold, pd 0 | latch_droop: Q between 20 and 80 % of VH for 5 to 23 ns, Q low at the end, every corner and rate (extracted); slow_droop: the release 2.4 to 4.7 ns after Q's first fall at every corner and pd, the rail recovered except at ss_hot, pd 0 (0.058: a retrigger of the 200 mA supply's 200 V/us recovery, pending); holding_vh_margin met at every corner (ss_cold pd 0 1.60 V; the run now goes to 150 us); clean-clone CI run of 5002124 and the latch's block runs. Fix: a V_UV detector with ~0.34 V of hysteresis and a reset request that drives QB to VH | closed, but slow_droop_recovered at ss_hot, pd 0 and holding_vh_margin_mismatch (tt, pd 0, sample 12) open |
| D2 | The bias can fall into its zero-current state while latched and never restart at pd 0 (its start-up kicks only when EN rises). | bias_droop (block bench: the loop stopped and let go; VH ramped down at 0.1 and 1 V/us, every corner) | this release's bias restarts a stopped loop by itself (a kick out of PCAS limited by RK, 0.3 to 1.3 uA, while READY is low with EN high): restart_us 5.98 to 8.54 us against 5, iref_share_0p1 0.42 to 0.76, iref_share_1 0.002 to 0.025 (extracted); three restart attempts recorded (switches to VSS: mA from VH; this one; the kick less the loop's current: 5.27 to 7.43 us, droop row worse) (docs/design-notes.md) | open (restart time and droop rows pending) |
| D3 | The holding threshold follows VH's slope: MPB's gate-to-well capacitance injects C x dVH/dt into V_REF alone (R2 ~100 kohm then, ~171 kohm now with R1 at 206 ohm), and the bias's PMOS gate lines carry it out of the loop. | comparator_slope (block bench: the trip with VH flat and falling at 0.1 and 0.3 V/us, every corner); holding and its mismatch rows | this release's comparator: the sloped copies never trip (no figure, every corner); three attempts recorded (R2M: 3.4 % with the bias schematic but 203 mA at ff_cold pd 1; the pair's wells on its tail: 6.7 to 13.8 %, 204 mA at tt pd 0 all extracted; R2 re-centred alone: holding 26 to 40 mA): not adopted | open |
| D4 | READY cannot fall when the bias is dead (Y floats between two copies that both carry nothing). | bias_droop: READY while the loop is stopped | READY = NOR(YB, ZB), Z a PB copy against an NB copy on a small node: ready_stopped met at every corner (extracted, bias_droop); READY low holds the comparator at "hold" and starts the kick (D2) | closed |
| D5 | The README's main command failed on a fresh clone (no GDS). | `make cycle` on a fresh clone with an empty HOME; .ci/run runs it first | `make cycle` and `make bench` build the GDS, the extraction and the model they simulate; the clean-clone CI run of 5002124 ran `make cycle` first (exit 0) | closed |
| D6 | Limit ramped from the pulse's end: ff_cold pd 0 never reset (the comparator's decision crowbar stepped VH, killing the bias). | holding_at_pulse, every corner, pd 0 and 1; tt mismatch | 67.0 to 107.1 mA, extracted (clean-clone CI run of 08c649d), every corner released by the comparator; CT +15 % for the recovery after a pulse; the bias restarts by itself (D2) and READY falls on a dead loop (D4) | closed |
| D7 | After a pulse the comparator returned to "hold" too late: a ramp 1 to 1.5 us later reset at 164 mA. | holding_at_pulse, tdelay 1, 1.5 us, tt mismatch | 68.9 to 148.3 mA (CI 08c649d): O1 catch, O2 stop | closed |
| D8 | At PD high a decision to "below" dumps HS's charge into V_REF: a ramp 1.2 us after the pulse resets at 152.3 mA. | holding_at_pulse, tdelay 1.2 us, tt mismatch | 152.3 mA; steering MPH's current broke the ff_cold mismatch row | open |

## Review of the datasheet

| id | finding | run that shows it | figure now | state |
|---|---|---|---|---|
| W1 | The datasheet promised 40 mA under mismatch and a release after a fast power-up. | mismatch rows at ss_hot and ff_cold (met); 20 mA onto 100 pF | supply below 30 mA; 1 nF decoupling required | closed |
