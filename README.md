# selaaf

selaaf is an analog hard macro for an SG13G2 microcontroller: the anti-aliasing front end
between a bridge sensor's instrumentation amplifier and the chip's discrete-time delta-sigma
ADC. It is a continuous-time delta-sigma loop with no quantizer (*An Anti-Aliasing Filter
inspired by Continuous-Time Delta-Sigma Modulation*, Sections III and IV): two RC integrators
with distributed feedback, closed through a ping-pong flip-around sample-and-hold whose held
output is both the ADC's input and the loop's zero-order-hold feedback. The loop gives unity DC
gain, notches at every multiple of the 2.56 MHz clock and high-pass shaping of the sampling
errors. Band 20 kHz, OSR 64, AVDD 3.0–3.6 V, DVDD 1.2 V, −40 to 85 °C, all devices sg13_hv MOS,
rppd and cap_cmim of the kit.

## Block diagram

```
 CLK, EN, int_rst (DVDD) ─► lvlshift ×3 ─► clk_hv, en_hv, rst_hv ;  bias_ok (AVDD-good AND started) ─► DVDD
                             clkgen (AVDD): ÷2 picks set A/B, ordered early/late phases, CMFB p1/p2 at fs/2 on CLK↓
                               │ p1 p2 (CMFB)        │ trkX trkX_e hldX hldX_l (X = A, B; and complements)
 INP ─1k─┐   ┌──────────┐  u1 │ ┌──────────┐  u2    ▼ ┌────────────────────┐ yt  Ro
 INN ─1k─┴Rin┤ int1      ├─R2─┴─┤ int2      ├───────►│ sah: ping-pong     ├──┬──/\/──► OUTP/OUTN
             │ ota_int,C1│      │ ota_int,C2│        │ flip-around,ota_sh │  │      ADC 2 pF/side
             └────▲──────┘      └────▲──────┘        └────────────────────┘  │
                  └── Rfb1 ◄─────────┴── Rfb2 ◄──────── tap yt (before Ro) ──┘
 bias: constant-gm + start-up + AVDD-good, EN, bias_ok, vcm ──► every OTA
 seq (rtl/seq.sv, core domain): reset while EN or bias_ok is low → int_rst 24 cycles → 16 cycles → READY
```

u1 = a1/(sTs)·(x − y), u2 = a2/(sTs)·(u1 − y), y[n] = u2 sampled at CLK↑ + d and held for one
period. NTF poles at z = 0.55 (double): a1 = 0.2535, a2 = 0.7988; R = 200 kΩ (four rppd
segments), C1 = 7.70 pF, C2 = 2.445 pF per side (design/coeffs.py). The sample-and-hold core
(sah with its ota_sh and both capacitor sets) is drawn (layout/sah.tcl); every other block is
a schematic with estimated wire loads.

![sah layout](doc/plots/sah_layout.png)

The picture is generated: `make layout` writes it as build/layout/sah.png (layout/sah.tcl), and
doc/plots/sah_layout.png is that file, copied from the drawing of commit 3e26275.

The drawn core is 121 × 388 µm (47 000 µm²): the sixteen 0.25 pF Cs units interleaved A/B
about a common centroid in a 6 × 6 array with a ring of dummies, ota_sh's input pair as a
cross-quad, and the p and n halves mirrored. `signoff run signoff/sah.toml` passes DRC, LVS,
capacitance extraction and its row (swap settling 92.52 / 101.86 / 84.25 ns extracted at typ /
slow / fast, limit 150 ns, in the CI run of fa53370 below).

## Results

Figures are marked **ext** (the drawn sample-and-hold extracted, the rest schematic) or
**sch** (all schematic). Held samples are the ADC model's capacitors read 0.5 ns after CLK's
50% crossing, inside their 0.5 ns hold (design/measure.py, DR-23). Corners: typ (tt, 3.3 V,
27 °C), slow (ss, 3.0 V, −40 °C, res/cap wcs, DVDD 1.08 V), fast (ff, 3.6 V, 85 °C, res/cap
bcs, DVDD 1.32 V).

The CI run is `.ci/run` in a clean clone with an empty HOME on 2026-12-23 at commit fa53370
(the circuits, benches and scripts of this commit; the commit after it changes only README,
doc/, the pending list's reasons, the plot of the held samples, the opening comments of the
Makefile and three sign-off configurations, and the caps and exit status of the ladder targets,
which CI does not run). All whole-circuit figures
are **ext**, simulated with trap at reltol 1e-3 and a 5 ns step cap, with the tone and alias
windows 40 µs after READY as the locked rows define them.

