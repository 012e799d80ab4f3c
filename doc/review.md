# selaaf — review table

Each finding of the design review (*selaaf — design review of the architecture plan*: DR-1 to
DR-11 on the plan, DR-12 to DR-23 from its second round on the first whole circuit, DR-24 to
DR-32 from its third round on the drawn core), each case of the second review of the plan (R2-n)
and each finding of the review of the plan's Revision 3 (R3-n), with the test or run in this
project that covers it. "Not yet" means no test or run covers it yet. The part is then on the
pending list (signoff/pending) where it is a row, cell or fault.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| DR-1 | ADC kickback is an unshaped feedback error | sah takes the feedback at the tap yt before Ro (cells/sah.spice); ota_sh's sink sized for the kick (DR-14); tone prints the kick area (kick_lin_pct, kick_hd3_db), dcgain at ±½ FS (kick_pos_ppm, kick_neg_ppm); the project's rows sah_kick_area_pos/neg on sah_edges; rows thd, dc_gain | CI run of fa53370 (ext): tone kick linear −0.0097 / −0.0122 / −0.0078 %, odd −108.9 / −96.3 / −110.5 dB; thd met; sah_edges kick area −0.0144 to −0.0167 % (+FS), −0.0124 to −0.0142 % (−FS): within the 0.02 % budget (DR-24) |
| DR-2 | int_rst crossed to AVDD with no level shifter | clkgen shifts int_rst (rst_hv/rst_hvb, bench clkgen); int1/int2 reset while rst_hv high or en_hv low; loop_int1 prints rst_leak_pa, the channel current of a released reset switch with 0.4 V across it (0.004 pA typ, 1.65 pA fast, from .op) | block check built; the check inside a wakeup run: not yet |
| DR-3 | 72 dB alias target cannot meet the 4 dB model agreement | alias bench aimed at 80 dB, one transient with the 1 kHz reference beside the 2.54 MHz tone, its window 40 µs after READY (DR-27); the step-cap ladder (`make alias-ladder`, outside CI, R3-2) for the figure's numerical uncertainty U; the tone-off floor (`make alias-floor`) no longer stands as a bound (DR-28) | CI run of 2fc9599 (ext): 83.00 / 82.88 / 82.51 dB, aim met (fa53370: 82.44 / 82.91 / 82.31 dB); U at each corner in README (Alias rejection), from ladders on fa53370's circuits (pending alias-uncertainty); model_agreement not yet (no model, pending) |
| DR-4 | wake-up ate the 40 µs settling window | measure.py opens the tone and alias windows 40 µs after READY, as the locked rows say, and dcgain's 10 µs after READY and after its step; no value without READY, or with READY falling or rising again; tests pin each window (a window at READY + 0 or + 15 µs fails test_tone_window_opens_40us_after_ready and test_alias_window_opens_40us_after_ready); READY at most 25 µs after EN is the project's row ready_after_en (R3-1) | built; CI run of 2fc9599: READY 18.7–19.9 µs after EN at every corner and both AVDD ends (fa53370: 18.3–19.9 µs) |
| DR-5 | CI run time did not add up | each whole-circuit run prints cpu_s, sim_us and its rate; `make test` ends with design/runtime.py's sum; .ci/run prints wall time and core-minutes | CI run of 2fc9599: 51.3 min wall, 362.3 core-minutes, 12.2 minutes of one core per 100 µs (fa53370: 52.6 min, 372.5, 12.5); wall met, core-minutes and rate not (pending ci-budget) |
| DR-6 | ota_sh hold noise sampled unshaped; .noise cannot close the loop | noise bench (benches/noise.sp, design/noise.py): .noise of the loop on transistors at its checked operating point (DR-29) plus the hold noise at the pins folded by OSR, each part printed; sah from signoff's netlist (extracted), its parts mapped by their nets | CI run of fa53370: 23.33 / 20.87 / 24.93 µV (estimate); at typ ota_sh 6.86 µV, the ADC's kT/C through Ro 7.90 µV, hold switches 4.63 µV |
| DR-7 | sah had no CMFB clock ports | sah ports p1 p1b p2 p2b (cells/sah.spice); loop_sh cm_pm_deg; function_typ | built |
| DR-8 | which sampling switch opens first | clkgen bench prints early_ns, the project's row clk_top_plate_first (≥ 1 ns); sah_edges prints the held error at 0 and ±FS and its even part | CI run of fa53370: top plate first by ≥ 1.44 ns at every corner; sah_edges even part −0.00003 to +0.00025 mV (ext) |
| DR-9 | level shifters sized at the wrong corner | lvlshift sized at AVDD 3.6 V, DVDD 1.08 V, −40 °C, ss; the project's rows lvlshift_rise_dr9 / lvlshift_fall_dr9 at slow with vdd 3.6; sf and fs at both AVDD, temperature and DVDD ends by `make crossings`; wakeup row at vdd 3.0 and 3.6 | CI run of fa53370: 0.92 / 2.12 ns at DR-9; crossings by hand: 0.37–0.92 / 1.14–2.13 ns (README, Crossings); wakeup met at AVDD 3.0 and 3.6 V at every corner |
| DR-10 | cross-supply states had no safe default | lvlshift reads off without DVDD (lvlshift bench out_nodvdd_v); AVDD-good in bias_ok (bias bench trip points); supply.off_ua is the worst of EN low and DVDD absent; startup bench's 1 ms AVDD ramp; seq resets while EN or bias_ok is low | built; the logic bench dropping bias_ok mid-run: not yet (pending logic-bench) |
| DR-11 | the 1 kHz reference had no DFT bin | alias bench: one least-squares fit of the held samples at known frequencies, the 1 kHz reference at its known phase (zero crossing at 65 µs, near the window's centre) with a quadrature term, and the 20 kHz alias; prints ref_mv, ref_quad_mv and fit_residual_uv; tests/test_measure.py plants an alias 66, 84 and 100 dB below a reference delayed by 1 µs | built |
| R2-1 | the wake-up run ended at the 100 µs limit, so it could not report a miss | wakeup bench runs 130 µs (the revised run budget); final = mean of the last 25 µs; no value if its two halves differ by more than 0.02% of final; tests/test_measure.py plants the review's case (1% error decaying with 100 µs: refused at 130 µs) | fixed |
| DR-12 | figures hide a swapped polarity and accept dead or non-finite runs | design/measure.py: signed gains, the tone's phase checked against its source, dcgain's sign, any non-finite figure or waveform is no value, strict side files; alias reference within 1 dB in phase and the tone at the pins; tests/test_measure.py and tests/test_slips.py (222 project tests): planted THD (H2 −80, H3 −90 dB), alias, dcgain −0.05 dB and a reversed sign, supply's worst-of in both orders, wake-up at ±0.2 µs, factor-2 slips, missing, truncated and garbled rawfiles and side files for every bench, and 54 slips planted in a copy of measure.py, each caught (two more listed as misses, DR-30) | built |
| DR-13 | CMFB phases and every S/H edge in one burst at CLK↑ | clkgen: CMFB p1/p2 at fs/2 from a flip-flop on CLK↓, the S/H burst from about 4 ns after CLK↑, late hold copies, drivers for 0.5–1 ns edges at sah's gate loads and 20 fF wires; sah_edges runs on clkgen's real phases; the project's rows clk_cmfb_clear, clk_late_copy, clk_top_plate_first, clk_break_before_make, clk_sh_edge_fastest/slowest at every corner; a planted slip (tests/faults/clkgen_short_late_copy.patch) must fail clk_late_copy | built; measured by hand (README) and in every sign-off |
| DR-14 | ota_sh's output sink not sized for the ADC's kick | ota_sh's sink 26 units (130 µA a side at typ, about 102 µA at slow); tone's kick area and thd on the extracted sah; iavdd_active | built; kick area within its budget since the bottom-plate dummies (DR-24; CI run of 3e26275) |
| DR-15 | lumped rppd hides the loop resistors' delay | int1, int2: each 200 kΩ rppd as four series segments; design/coeffs.py adds one line delay (RC/6, 12 ns at RC scale 1) per resistor to its stability and response check (y reaches int1 after td + 2τ, int2 after td + τ) and stays stable for RC 0.75–1.3 and td up to 5% of Ts (worst pole 0.656) | built |
| DR-16 | power-up runs stop; tails float when off | off-state clamps: ota_int's PMOS pair tail and its drains to VSS, ota_sh's tail to VSS; the slow power-up stop diagnosed by short runs (doc/failures.md) and gone in five slow samples with the repaired clkgen; iavdd_off at fast; every whole-circuit row at slow in the sign-off | built; CI run of fa53370: dcgain met in all five mismatch samples at slow, and every whole-circuit row at slow |
| DR-17 | one plate per Cs cannot be drawn common-centroid | Cs netlisted as four 0.25 pF units, sixteen in all, interleaved A/B in a 6 × 6 array with 20 dummies (layout/sah.tcl); ota_sh's pair split for a cross-quad; signoff/sah.toml: DRC, LVS and its row pass, and a planted open (tests/faults/sah_open_via.patch) must fail LVS | built |
| DR-18 | noise figure mostly the ADC's kT/C, not labelled an estimate | benches/noise.sp and design/noise.py print each part (the ADC's kT/C through Ro, Cs kT/C shaped, each OTA, resistors, switches, bias, the 1 kΩ source apart) and say the figure is an estimate from .noise; sah comes from signoff's netlist, so the row reads the extracted sah | built; CI run of fa53370: 23.33 µV at typ (ext), each part printed (README, Noise estimate) |
| DR-19 | phase-margin rows on an ideal 5 µA bias | loop_int1, loop_int2, loop_sh take their OTA's bias from the bias cell at each corner and print ibn_ua | built |
| DR-20 | CI budget does not close; pip into the system Python | .ci/run installs into build/venv; wake-up 130 µs, dcgain windows from READY + 10 µs (59 µs runs), one alias transient, the floor out of CI, trap at reltol 1e-3 in every whole-circuit deck, sah's extracted fingers merged (layout/merge_parallel.py), int_rst 24 cycles, run lengths from the 25 µs READY bound; each whole-circuit run prints cpu_s, sim_us and its rate, and `make test` ends with design/runtime.py's sum | CI run of 2fc9599: 51.3 min wall, 362.3 core-minutes on 8 cores (wall met, core-minutes over 300); the rate, 12.2 minutes of one core per 100 µs against about 6, is not (pending ci-budget; README, Simulation speed) |
| DR-21 | pending list, README and failure log disagree; stale block evidence | the block benches' design targets are rows of the project's configuration (clkgen, lvlshift at the DR-9 corner, sah_edges' kick area), measured in every sign-off; README's figures each name their run (the swap settling is sah.toml's in the CI run, 92.52 / 101.86 / 84.25 ns); pending list, README and doc/failures.md brought up to the CI run of fa53370 | built |
| DR-22 | CLK level shifter's unloaded output is the steepest edge | lvlshift's outputs loaded and driven by sized inverters (0.44–0.81 ns at the corners, 0.42–0.63 ns at DR-9); every clkgen node carries a wire load, internal edges 0.31–0.98 ns at the corners; rows clk_sh_edge_fastest/slowest; every block's short bench at the 19 crossings of signoff/crossings.toml (`make crossings`, README, Crossings); the tone at three of them by hand | partly: the tone at the crossings on today's circuits not run (pending crossing-tone) |
| DR-23 | held samples interpolated inside a kick | the bench ADC's switches change over 0.5 ns on their own timed phases and hold for 0.5 ns (benches/frame.inc); design/measure.py reads the capacitors 0.5 ns after CLK's 50 % crossing, inside that hold; tests/test_measure.py models the same ADC. Its kick case adds the kick after the modelled ADC has sampled, so it shows only that the capacitors are read; case_dcgain_held_samples_miss_a_disturbance_before_the_clock_edge plants 0.4 mV on the capacitors until 0.25 ns before each edge, and the slip that reads 0.5 ns before the edge fails it (tests/test_slips.py) | built |
| DR-24 | the new hold set makes on a displaced pair (track switch charge on the floating plates) | half-size bottom-plate dummies in cells/sah.spice, drawn by layout/sah.tcl; their gate loads in benches/clkgen.sp; rows sah_kick_area_pos/neg on the extracted sah, clk_sh_edge_* | built; CI run of fa53370 |
| DR-25 | the drawn sah couples u2 into the held yt; sah_edges read it as kick area | layout/sah.tcl: bottom-plate and input spines on the axis, top-plate spines at the edges, four switch rows with bottom-plate and top-plate switches apart, VSS Metal5 and TopMetal1 shields in the A/B column gaps and over the axis spines; sah_edges takes the kick over steady holds and prints the feedthrough of the u2 step alone (feed_frac, feed_db: the drift of a steady hold of the same set subtracted; the raw reading as feed_raw_frac) | CI run of 2fc9599 (ext): −85.87 / −86.76 / −84.88 dB (−62.7 / −64.1 / −61.3 dB before); kick area rows met; coupling 0.054 fF (A holding) and 0.074 fF (B holding) per side against 0.854 and 0.731 fF (Magic, by hand) |
| DR-26 | AVDD-good trips above the minimum AVDD when slow and hot | cells/bias.spice: a detector on Vbe and ΔVbe of pnpMPA devices (two rppd legs from AVDD, 1:24), degenerated PMOS comparator, hysteresis by a shorted series resistor; the bias_trip bench with the project's rows avdd_good_rise (+3σ ≤ 2.95 V), avdd_good_fall (−3σ ≥ 2.80 V), avdd_good_hysteresis (50–100 mV) and avdd_good_no_chatter, 20 samples at typ, slow and fast in CI; ss hot with bcs and typical passives in signoff/crossings.toml; `make wakeup-ss-hot` | by hand on 2026-12-24 (sch, df53406's cell): rising 2.9352 / 2.9276 / 2.9353 V at +3σ, falling 2.8378 / 2.8351 / 2.8336 V at −3σ, hysteresis 61–67 mV, all 60 samples ran; nominal over the 21 crossings rising 2.914–2.926 V, falling 2.848–2.863 V (README, The low end of AVDD); CI run of 2fc9599 at typ: 2.9352 V at +3σ, 2.8378 V at −3σ, 64.1–64.7 mV, no extra edge; wake-up at AVDD 3.0 V, ss, bcs, 85 °C (`make wakeup-ss-hot`, ext, df53406): READY 19.09 µs and 0.1 % at 18.69 µs after EN |
| DR-27 | alias and THD taken outside the locked rows' window | measure.py's SETTLE_S = 40 µs for tone and alias; run lengths from the READY bound (tone 168.3 µs, alias 118.3 µs); test_tone_window_opens_40us_after_ready and test_alias_window_opens_40us_after_ready plant a figure that a window at READY + 0 or + 15 µs would read, and the slips 'tone window at READY', 'alias window at READY', 'alias window 15 us after READY' and 'tone and alias windows 15 us after READY' fail them (tests/test_slips.py) | built; CI run of fa53370: alias 82.44 / 82.91 / 82.31 dB, THD −106.5 / −95.7 / −110.3 dB |
| DR-28 | the alias figure's numerical error is not bounded | the step-cap ladder at each corner (`make alias-ladder`, design/ladder.py, R3-2); the claim that the tone-off floor bounds the figure is dropped from README and signoff/selaaf.toml | U = 0.58 / 0.52 / 0.64 dB at typ / slow / fast (README, Numerical uncertainty); the model's agreement with U beside it: not yet (no model) |
| DR-29 | noise at a wrong operating point; its parts lost on the extracted core | noise.sp prints vcm_v, u1_cm_v, u2_cm_v, yt_cm_v with the transient fallback off; noise.py refuses vcm more than 1 % off AVDD/2, a common mode more than 50 mV off vcm, and a part that must be non-zero reading zero; the device map read by nets from signoff's netlist and tested on one (tests/test_noise.py); loop_sh checks its operating point the same way; the stand-ins stated in noise.sp and README | CI run of fa53370: vcm 1.6491 / 1.4974 / 1.8006 V, ota_sh 6.86 / 5.97 / 7.66 µV, ADC kT/C 7.90 / 6.96 / 8.64 µV, total 23.33 / 20.87 / 24.93 µV; loop_sh 101.1 / 102.1 / 100.0° |
| DR-30 | the tests miss slips that change real figures | planted cases for each of the review's slips in tests/test_measure.py and tests/test_slips.py: a READY drop and a second rise, harmonics above H3, a wake-up drift just over and just under its limit, a non-finite figure, a pins tone 2 dB low, the supply's active window at READY, a 64-sample alias fit; the supply bench refuses a loop that does not follow its DC input | built: 54 slips caught; two listed misses (the last READY rise taken for the first, falls looked for after the last rise) pass because a second rise is refused on its own, so they change no figure |
| DR-31 | the wire loads assume a macro smaller than the drawn core | design/floorplan.py: each block's outline from the drawn sah and the other cells' devices, the pins on the edges, the routes as data, 108–159 aF/µm from the kit's extraction rules; its loads in cells/selaaf.spice and the clkgen and sah_edges benches (doc/floorplan.md, 679.7 × 474.7 µm); clkgen's final drivers one size with trim loads | clkgen and sah_edges by hand on 2026-12-24 (commit 45e7b92): S/H edges 0.575–0.812 ns, late copy ≥ 1.522 ns, break before make ≥ 2.224 ns; the late-copy fault still reads 0.93 ns at typ; CI run of 2fc9599: every clk_* row met (S/H edges 0.575–0.812 ns), tone and alias met at the new loads; at the crossings the S/H edges reach 0.449–1.037 ns (pending crossing-blocks) |
| DR-32 | a 5 ns cap misreads the alias of the higher bands | `make alias-bands` (outside CI): the alias bench at typ with its tone at 2·fs − 20 kHz, 5·fs + 20 kHz and 10·fs + 20 kHz, the cap halved until two runs agree within 0.5 dB (R3-3) | by hand, README (Alias rejection, Higher aliasing bands); 2·fs − 20 kHz converged at 95.23 dB (0.25 and 0.12 ns); 5·fs + 20 kHz 104.24 dB at 0.12 ns, last step 0.65 dB, not yet within 0.5 dB; 10·fs + 20 kHz 122.83 dB at 0.12 ns, last step 6.7 dB, not converged; 0.06 ns rungs of both stopped after 15.3 µs of 118 (about 3.5–5 hours of one core each; pending alias-bands) |
R2-n: case n of the second review of the plan (cases found by reading the plan and the
specification). Case 1 held for the plan: the plan's 100 µs wake-up run could not print more than
99 µs, and took a still-moving last sample as final.

R3-n: finding n of the review of the plan's Revision 3.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| R3-1 | the longer windows cost CI time, and every run hangs on a READY margin | the project's row ready_after_en (wakeup.t_ready_us ≤ 25 µs at AVDD 3.0 and 3.6 V); every whole-circuit run's length from benches/frame.inc's ready_max; int_rst's count 24 from the measured CMFB settling (doc/failures.md) | CI run of fa53370: READY 18.3–19.9 µs after EN; 52.6 min wall, 372.5 core-minutes (pending ci-budget) |
| R3-2 | the 4 dB agreement is judged on a figure with no bound on its error | `make alias-ladder CORNER=C` (5, 2, 1, 0.5 ns caps, signoff/ladder.toml), design/ladder.py (U = CI's distance from the finest rung, accepted within 0.3 dB; tests/test_ladder.py) | by hand on fa53370's decks: converged at every corner (last steps 0.07 / 0.01 / 0.01 dB), U = 0.58 / 0.52 / 0.64 dB (CI reads low; README, Numerical uncertainty); U beside the model's agreement: not yet (no model) |
| R3-3 | a cap of a tenth of the tone's period allows caps that misread DR-32's bands | the bands' ladders start at 1 ns (0.5 ns for k ≥ 5) and halve until two runs agree within 0.5 dB (Makefile, alias-band-k) | as DR-32 |
| R3-4 | a brown-out is decided by the falling trip, and the function row cannot see clipping | `make lowest-avdd`: the tone, alias and dcgain benches with bias_ok forced past the detector (benches/*_low.sp, signoff/avdd.toml, design/lowest.py); the row avdd_good_fall above the lowest working AVDD; `make brownout` | by hand on 2026-12-24 (ext): the loop holds function and THD down to 2.0 V at ss cold, 1.95 V at ss hot with bcs passives and at least 1.9 V at ff hot (alias and DC gain checked at 2.5 V), against a falling trip of 2.834 V or more at −3σ; brown-out at typ (`make brownout`, ext, df53406): bias_ok fell at the 2.836 V floor, READY 0.85 µs later as int_rst rose again, bias_ok back at 2.957 V, READY again 16.64 µs after it, held samples within 0.0005 % |
| R3-5 | the third-order variant waits on a speed-up the plan cannot reach | not yet: the variant's own configuration is the third-order variant's plan | not built (pending third-order) |
