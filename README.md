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
                             clkgen (AVDD): ÷2 picks set A/B, non-overlap, gated by en_hv
                               │ p1 p2 (CMFB)        │ trkA trkA_e hldA / trkB trkB_e hldB
 INP ─1k─┐   ┌──────────┐  u1 │ ┌──────────┐  u2    ▼ ┌────────────────────┐ yt  Ro
 INN ─1k─┴Rin┤ int1      ├─R2─┴─┤ int2      ├───────►│ sah: ping-pong     ├──┬──/\/──► OUTP/OUTN
             │ ota_int,C1│      │ ota_int,C2│        │ flip-around,ota_sh │  │      ADC 2 pF/side
             └────▲──────┘      └────▲──────┘        └────────────────────┘  │
                  └── Rfb1 ◄─────────┴── Rfb2 ◄──────── tap yt (before Ro) ──┘
 bias: constant-gm + start-up + AVDD-good, EN, bias_ok, vcm ──► every OTA
 seq (rtl/seq.sv, core domain): reset while EN or bias_ok is low → int_rst 32 cycles → 16 cycles → READY
```

u1 = a1/(sTs)·(x − y), u2 = a2/(sTs)·(u1 − y), y[n] = u2 sampled at CLK↑ + d and held for one
period. NTF poles at z = 0.55 (double): a1 = 0.2535, a2 = 0.7988; R = 200 kΩ, C1 = 7.70 pF,
C2 = 2.445 pF per side (design/coeffs.py).

## Results

All figures are from the schematic (no block is drawn yet): every analog block as kit
transistors with estimated wire loads, the sequencer's logic in Icarus. "CI run" is the sign-off
run `make test` (signoff run signoff/selaaf.toml) of 2026-12-22 on this commit's circuits;
"block run" is `signoff sim` of the named bench at the named corner, run by hand. Corners: typ
(tt, 3.3 V, 27 °C), slow (ss, 3.0 V, −40 °C, res/cap wcs), fast (ff, 3.6 V, 85 °C, res/cap bcs).

| row (limit) | typ | slow | fast | run | state |
|---|---|---|---|---|---|
| tone.gain_db, function_typ and function (±0.5 dB) | −0.016 | −0.019 | −0.016 | CI run, bench tone | met |
| tone.thd_db (≤ −66 dB; stretch ≤ −74) | −93.1 | −94.0 | −98.4 | CI run, bench tone | met, stretch met (schematic; the row asks for extracted) |
| tone.sinad_db (no row) | 84.9 | 80.5 | 90.1 | CI run, bench tone | |
| tone kick area: linear part, odd (HD3) part (DR-1; budget 0.02 %, −82 dB) | −0.011 %, −95.0 dB | −0.012 %, −95.8 dB | −0.013 %, −101.4 dB | CI run, bench tone | within budget |
| alias.rejection_db (≥ 66 dB, aim 80) | — | — | — | CI run, bench alias | not measured: see signoff/pending and doc/failures.md |
| dcgain.gain_db, 5 mismatch samples (±0.2 dB) | −0.0067 … −0.0004 | −0.0030 … +0.0031 (samples 1, 2; sample 4 stopped) | −0.0108 … −0.0048 | CI run, bench dcgain | pending: one slow sample did not run |
| wakeup.t_us at AVDD 3.0 / 3.6 V (≤ 100 µs) | 22.6 / 21.8 | 23.8 / 23.0 | 21.4 / 21.0 | CI run, bench wakeup | met |
| READY after EN (target ≤ 40 µs) | 22.2 | 22.6 | 21.8 | CI run, bench wakeup (AVDD 3.0 V) | met |
| supply.active_ma (≤ 0.7 mA, typ) | 0.432 | — | 0.580 | CI run, bench supply | met |
| supply.off_ua (≤ 1 µA, fast): worst of EN low and DVDD absent | 0.0032 | — | 0.0114 | CI run, bench supply | met |
| noise.in_uvrms (≤ 40 µV) | 23.2 | 20.6 | 25.1 | CI run, bench noise | met (schematic; the row asks for extracted) |
| loop_int1.pm_deg (≥ 60°), cm_pm_deg (≥ 45°) | 67.3, 73.6 | 64.1, 68.7 | 61.8, 79.0 | CI run, bench loop_int1 | met |
| loop_int2.pm_deg, cm_pm_deg | 70.7, 72.3 | 75.6, 68.3 | 65.9, 76.4 | CI run, bench loop_int2 | met |
| loop_sh.pm_deg, cm_pm_deg (in hold) | 92.3, 71.7 | 98.6, 78.3 | 86.8, 65.8 | CI run, bench loop_sh | met |
| startup.t_us (≤ 20 µs; EN rising, and a 1 ms AVDD ramp from 3.0 V) | 1.62 | 1.68 | 1.54 | CI run, bench startup | met |
| response.min_suppression_db (≥ 80 dB, model) | — | — | — | none: no real-number model yet | pending; the ideal loop equations give 84.21 dB (design/coeffs.py) |
| alias.model_agreement_db, logic and flow rows | — | — | — | not built yet | pending |

Block figures measured by hand (schematic, bench at each corner, typ / slow / fast):

| block | figure | value | bench |
|---|---|---|---|
| ota_int | A0, unity-gain frequency (2 pF), AVDD current, input noise 20 Hz–20 kHz | 79.8 / 81.5 / 78.2 dB; 27.4 / 38.4 / 23.2 MHz; 83.5 / 85.5 / 84.5 µA; 6.1 / 5.2 / 6.8 µVrms | ota_int_ol |
| int1 | loop crossover, released reset-switch leak at 0.4 V | 25.5 / 38.0 / 21.2 MHz (target 25: missed at fast); 0.004 / 0.0001 / 1.65 pA | loop_int1 |
| int2 | loop crossover | 16.9 / 21.3 / 14.9 MHz (target 25: missed; a2 about 2.4% low from finite GBW, computed) | loop_int2 |
| ota_sh | A0, AVDD current, slew rate | 73.6 / 74.7 / 71.6 dB; 221 / 218 / 224 µA; 27 / 33 / 26.5 V/µs | ota_sh_ol |
| sah | swap settling to 0.01%, held gain error, kick area | 82.6 / 91.8 / 74.2 ns; −0.022 / −0.014 / −0.031 %; 0.025 / 0.020 / 0.032 % (budget 0.02 %) | sah_edges |
| bias | output current, vcm, AVDD-good trip up/down, own current, off | 5.08 / 3.92 / 6.67 µA; 1.649 / 1.497 / 1.801 V; 2.69/2.57, 2.74/2.64, 2.69/2.54 V; 21.8 / 17.4 / 27.5 µA; 0.009 / 0.0001 / 0.81 nA | bias |
| clkgen | CLK↑ to sample edge d, top-plate switch first by, hold break-to-make, AVDD current | 4.9 / 6.1 / 4.5 ns; 2.0 / 1.9 / 2.0 ns; 2.7 / 2.8 / 2.7 ns; 11.6 / 10.1 / 13.4 µA | clkgen |
| lvlshift | delays up/down; out with DVDD absent (DR-9 corner: slow at AVDD 3.6 V) | 0.51/1.29, 0.86/1.78, 0.38/1.17 ns (DR-9: 1.05/1.77 ns); 0 V | lvlshift (before its pull-up became one device; not re-run) |

![loop response](doc/plots/response.png)

The plot is the ideal loop (design/coeffs.py, equations, not the transistors): notches at every
multiple of fs, 84.2 dB minimum suppression over k·fs ± 20 kHz, stable for an RC scale of
0.75–1.3 and a hold delay up to 5% of Ts (worst pole |z| = 0.667).

## Simulation speed (DR-5)

The plan's budget (DR-5) was 100 µs of whole-circuit transient in at most 2.5 minutes on one
core, and the whole CI under 25 minutes on 8 cores. Neither is met:

- Measured in the CI run (each ngspice run on one core, eight at a time, reltol 1e-3, 5 ns
  maximum step): tone 170 µs in 1108–1160 s, wakeup 200 µs in 1250–1350 s, dcgain 97 µs in
  614 s, supply 88 µs in 365 s. That is 10.4–11.3 minutes per 100 µs, **4.2–4.5 times the
  budget**. At reltol 1e-4 (the alias bench's 2.54 MHz run, DR-3) a scratch run took 24.7
  minutes per 100 µs.
- Why: every device is a PSP 103.6 or r3_cmc model through OSDI, about 2.5 ms per Newton
  iteration for the ~300 devices of the whole circuit (ngspice's own count: 80% of the time in
  matrix load), and every clock period needs 250–550 time points, most within a few ns of the
  CLK edges, where clkgen, the level shifter and the sample-and-hold switches move one after
  the other; the kit's MOS models carry internal gate nodes whose fast edges bound the step.
  ngspice also cuts trtol to 1 when XSPICE devices (the sequencer's d_cosim) are present; the
  decks restore 7 (`set xtrtol=7`), which halved the time points.
- CI: the sign-off run of this commit's circuits by hand took 81 minutes on 8 cores (17:53 to
  19:14), with the alias run at typ stopped by hand after it hung (its limit is 90 minutes, so
  CI can take about 91 minutes): **3.3 times the 25-minute budget**. Whole-circuit runs are
  38 of its runs; the dcgain bench's 15 mismatch runs and the six wake-up runs dominate.


## Set up and run

On a machine of this project's kind (ngspice 45 with OSDI, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`), from the project's root:

    make demo      # main job: the whole circuit at typ with a 10 kHz full-scale tone, its figures and a plot
    make test      # tests: the project's tests, the loop's stability check and the whole sign-off