| row (limit) | typ | slow | fast | state |
|---|---|---|---|---|
| tone.gain_db, function_typ and function (±0.5 dB) | −0.0166 | −0.0186 | −0.0166 | met |
| tone.thd_db (≤ −66 dB; stretch ≤ −74) | −106.5 | −95.7 | −110.3 | met, stretch met |
| tone.sinad_db (no row) | 87.7 | 88.6 | 88.2 | |
| tone kick area: linear part, odd (HD3) part (DR-1 budget 0.02 %, −82 dB) | −0.0097 %, −108.9 dB | −0.0122 %, −96.3 dB | −0.0078 %, −110.5 dB | met |
| alias.rejection_db (≥ 66 dB, aim 80) | 82.44 | 82.91 | 82.31 | met, aim met; U 0.58 / 0.52 / 0.64 dB (CI reads low; Alias rejection) |
| dcgain.gain_db, 5 mismatch samples (±0.2 dB) | −0.0054 … +0.0014 | −0.0010 … +0.0057 | −0.0102 … −0.0034 | met, all 15 runs |
| wakeup.t_us at AVDD 3.0 / 3.6 V (≤ 100 µs) | 19.5 / 19.1 | 21.4 / 20.6 | 18.3 / 17.9 | met, all six runs |
| ready_after_en at AVDD 3.0 / 3.6 V (≤ 25 µs, the project's row) | 19.1 / 18.7 | 19.9 / 19.1 | 18.7 / 18.3 | met |
| supply.active_ma (≤ 0.7 mA, typ), with the held samples following a ½ FS input | 0.537 (99.97 %) | — | 0.718 (99.91 %), not a row | met |
| supply.off_ua (≤ 1 µA, fast): worst of EN low and DVDD absent | 0.0038 | — | 0.0128 | met |
| noise.in_uvrms (≤ 40 µV), an estimate from .noise at its checked operating point | 23.33 | 20.87 | 24.93 | met |
| loop_int1 pm_deg (≥ 60°), cm_pm_deg (≥ 45°), on the bias cell's current | 69.8, 73.2 | 72.6, 73.3 | 65.7, 72.8 | met (sch) |
| loop_int2 pm_deg, cm_pm_deg | 72.3, 72.2 | 73.7, 72.4 | 70.9, 71.5 | met (sch) |
| loop_sh pm_deg, cm_pm_deg (in hold), at its checked operating point | 101.1, 78.2 | 102.1, 81.3 | 100.0, 75.1 | met (sch) |
| startup.t_us (≤ 20 µs) | 1.57 | 1.71 | 1.53 | met (sch) |
| the project's clkgen and lvlshift rows (signoff/selaaf.toml) | | | | all met (sch): d ≤ 7.44 ns, top plate first ≥ 1.44 ns, late copy ≥ 1.58 ns, break before make ≥ 2.23 ns, CMFB edges ≥ 185.6 ns from CLK↑, S/H edges 0.53–0.84 ns, shifter at DR-9 0.92 / 2.12 ns |
| sah_edges kick area at +FS / −FS (the project's rows, ±0.02 %) | −0.0159 / −0.0137 % | −0.0144 / −0.0124 % | −0.0167 / −0.0142 % | met (ext) |
| response.min_suppression_db, model_agreement, logic and flow rows | — | — | — | not built yet (pending) |

The sign-off ended SIGNOFF OPEN (32 of 39 spec items passed, every failure on the pending
list, exit 0), and signoff/sah.toml ended SIGNOFF PASS. The wake-up times and READY's are
measured from EN. The held-sample spectrum's largest spur is at fs/2 − 10 kHz, −88 dB under
full scale (−87.9 / −89.7 / −88.3 dB at typ / slow / fast), where a gain or timing difference between the two capacitor sets puts the
tone's image. It lies far out of band, SINAD counts it, and which of the two causes it is has
not been separated.

![held samples at typ](doc/plots/held_tone_typ.png)

The plot is generated: `make demo` writes it as build/held_tone_typ.png (design/plot_held.py),
and doc/plots/held_tone_typ.png is the same script's plot of the CI run's tone at typ.

CI time: `make test` took 52.6 minutes wall and 372.5 core-minutes on 8 cores, inside the 60
minutes of the budget and over its 300 core-minutes (pending ci-budget). The 29 whole-circuit
runs took 20 303 s of CPU for 2 700 µs (12.5 minutes of one core per 100 µs,
design/runtime.py). The 222 project tests passed.

Block figures from the same CI run (typ / slow / fast):

| block | figure | value | bench |
|---|---|---|---|
| clkgen | CLK↑ to sample edge d; top plate first by; late hold copy after; break before make; CMFB edges from CLK↑; S/H phase edges (10–90 %); AVDD current; off | 6.24 / 7.44 / 5.80 ns; 1.46 / 1.44 / 1.46 ns; 1.60 / 1.59 / 1.58 ns; 2.29 / 2.32 / 2.23 ns; 187.2 / 185.6 / 187.8 ns; 0.53–0.84 ns; 9.1 / 8.1 / 10.2 µA; 1.4 / 0.3 / 3.5 nA | clkgen (sch) |
| lvlshift | delay up / down; output edges; at the DR-9 corner (slow, AVDD 3.6 V, DVDD 1.08 V, −40 °C) | 0.52/1.56, 0.79/2.17, 0.43/1.39 ns; 0.43–0.81 ns; 0.92/2.12 ns | lvlshift (sch) |
| sah | held gain error over the steady +FS holds; swap settling to 0.01 %; kick area at +FS / −FS; u2 feedthrough into the held yt | +0.011 / +0.000 / −0.009 %; 92.9 / 101.3 / 84.6 ns; see the table above; −62.7 / −64.1 / −61.3 dB (pending sah-u2-feedthrough) | sah_edges on clkgen's phases (ext) |
| sah | swap settling to 0.01 %; held gain error at ±FS | 92.52 / 101.86 / 84.25 ns; −0.018 / −0.025 / −0.021 % | sah_hold on ideal phases (ext, signoff/sah.toml) |
| bias | output current; vcm; own AVDD current; off | 5.08 / 3.92 / 6.67 µA; 1.649 / 1.497 / 1.801 V; 21.8 / 17.4 / 27.5 µA; 0.009 / 0.0001 / 0.81 nA | bias (sch, by hand on 2026-12-23) |
| bias | AVDD-good trip up / down | 2.688 / 2.567, 2.736 / 2.640, 2.690 / 2.539 V | bias (sch, by hand on 2026-12-23; pending avdd-good) |
| startup | EN to the outputs within 1 %; vcm to 0.1 %; bias_ok | 1.57 / 1.71 / 1.53 µs; 2.79 / 3.38 / 2.33 µs; 1.81 / 2.17 / 1.47 µs | startup (sch) |
| int1, int2, ota_sh | loop phase margins on the bias cell's current | see the table above (pm rows) | loop_int1, loop_int2, loop_sh (sch) |

sah_hold's operating point converged only through ngspice's transient fallback (signoff's note
in sah.toml). A copy of the CI run's deck at typ with more nodes saved (by hand, 2026-12-23)
checked it against its design point after the transient: the held output's common mode averaged
4.3 mV from vcm over 1–3.5 µs (−11 to +49 mV while the input steps), ota_sh's inputs sat at
1.661 V against vcm's 1.650 V, its tail at 0.771 V and its CMFB node at 0.821 V (the deck's nodesets from the design put them
at 0.85 and 0.80 V), and the run
read the CI figures to the last digit (92.5162 ns, −0.0184 %). The held outputs read the ±FS
inputs within 0.018–0.025 % at every corner. The bias bench runs in no row, so its figures are by
hand.

The kick area is within its budget of 0.02 % since sah's bottom-plate dummies (DR-24). The drawn
sah still couples a u2 step inside a hold into the held yt at −61 to −64 dB (sah_edges.feed_db,
DR-25, pending): the kick area is taken over steady holds, and the feedthrough is printed on
its own.

## Alias rejection

The alias bench drives a 0.5 Vpp differential tone at 2.54 MHz and, in the same transient, the
same tone at 1 kHz as the reference (d_cosim's sequencer cannot run a second transient). Its
alias lands at fs − 2.54 MHz = 20 kHz. One least-squares fit of the 128 held samples of one
20 kHz period, 40 µs after READY, separates the alias (sine and cosine at 20 kHz) from the
reference (at its known phase, rising through zero at 78 µs, plus a quadrature term and an
offset). The run gives no value unless the reference reads within 1 dB of the source's 250 mV
in phase and the 2.54 MHz tone reaches the pins within 1 dB. The tone's frequency and the
transient's step cap are parameters of the deck (fhi, tcap), and measure.py reads them back from
the run and refuses a tone that does not fold to 20 kHz.

CI run of 2026-12-23, commit fa53370 (ext, trap, reltol 1e-3, 5 ns step cap):

| run | READY (µs from 0) | reference (mV) | alias (µV) | fit residual (µV) | rejection (dB) |
|---|---|---|---|---|---|
| typ | 21.20 | 249.90 | 18.87 | 3.47 | 82.44 |
| slow | 22.37 | 250.02 | 17.88 | 2.08 | 82.91 |
| fast | 20.81 | 249.76 | 19.14 | 7.74 | 82.31 |

Every corner meets the 66 dB row and the 80 dB aim (DR-3). With the window 15 µs after READY
(the CI run of 3e26275, the same circuits) the figures read 82.28 / 82.88 / 82.31 dB. The ideal loop equations give
84.2 dB (design/coeffs.py).

### Numerical uncertainty

A tone's own integration error, beating with the clock, can fold to exactly 20 kHz, so the
figure depends on the transient's step cap. The tone-off floor run (`make alias-floor`) cannot
show that error and does not bound the figure. A tighter reltol alone does not converge it
either, because the error is set by the cap. The uncertainty U is therefore measured by a
ladder outside CI (`make alias-ladder CORNER=C`, signoff/ladder.toml): CI's method with the
step cap halved from 5 ns to 2, 1 and 0.5 ns, one run a cap. The ladder stands when its two
finest rungs agree within 0.3 dB, and U is CI's 5 ns figure's distance from the finest rung
(design/ladder.py).

The ladders ran by hand on 2026-12-23 and 2026-12-24 on this commit's decks (ext, trap,
reltol 1e-3, one run a core, `signoff sim signoff/ladder.toml alias --corner C --at tcap=X`).
The 5 ns rung is the CI run's alias figure.

| cap (ns) | typ (dB) | slow (dB) | fast (dB) | CPU at typ (s) |
|---|---|---|---|---|
| 5 (CI) | 82.44 | 82.91 | 82.31 | 1 010 |
| 2 | 82.90 | 83.31 | 82.86 | 1 143 |
| 1 | 82.94 | 83.42 | 82.94 | 1 497 |
| 0.5 | 83.02 | 83.43 | 82.95 | 2 222 |
| last step (≤ 0.3 dB) | 0.07 | 0.01 | 0.01 | |
| **U**, CI's figure's distance from the finest rung (CI reads low) | **0.58** | **0.52** | **0.64** | |

Every ladder converges, and CI's 5 ns figure reads 0.52–0.64 dB under the converged one at each
corner. The converged alias rejection is 83.02 / 83.43 / 82.95 dB, still 0.8–1.3 dB under the
ideal loop equations' 84.2 dB, so the transistors, and not the integration, hold the
difference. The fit residual stays at 3.8–4.2 µV at typ, 2.0–2.2 µV at slow and 7.5–7.9 µV
at fast on every rung, so it does not come from the integration.

### Higher aliasing bands

The minimum-suppression row is judged on the model, and the model will be checked against
transistor runs beyond 2.54 MHz. `make alias-bands` runs the alias bench at typ with its tone at
2·fs − 20 kHz (5.1 MHz), 5·fs + 20 kHz (12.82 MHz) and 10·fs + 20 kHz (25.62 MHz), starting at
a 1 ns cap (0.5 ns for k ≥ 5) and halving it until two runs agree within 0.5 dB. A 5 ns cap
misreads these bands by over 20 dB (DR-32).

The bands ran by hand on 2026-12-23 and 2026-12-24 on this commit's decks (ext, trap, reltol
1e-3, typ, one run a core, `signoff sim signoff/ladder.toml alias --corner typ --at fhi=F --at
tcap=X`). The 5 ns rung is CI's cap, run for comparison. The 0.125 ns rung of the
10·fs + 20 kHz tone stopped at 2.25 µs with 'timestep too small', as it had before
(doc/failures.md), so that band's finest rung is 0.12 ns.

