# selaaf — review table

Each finding of the design review (*selaaf — design review of the architecture plan*: DR-1 to
DR-11 on the plan, DR-12 to DR-23 from its second round on the first whole circuit) and each case
of the second review of the plan, with the test or run in this project that covers it. "Not yet" means no test or run covers it yet; the part is
then on the pending list (signoff/pending) where it is a row, cell or fault.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| DR-1 | ADC kickback is an unshaped feedback error | sah takes the feedback at the tap yt before Ro (cells/sah.spice); benches tone and dcgain print the kick area (kick_lin_pct, kick_hd3_db; kick_pos_ppm, kick_neg_ppm at ±½ FS); sah_edges prints it on the block; rows thd, dc_gain | measured in the CI run of 2026-12-23: tone kick linear −0.013 / −0.017 / −0.014 %, odd (HD3) −95.0 / −89.3 / −101.7 dB (typ / slow / fast); dcgain kick −68 to +68 ppm of FS at ±½ FS; thd met; kick at 0 and ±FS DC not printed separately (tone covers the swing) |
| DR-2 | int_rst crossed to AVDD with no level shifter | clkgen shifts int_rst (rst_hv/rst_hvb, bench clkgen); int1/int2 reset while rst_hv high or en_hv low; loop_int1 prints rst_leak_pa, the channel current of a released reset switch with 0.4 V across it (0.004 pA typ, 1.65 pA fast, from .op) | block check built; the check inside a wakeup run: not yet |
| DR-3 | 72 dB alias target cannot meet the 4 dB model agreement | alias bench aimed at 80 dB, one transient with the 1 kHz reference beside the 2.54 MHz tone; alias_floor bench (`make alias-floor`, outside CI) records the numerical floor at the bench's reltol 1e-3; a typ run at reltol 1e-4 by hand for the step-control sensitivity | measured in the CI run of 2026-12-23 (schematic): 88.9 / 86.6 / 90.4 dB typ / slow / fast, aim met; floor 118.0 dB at typ (by hand); the typ run reads 86.7 dB at reltol 1e-4 (README, Alias rejection); model_agreement not yet (no model) |
| DR-4 | wake-up ate the 40 µs settling window | measure.py opens every window 40 µs after READY and gives no value without READY (tests/test_measure.py); tone, alias, dcgain, wakeup print t_ready_us (21–23 µs after EN in the CI run) | built |
| DR-5 | CI run time did not add up | README reports the measured whole-circuit rate (10.4–12.9 min per 100 µs on one core in the CI run: 4.2–5.2× over the first budget) and `make test`'s wall time and core-minutes, which .ci/run prints (56.6 min, 393.7 core-minutes) | measured; budget not met |
| DR-6 | ota_sh hold noise sampled unshaped; .noise cannot close the loop | noise bench: .noise of the loop in continuous time (int1, int2 on transistors) plus the hold noise at the pins folded by OSR; 23.2 / 20.6 / 25.1 µVrms (hold part 11.2 / 9.7 / 12.5) | met (schematic) |
| DR-7 | sah had no CMFB clock ports | sah ports p1 p1b p2 p2b (cells/sah.spice); loop_sh cm_pm_deg; function_typ | built |
| DR-8 | which sampling switch opens first | clkgen bench prints early_ns (top-plate switch first: 2.0 / 1.9 / 2.0 ns typ / slow / fast); sah_edges prints the held error at 0 and ±FS and its even part (even_mv < 0.01 mV at every corner) | built |
| DR-9 | level shifters sized at the wrong corner | lvlshift sized at AVDD 3.6 V, DVDD 1.08 V, −40 °C, ss (make lvlshift-dr9: 1.05 / 1.77 ns, before the pull-up change); sf and fs by hand; wakeup row at vdd 3.0 and 3.6 met at every corner in the CI run of 2026-12-23 | built |
| DR-10 | cross-supply states had no safe default | lvlshift reads off without DVDD (lvlshift bench out_nodvdd_v); AVDD-good in bias_ok (bias bench trip points); supply.off_ua is the worst of EN low and DVDD absent; startup bench's 1 ms AVDD ramp; seq resets while EN or bias_ok is low | built; the logic bench dropping bias_ok mid-run: not yet (issue 3) |
| DR-11 | the 1 kHz reference had no DFT bin | alias bench: one least-squares fit of the held samples at known frequencies, the 1 kHz reference at its known phase (zero crossing at 90 µs, the window's centre within 2 µs) with a quadrature term, and the 20 kHz alias; prints ref_mv, ref_quad_mv and fit_residual_uv; tests/test_measure.py plants an alias 66, 84 and 100 dB below a reference delayed by 1 µs | built |
| R2-1 | the wake-up run ended at the 100 µs limit, so it could not report a miss | wakeup bench runs 200 µs (not the suggested 300 µs: six runs a sign-off must fit CI's time); final = mean of the last 50 µs; no value if the means of its two 25 µs halves differ by more than 0.02%; tests/test_measure.py plants the case (1% error decaying with 100 µs: 100 µs and 200 µs runs give no value, a 1 ms run gives 230 µs) | fixed |

| DR-12 | figures hide a swapped polarity and accept dead or non-finite runs | alias: the reference must read within 1 dB of 250 mV in phase (an inverted or dead run gives no value), the 2.54 MHz tone must reach the pins, the floor run must have none, a non-finite alias is no value; tests/test_measure.py plants each | alias built; signed tone and dcgain gains, non-finite checks elsewhere and the ten planted slips: not yet |
| DR-13 | CMFB phases and every S/H edge in one burst at CLK↑ | not yet | not yet |
| DR-14 | ota_sh's output sink not sized for the ADC's kick | not yet | not yet |
| DR-15 | lumped rppd hides the loop resistors' delay | not yet | not yet |
| DR-16 | power-up runs stop; tails float when off | not yet (seen again: doc/failures.md, a 2 ns ADC hold made supply at fast stop at 0.41 µs) | not yet |
| DR-17 | one plate per Cs cannot be drawn common-centroid | not yet (sah not drawn) | not yet |
| DR-18 | noise figure mostly the ADC's kT/C, not labelled an estimate | not yet | not yet |
| DR-19 | phase-margin rows on an ideal 5 µA bias | not yet | not yet |
| DR-20 | CI budget does not close; pip into the system Python | .ci/run installs numpy, scipy, matplotlib and pytest into build/venv (`make setup`) and prints the wall time and core-minutes of `make test`; alias runs one transient and its floor is out of CI | CI time measured, budget not met (README, Simulation speed) |
| DR-21 | pending list, README and failure log disagree; stale block evidence | pending list, README and doc/failures.md agree on the alias bench, the dcgain sample and the clkgen CMFB edges as of this commit; block benches as CI rows: not yet | partly |
| DR-22 | CLK level shifter's unloaded output is the steepest edge | not yet | not yet |
| DR-23 | held samples interpolated inside a kick | design/measure.py reads the ADC's sampling capacitors 0.3 ns before CLK's 50% crossing, as CLK starts to rise; tests/test_measure.py plants a 0.4 mV kick around the crossing (test_tone_held_samples_miss_a_kick_at_the_clock_edge) | built; a read inside the ADC's own hold needs an ADC model whose hold the solver resolves (tried and reverted, doc/failures.md) |

R2-n: case n of the second review of the plan (cases found by reading the plan and the
specification). Case 1 held for the plan: the plan's 100 µs wake-up run could not print more than
99 µs, and took a still-moving last sample as final.
