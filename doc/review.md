# selaaf — review table

Each finding of the design review (*selaaf — design review of the architecture plan*: DR-1 to
DR-11 on the plan, DR-12 to DR-23 from its second round on the first whole circuit, DR-24 and
DR-25 from its third round on the drawn core) and each case
of the second review of the plan, with the test or run in this project that covers it. "Not yet" means no test or run covers it yet; the part is
then on the pending list (signoff/pending) where it is a row, cell or fault.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| DR-1 | ADC kickback is an unshaped feedback error | sah takes the feedback at the tap yt before Ro (cells/sah.spice); ota_sh's sink sized for the kick (DR-14); tone prints the kick area (kick_lin_pct, kick_hd3_db), dcgain at ±½ FS (kick_pos_ppm, kick_neg_ppm); the project's rows sah_kick_area_pos/neg on sah_edges; rows thd, dc_gain | CI run of 3e26275 (ext): tone kick linear −0.0097 / −0.0122 / −0.0078 %, odd −109.1 / −96.2 / −110.7 dB; thd met; sah_edges kick area −0.0144 to −0.0167 % (+FS), −0.0124 to −0.0142 % (−FS): within the 0.02 % budget (DR-24) |
| DR-2 | int_rst crossed to AVDD with no level shifter | clkgen shifts int_rst (rst_hv/rst_hvb, bench clkgen); int1/int2 reset while rst_hv high or en_hv low; loop_int1 prints rst_leak_pa, the channel current of a released reset switch with 0.4 V across it (0.004 pA typ, 1.65 pA fast, from .op) | block check built; the check inside a wakeup run: not yet |
| DR-3 | 72 dB alias target cannot meet the 4 dB model agreement | alias bench aimed at 80 dB, one transient with the 1 kHz reference beside the 2.54 MHz tone; alias_floor bench (`make alias-floor`, outside CI) for the numerical floor at the bench's reltol 1e-3 | CI run of 92edd75 (ext): 81.3 / 82.4 / 81.0 dB, aim met; floor 133.0 dB at typ (by hand, README, Alias rejection); model_agreement not yet (no model, issue 7) |
| DR-4 | wake-up ate the 40 µs settling window | measure.py opens the tone and alias windows 15 µs after READY (40 µs until commit 3e26275; on the CI runs of 7f848ac the tone figures at 15 µs read within 0.2 dB and alias within 0.9 dB of those at 40 µs, and the NTF's double pole at 0.55 decays to 1e-8 in 30 samples, 12 µs), dcgain's 10 µs after READY and after its step, and gives no value without READY (tests/test_measure.py, a planted H3 until READY + 15 µs); tone, alias, dcgain, wakeup print t_ready_us (19–23 µs after EN in the CI run of 3e26275) | built; the window is shorter than the plan's 40 µs, on the evidence given here |
| DR-5 | CI run time did not add up | each whole-circuit run prints cpu_s, sim_us and its rate; `make test` ends with design/runtime.py's sum; .ci/run prints wall time and core-minutes | measured in the CI run of 92edd75: 69.8 min, 434.9 core-minutes, 15.0 min per 100 µs; budget not met (pending ci-budget) |
| DR-6 | ota_sh hold noise sampled unshaped; .noise cannot close the loop | noise bench (benches/noise.sp, design/noise.py): .noise of the loop on transistors plus the hold noise at the pins folded by OSR, each part printed; sah from signoff's netlist (extracted) | CI run of 92edd75: 23.33 / 20.86 / 24.92 µV (estimate); at typ ota_sh 6.8 µV, the ADC's kT/C through Ro 7.9 µV, hold switches 4.8 µV (by hand) |
| DR-7 | sah had no CMFB clock ports | sah ports p1 p1b p2 p2b (cells/sah.spice); loop_sh cm_pm_deg; function_typ | built |
| DR-8 | which sampling switch opens first | clkgen bench prints early_ns, the project's row clk_top_plate_first (≥ 1 ns); sah_edges prints the held error at 0 and ±FS and its even part | CI run of 92edd75: top plate first by ≥ 1.40 ns at every corner; sah_edges even part −0.002 to −0.007 mV (sch), 0.30 mV at typ extracted (by hand) |
| DR-9 | level shifters sized at the wrong corner | lvlshift sized at AVDD 3.6 V, DVDD 1.08 V, −40 °C, ss; the project's rows lvlshift_rise_dr9 / lvlshift_fall_dr9 at slow with vdd 3.6; sf and fs at both AVDD, temperature and DVDD ends by `make crossings`; wakeup row at vdd 3.0 and 3.6 | CI run of 92edd75: 0.92 / 2.12 ns at DR-9; crossings by hand: 0.37–0.92 / 1.14–2.13 ns; wakeup at slow 3.6 V stopped (pending wakeup) |
| DR-10 | cross-supply states had no safe default | lvlshift reads off without DVDD (lvlshift bench out_nodvdd_v); AVDD-good in bias_ok (bias bench trip points); supply.off_ua is the worst of EN low and DVDD absent; startup bench's 1 ms AVDD ramp; seq resets while EN or bias_ok is low | built; the logic bench dropping bias_ok mid-run: not yet (issue 3) |
| DR-11 | the 1 kHz reference had no DFT bin | alias bench: one least-squares fit of the held samples at known frequencies, the 1 kHz reference at its known phase (zero crossing at 65 µs, near the window's centre) with a quadrature term, and the 20 kHz alias; prints ref_mv, ref_quad_mv and fit_residual_uv; tests/test_measure.py plants an alias 66, 84 and 100 dB below a reference delayed by 1 µs | built |
| R2-1 | the wake-up run ended at the 100 µs limit, so it could not report a miss | wakeup bench runs 130 µs (the revised run budget); final = mean of the last 25 µs; no value if its two halves differ by more than 0.02% of final; tests/test_measure.py plants the review's case (1% error decaying with 100 µs: refused at 130 µs) | fixed |

| DR-12 | figures hide a swapped polarity and accept dead or non-finite runs | design/measure.py: signed gains, the tone's phase checked against its source, dcgain's sign, any non-finite figure or waveform is no value, strict side files; alias reference within 1 dB in phase and the tone at the pins; tests/test_measure.py and tests/test_slips.py (138 tests): planted THD (H2 −80, H3 −90 dB), alias, dcgain −0.05 dB and a reversed sign, supply's worst-of in both orders, wake-up at ±0.2 µs, factor-2 slips, missing, truncated and garbled rawfiles and side files for every bench, and 22 slips planted in a copy of measure.py, each caught | built |
| DR-13 | CMFB phases and every S/H edge in one burst at CLK↑ | clkgen: CMFB p1/p2 at fs/2 from a flip-flop on CLK↓, the S/H burst from about 4 ns after CLK↑, late hold copies, drivers for 0.5–1 ns edges at sah's gate loads and 20 fF wires; sah_edges runs on clkgen's real phases; the project's rows clk_cmfb_clear, clk_late_copy, clk_top_plate_first, clk_break_before_make, clk_sh_edge_fastest/slowest at every corner; a planted slip (tests/faults/clkgen_short_late_copy.patch) must fail clk_late_copy | built; measured by hand (README) and in every sign-off |
| DR-14 | ota_sh's output sink not sized for the ADC's kick | ota_sh's sink 26 units (130 µA a side at typ, about 102 µA at slow); tone's kick area and thd on the extracted sah; iavdd_active | built; kick area within its budget since the bottom-plate dummies (DR-24; CI run of 3e26275) |
| DR-15 | lumped rppd hides the loop resistors' delay | int1, int2: each 200 kΩ rppd as four series segments; design/coeffs.py adds one line delay (RC/6, 12 ns at RC scale 1) per resistor to its stability and response check (y reaches int1 after td + 2τ, int2 after td + τ) and stays stable for RC 0.75–1.3 and td up to 5% of Ts (worst pole 0.656) | built |
| DR-16 | power-up runs stop; tails float when off | off-state clamps: ota_int's PMOS pair tail and its drains to VSS, ota_sh's tail to VSS; the slow power-up stop diagnosed by short runs (doc/failures.md) and gone in five slow samples with the repaired clkgen; iavdd_off at fast; every whole-circuit row at slow in the sign-off | built; the full sign-off run decides (pending dc_gain until it does) |
| DR-17 | one plate per Cs cannot be drawn common-centroid | Cs netlisted as four 0.25 pF units, sixteen in all, interleaved A/B in a 6 × 6 array with 20 dummies (layout/sah.tcl); ota_sh's pair split for a cross-quad; signoff/sah.toml: DRC, LVS and its row pass, and a planted open (tests/faults/sah_open_via.patch) must fail LVS | built |
| DR-18 | noise figure mostly the ADC's kT/C, not labelled an estimate | benches/noise.sp and design/noise.py print each part (the ADC's kT/C through Ro, Cs kT/C shaped, each OTA, resistors, switches, bias, the 1 kΩ source apart) and say the figure is an estimate from .noise; sah comes from signoff's netlist, so the row reads the extracted sah | built; 23.33 µV at typ extracted (by hand) |
| DR-19 | phase-margin rows on an ideal 5 µA bias | loop_int1, loop_int2, loop_sh take their OTA's bias from the bias cell at each corner and print ibn_ua | built |
| DR-20 | CI budget does not close; pip into the system Python | .ci/run installs into build/venv; wake-up 130 µs, dcgain windows from READY + 10 µs (59 µs runs), one alias transient, the floor out of CI, tone and alias windows 15 µs after READY, trap at reltol 1e-3 in every whole-circuit deck, sah's extracted fingers merged (layout/merge_parallel.py), `minutes` about twice each run; each whole-circuit run prints cpu_s, sim_us and its rate, and `make test` ends with design/runtime.py's sum | CI runs of 3e26275 and 04d5d84: 41.4 and 43.8 min wall, 288.6 and 306.0 core-minutes on 8 cores (wall met, core-minutes on the 300 limit); the rate, 10.0 minutes of one core per 100 µs against about 6, is not (pending ci-budget; README, Simulation speed) |
| DR-21 | pending list, README and failure log disagree; stale block evidence | the block benches' design targets are rows of the project's configuration (clkgen, lvlshift at the DR-9 corner, sah_edges' kick area), measured in every sign-off; pending list, README and doc/failures.md agree as of this commit | built |
| DR-22 | CLK level shifter's unloaded output is the steepest edge | lvlshift's outputs loaded and driven by sized inverters (0.44–0.81 ns at the corners, 0.42–0.63 ns at DR-9); every clkgen node carries a wire load, internal edges 0.31–0.98 ns at the corners; rows clk_sh_edge_fastest/slowest; every block's short bench at the 19 crossings of signoff/crossings.toml (`make crossings`, README, Crossings); the tone at three of them by hand | partly: the wake-up run at slow, AVDD 3.6 V still stopped after a CLK edge in the CI run (pending wakeup); the tone at the other crossings not run |
| DR-23 | held samples interpolated inside a kick | the bench ADC's switches change over 0.5 ns on their own timed phases and hold for 0.5 ns (benches/frame.inc); design/measure.py reads the capacitors in the middle of that hold; tests/test_measure.py models the same ADC, with a kick planted on OUTP − OUTN while its track switch opens | built; a typ tone run read the hold and the tracked value 0.3 ns before the edge within 0.03 µV |
| DR-24 | the new hold set makes on a displaced pair (track switch charge on the floating plates) | half-size bottom-plate dummies in cells/sah.spice, drawn by layout/sah.tcl; their gate loads in benches/clkgen.sp; rows sah_kick_area_pos/neg on the extracted sah, clk_sh_edge_* | built; CI run of 3e26275 |
| DR-25 | the drawn sah couples u2 into the held yt; sah_edges read it as kick area | sah_edges takes the kick over steady holds only and prints the feedthrough (feed_frac, feed_db) | open: −61.3 to −64.1 dB extracted (by hand, typ / slow / fast); layout shielding not done (pending) |
R2-n: case n of the second review of the plan (cases found by reading the plan and the
specification). Case 1 held for the plan: the plan's 100 µs wake-up run could not print more than
99 µs, and took a still-moving last sample as final.