| cap (ns) | 2·fs − 20 kHz (dB) | 5·fs + 20 kHz (dB) | 10·fs + 20 kHz (dB) |
|---|---|---|---|
| 5 | 73.77 | 72.74 | 50.13 |
| 1 | 94.84 | | |
| 0.5 | 95.83 | 102.18 | 93.83 |
| 0.25 | 95.24 | 104.89 | 116.12 |
| 0.12 | 95.23 | 104.24 | 122.83 |
| last step (≤ 0.5 dB) | 0.01 | 0.65 | 6.72 |
| fit residual on the finest rung (µV) | 2.67 | 1.41 | 0.58 |
| ideal loop equations (design/coeffs.py, RC scale 1, no hold delay) | 96.32 | 112.33 | 124.36 |
| CPU of the finest rung (s) | 6 208 | 6 234 | 6 834 |

The 2·fs − 20 kHz band converges at 95.23 dB (0.25 and 0.12 ns agree within 0.01 dB), 1.1 dB
under the ideal loop. The 5·fs + 20 kHz band does not yet meet the 0.5 dB rule: its last two
rungs differ by 0.65 dB, and its alias (1.53 µV at 0.12 ns) is about as large as the fit's residual
(1.41 µV), so the fit may limit how well it can be read as much as the step cap does. Its best figure is
104.24 dB, 8 dB under the ideal loop. The 10·fs + 20 kHz band has not converged: the rung at
0.12 ns still moved 6.7 dB, to 122.83 dB, with an alias of 0.18 µV against a residual of
0.58 µV. Rungs at 0.06 ns for both bands were started on 2026-12-24 and stopped after 41
minutes, at 15.3 µs of their 118 µs, on a machine shared with five other jobs: a rung takes
about 3.5 hours of one core on an idle machine and about 5 hours on a loaded one
(doc/failures.md), so neither band has a finer rung yet (pending alias-bands). A
5 ns cap misreads every band by 21 to 73 dB, as DR-32 found. These runs are the transistor
points that the model's response will be checked against.