Both first make a Python virtual environment under build/venv with numpy, scipy, matplotlib
and pytest (`make setup`). `make demo` runs the tone bench at typ on one core (about 20
minutes), prints its figures (gain, THD, SINAD, kick area, READY time) and writes the held
samples and their spectrum to build/held_tone_typ.png. `make test` is what `.ci/run` calls,
after installing what it needs; CI then prints the wall time, the core-minutes and the
pending list. A bench at one corner: `make tone CORNER=slow` (any bench name of
signoff/selaaf.toml; `make alias-floor`, `make wakeup-3v6`, `make lvlshift-dr9`).

**Sign-off.** `signoff` is the project's sign-off tool (`signoff help`), installed on the
machine; it builds nothing, runs every bench of signoff/selaaf.toml at the corners of the locked
limits (signoff/selaaf.limits.toml, an equal copy of the specification's lock) and judges each
row. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item is on the pending list, signoff/pending, which CI prints; this issue's state is
OPEN.

## Files

| path | what |
|---|---|
| cells/ | one block a file: bias, lvlshift, clkgen, ota_int, ota_sh, int1, int2, sah, selaaf (top) |
| rtl/seq.sv | wake-up sequencer (SystemVerilog) |
| benches/ | ngspice decks; frame.inc is the whole-circuit frame (source, CLK/EN, ADC model, sequencer in Icarus through d_cosim); benches/rtl/seq_cosim.sv is the co-simulation wrapper |
| design/ | coeffs.py (coefficients, stability, response), measure.py (figures from held samples), plot_held.py (the main job's plot) |
| signoff/ | selaaf.limits.toml (locked copy), selaaf.toml (benches, cells), pending |
| tests/ | tests of measure.py on waveforms the tests write |
| doc/ | review.md (design-review findings and their tests), failures.md, plots/ |