## Wake-up and run lengths

After EN rises, the bias cell starts, vcm settles and bias_ok rises 1.5–2.2 µs later
(startup bench, sch). The sequencer then holds int_rst for 24 CLK cycles
(9.4 µs) and waits 16 more before READY. The count of 24 comes from the integrators' common mode.
ota_int's switched-capacitor CMFB refreshes at fs/2 through a 100 fF Cr against about 1.2 pF,
so from power-up it settles with a time constant of about 2.3 µs. A 26 µs wake-up run with the
integrators' nodes saved (by hand, 2026-12-23, ext) showed their output common mode within
20 mV of its final value after 24 cycles at typ, slow and fast. The reset switches' own time
constant (about 60 ns) and vcm (within 10 mV about 7 µs after bias_ok) are faster and do not
set it (doc/failures.md).

READY at most 25 µs after EN is a row of the project's configuration (ready_after_en, on the
wakeup bench at AVDD 3.0 and 3.6 V). Every whole-circuit run's length follows from that bound
(benches/frame.inc, ready_max), so a late READY fails that row at its cause, not the windows of
five others.

| run | typ | slow | fast |
|---|---|---|---|
| bias_ok after EN (startup.t_ok_us, sch, CI run) | 1.81 µs | 2.17 µs | 1.47 µs |
| READY after EN, AVDD 3.0 / 3.6 V (wakeup, ext, CI run) | 19.1 / 18.7 µs | 19.9 / 19.1 µs | 18.7 / 18.3 µs |
| held samples within 0.1 % after EN, AVDD 3.0 / 3.6 V | 19.5 / 19.1 µs | 21.4 / 20.6 µs | 18.3 / 17.9 µs |

## Noise estimate

ngspice has no periodic noise analysis, so the noise row is an estimate (benches/noise.sp,
design/noise.py). The loop runs in .noise on transistors at its DC operating point, with two
stand-ins. A unity zero-order hold (Eyp, Eyn) takes the place of the sample-and-hold inside the
loop, and each switched-capacitor CMFB gets a continuous equivalent that only sets the operating
point, because a switched-capacitor CMFB has no DC path in .noise. The hold's own noise
(ota_sh, its switches and the ADC's kT/C through Ro) is added at the pins, folded by the
oversampling ratio. The source's 1 kΩ a side is printed apart and not counted.

The deck prints vcm and each OTA's output common mode, and noise.py refuses a run whose vcm is
more than 1% off AVDD/2 or whose common modes are more than 50 mV off vcm. The deck turns ngspice's
transient fallback off, and noise.py refuses a run whose log shows one. The parts of the extracted
sah are found by their nets in signoff's netlist, and a part that must be non-zero and reads zero
is refused.

Parts of the estimate in the CI run of fa53370 (ext, µV rms, input-referred, 20 Hz to 20 kHz):

| part | typ | slow | fast |
|---|---|---|---|
| vcm at the operating point (V) | 1.6491 | 1.4974 | 1.8006 |
| int1's OTA | 12.05 | 10.33 | 13.09 |
| int2's OTA | 0.76 | 0.78 | 0.67 |
| resistors (Rin, Rfb, R2) | 16.36 | 15.09 | 17.02 |
| ota_sh, sampled in hold | 6.86 | 5.97 | 7.66 |
| the ADC's kT/C through Ro | 7.90 | 6.96 | 8.64 |
| hold switches | 4.63 | 4.03 | 5.15 |
| Cs kT/C, shaped | 0.06 | 0.05 | 0.07 |
| the rest (switches, bias, other devices) | ≤ 0.02 | ≤ 0.02 | ≤ 0.02 |
| **in_uvrms** (≤ 40 µV) | **23.33** | **20.87** | **24.93** |
| the 1 kΩ source a side, not counted | 0.81 | 0.72 | 0.89 |

The integrators' output common mode sat 20–23 mV above vcm and the hold's within 6.3 mV of it
at every corner, inside the 50 mV that noise.py allows.

## Crossings

The locked corners pair slow with cold and fast with hot. signoff/crossings.toml holds the
other ends of the specification's ranges: sf and fs at AVDD 3.0 and 3.6 V, −40 and 85 °C and
DVDD 1.08 and 1.32 V (16 points), ff hot at AVDD 3.0 V, and the passives at wcs with ff and
at bcs with ss. `make crossings` runs every block's short bench there (by hand, outside CI,
2026-12-23, the circuits of commit 92edd75, sch except sah_hold ext; the two misses were mended
in commit 3e26275 and rerun at their crossing only):

| bench | worst over the 19 crossings | row or target |
|---|---|---|
| lvlshift | delay 0.92 ns up, 2.13 ns down; edges 0.34–1.02 ns; out with DVDD absent ≤ 0.1 µV | ≤ 3 ns; 0.3–1 ns; EN off |
| clkgen | d ≤ 8.36 ns; top plate first ≥ 1.07 ns; late copy ≥ 0.999 ns (sf, 3.6 V, −40 °C), 1.186 ns there with the longer line of 3e26275; break before make ≥ 1.50 ns | met with 3e26275 |
| bias | current 4.27–6.63 µA; AVDD-good trip up 2.45–2.95 V (2.95 V at ss with bcs passives, 50 mV under AVDD's minimum) | |
| startup | 1.10–2.01 µs | ≤ 20 µs |
| loop_int1, loop_int2 | PM ≥ 64.6° / 69.1°, CM PM ≥ 70.4° / 69.6° | ≥ 60°, ≥ 45° |
| loop_sh | PM ≥ 98.5°, CM PM ≥ 65.1°; at fs, 3.6 V, −40 °C, DVDD 1.32 V the operating point failed, and with 3e26275's node shunts it reads 103.1°, 79.4° | ≥ 60°, ≥ 45° |
| sah_hold (ext) | swap settling ≤ 104 ns; held gain error −0.011 to −0.028 % | ≤ 150 ns |

The whole-circuit tone ran by hand at three crossings (`signoff sim signoff/crossings.toml tone`,
2026-12-23, commit 92edd75's circuits, ext):

| crossing | gain (dB) | THD (dB) | SINAD (dB) | kick linear / HD3 | READY after EN (µs, int_rst 32 cycles then) |
|---|---|---|---|---|---|
| sf, AVDD 3.6 V, DVDD 1.08 V, −40 °C | −0.0152 | −114.4 | 93.8 | −0.0157 %, −106.8 dB | 21.8 |
| fs, AVDD 3.6 V, DVDD 1.08 V, −40 °C | −0.0153 | −120.0 | 94.1 | −0.0159 %, −109.0 dB | 21.4 |
| ff, AVDD 3.0 V, DVDD 1.08 V, 85 °C | −0.0147 | −104.7 | 90.2 | −0.0296 %, −111.5 dB | 21.8 |

The other crossings have block runs only, and none of the tone crossings has run on today's
circuits (3e26275's dummies and late-copy line, the 24-cycle reset, the 40 µs windows; pending
crossing-tone).

## Simulation speed (DR-5, DR-20)

The revised run budget (DR-20) is about 6 minutes of one core per 100 µs of whole-circuit
transient, and CI at most 60 minutes wall on 8 cores and 300 core-minutes in all. Each
whole-circuit run prints its CPU seconds and simulated microseconds (cpu_s, sim_us,
rate_min_per_100us), and `make test` ends with design/runtime.py's sum over the sign-off.

| CI run | commit | whole-circuit µs | minutes of one core per 100 µs | wall (min) | core-minutes |
|---|---|---|---|---|---|
| 2026-12-23 | 3e26275 (windows 15 µs after READY, int_rst 32 cycles) | 2 576 | 10.0 | 41.4 | 288.6 |
| 2026-12-23 | 04d5d84 (the same circuits) | 2 576 | 10.6 | 43.8 | 306.0 |
| 2026-12-23 | fa53370 (windows 40 µs after READY, int_rst 24 cycles) | 2 700 | 12.5 | 52.6 | 372.5 |
| 2026-12-24 | b3b2280 (the same circuits) | 2 700 | 11.1 | 46.9 | 333.0 |

The longer windows add 124 µs of whole-circuit time against the shorter reset. The rate rose
from 10.0–10.6 to 12.5 minutes per 100 µs. The dcgain runs, 59 µs as before, took 386–467 s each
against 336–373 s for seven such runs by hand on the circuits of 7f848ac (one run a core), so
most of the rise is likely the machine's, not the decks'. The two have not been run on one
machine to tell.
The wall budget is met and the core-minutes are not
(pending ci-budget). On a 2-core machine this CI would take about 190 minutes, over the
120-minute limit.

What was done to get there:

- sah's extracted netlist has its parallel fingers merged (layout/merge_parallel.py: one device
  of m = N for each group with the same nets, W and L, the junction areas kept), and signoff's
  `extracted` key points every bench at it. `signoff extract` refuses a layout that does not
  match its schematic. The figures did not move (tone at typ, gear: THD −111.3 against
  −111.2 dB, kick area −0.0234 % in both, by hand on 2026-12-23, the circuits of 7f848ac).
- The whole-circuit decks run trap at reltol 1e-3 (gear stays for the block benches). It took
  about half the CPU time of gear at the same reltol (tone at typ, 145 µs, 840 s against
  1 071 s, by hand on 2026-12-23, the circuits of 7f848ac). Trap moves the tone's figures by
  their numerical uncertainty: at typ THD −106.3 dB against gear's −111.3 dB, and the kick area
  −0.027 % against −0.023 %. The reported figures are trap's.
- int_rst holds for 24 cycles instead of 32, from the measured CMFB settling (Wake-up and run
  lengths), and every run's length follows from the 25 µs READY bound.

Ways still open: fewer clkgen devices (208 MOS, about half of the circuit's) and fewer edges in
the sampling burst.

## Benches

Every bench is a plain ngspice deck in benches/, run by signoff at the corners of the locked
rows. Each prints its figures once as `name = value`, and a post script in design/ reads what
the deck wrote where more is needed.

**The whole-circuit frame.** benches/frame.inc holds what tone, alias, dcgain, wakeup and supply
share. AVDD and DVDD rise from 0 in 2 µs, EN rises at 2.5 µs (38 µs in supply), and the source
drives INP and INN through 1 kΩ a side. CLK has 0.5 ns edges. The ADC model is 2 pF a side
behind a track switch that opens at CLK's rise, a reset switch that closes 1 ns later, and a
hold of 0.5 ns between the two (each switch changes over 0.5 ns). The sequencer (rtl/seq.sv)
runs in Icarus through d_cosim. sah comes from signoff's netlist, extracted where it is drawn.
The decks run trap at reltol 1e-3 with a 5 ns step cap. Every run's length follows from the
READY bound `ready_max` = 25 µs: tone 168.3 µs, alias 118.3 µs, dcgain 59.2 µs (step at
43.36 µs), supply 86.3 µs, wakeup 130 µs.

**The held samples.** design/measure.py reads the ADC's capacitors 0.5 ns after CLK's 50%
crossing, inside their hold. Tone and alias windows open 40 µs after READY, dcgain's 10 µs after
READY and after its step. A run whose READY never rises, or falls or rises again, gives no
value.

**tone.** A 10 kHz tone at full scale (0.8 V peak differential). One period of 256 held
samples gives the gain, THD over H2 to H9, SINAD and the kick area (yt while CLK is high
against the held value, its linear and odd parts).

**alias.** See Alias rejection below.

**dcgain.** ±½ FS DC input, stepped once. The held samples' mean over 13 samples on each side
of the step against the source's open-circuit voltage gives the gain. Five mismatch samples
run at each corner.

**wakeup.** DC input at ¾ FS, EN rising at 2.5 µs. It prints the time from EN until the held
samples stay within 0.1% of their final value. The final value is the mean of the last 25 µs,
and a run whose two halves of that window differ by more than 0.02% of it gives no value.

**supply.** AVDD current with EN low, with DVDD absent, and active with a ½ FS DC input, 10 µs
after READY for 32 periods. The active figure stands only if the held samples follow the input
within 3%, so a half-working loop cannot pass on a low current.

**noise.** See Noise estimate below.

**loop_int1, loop_int2.** Tian's loop-gain probe (a series voltage and a shunt current
injection, two .ac runs each, T = (Tv·Ti − 1)/(Tv + Ti + 2)), differential and common mode.
The differential break is at the top-plate terminal of each integrating capacitor, so the OTA
keeps all its real loads (the capacitor, Rin and Rfb, the reset switch, its own CMFB and the
next stage). The common-mode break is at the top plate of the CMFB's sense capacitors inside
ota_int, which every path of the CMFB loop passes. The switched-capacitor CMFB is static at
AC. The differential loop runs in both phases and the worse is pm_deg; the common-mode loop
runs in p1 only, because in p2 Cr would be a second path around the break. Each output returns
to its capacitor's virtual ground through 1 GΩ for the DC point, the OTA's bias comes from the
bias cell at the corner (printed as ibn_ua), and rst_leak_pa is the current of one released
reset switch with 0.4 V across it, from .op.

**loop_sh.** The same probe on ota_sh in hold, with set A's capacitors across it, set B's
bottom-plate dummies, the ADC load and the bias cell at the corner. The deck prints the
operating point (vcm and the output common mode) and refuses one that a transient fallback
found.

**bias, startup.** The bias cell in three copies: active into diode loads, EN low, and DVDD
absent. bias prints each output current, vcm, AVDD-good's rising and falling trips on an AVDD ramp
up and down, its own AVDD current and the off currents. startup prints the time from EN to each
output within 1%, vcm to 0.1% and bias_ok, and runs a 1 ms AVDD ramp with EN high. The cell is
a constant-gm (beta-multiplier) bias on rppd: M1 and M2 (1:4) with rs set gm(M1) to about
1/rs, so the current follows 1/(µCox·rs²), about 0.77× at slow and −40 °C and 1.3× at fast and
85 °C. The start-up pulls the gate line low only while the bias is at zero and EN is high.
AVDD-good compares the bias mirror against an NMOS at 3/8 of AVDD, with a 25% pull-down added
while good for hysteresis, so its trip follows the bias current's temperature drift (2.45 to
2.95 V over the crossings, pending avdd-good). bias_ok is AVDD-good and started, buffered on
DVDD, so a dead AVDD or DVDD reads 0.

**clkgen, lvlshift, sah_edges, sah_hold.** clkgen runs the level shifters, the set select and
the phases at sah's gate loads and prints the sample delay, the order of the edges and their
10–90% times. sah_edges runs the sample-and-hold on clkgen's real phases with an input step
inside a hold and prints the held error at 0 and ±FS, the swap settling and the kick area over
steady holds. sah_hold prints the swap settling to 0.01% and the held gain error on ideal phases.

## Set up and run

On a machine of this project's kind (ngspice 45 with OSDI, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`), from the project's root:

    make demo      # main job: the whole circuit at typ with a 10 kHz full-scale tone, its figures and a plot
    make test      # tests: the project's tests, the loop's stability check, the drawn core's and the whole sign-off

Both first make a Python virtual environment under build/venv with numpy, scipy, matplotlib
and pytest (`make setup`). `make demo` draws the sample-and-hold (`make layout`), runs the tone bench at typ on one
core with it extracted (168.3 µs of transient, about 20 minutes), prints its progress every 5 µs
of simulated time, then its figures (gain, THD, SINAD, kick area, READY time), and writes the
held samples and their spectrum to build/held_tone_typ.png. `make test` is what `.ci/run` calls,
after installing what it needs; CI then prints the wall time, the core-minutes and the
pending list. A bench at one corner: `make tone CORNER=slow` (any bench name of
signoff/selaaf.toml, on the extracted sample-and-hold; add `SCHEMATIC=1` for its schematic;
`make alias-floor`, `make wakeup-3v6`, `make lvlshift-dr9`, `make signoff-sah`). The long
runs outside CI are `make alias-ladder CORNER=C` and `make alias-bands` (Alias rejection) and
`make crossings` (Crossings).

**Sign-off.** `signoff` is the project's sign-off tool (`signoff help`), installed on the
machine; it builds nothing, runs every bench of signoff/selaaf.toml that a row reads, at the
corners of the locked limits (signoff/selaaf.limits.toml, an equal copy of the specification's lock) and judges each
row. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item is on the pending list, signoff/pending, which CI prints; the sign-off's state is
OPEN.

## Files

| path | what |
|---|---|
| cells/ | one block a file: bias, lvlshift, clkgen, ota_int, ota_sh, int1, int2, sah, selaaf (top) |
| layout/sah.tcl | the drawn sample-and-hold core: one Magic script on the kit's device generators (`make layout`) |
| rtl/seq.sv | wake-up sequencer (SystemVerilog) |
| benches/ | ngspice decks; frame.inc is the whole-circuit frame (source, CLK/EN, ADC model, sequencer in Icarus through d_cosim); benches/rtl/seq_cosim.sv is the co-simulation wrapper |
| design/ | coeffs.py (coefficients, stability, response), measure.py (figures from held samples), noise.py (the noise estimate and its parts), runtime.py (CPU time of the whole-circuit runs), plot_held.py (the main job's plot), progress.py (the main job's progress), ladder.py (the step-cap ladders' summary) |
| signoff/ | selaaf.limits.toml (locked copy), selaaf.toml (benches, cells, the project's own rows, a circuit fault), sah.toml (the drawn core: DRC, LVS, extraction, its row, a layout fault), crossings.toml (the ranges' other ends), ladder.toml (the alias bench at fine step caps), pending |
| tests/ | tests of measure.py, noise.py, runtime.py and ladder.py on waveforms and files the tests write, slips planted in a copy of measure.py; faults/ holds the sign-off's planted bugs |
| doc/ | review.md (design-review findings and their tests), failures.md, plots/ |
