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
transistors with estimated wire loads, the sequencer's logic in Icarus. "CI run" is `.ci/run`
in a clean clone with an empty HOME on 2026-12-23 at commit b61b3e2 (its `make test` runs
`signoff run signoff/selaaf.toml`); "block run" is `signoff sim` of the named bench at the
named corner, run by hand. Held samples are the ADC's sampling capacitors read as CLK starts
to rise (design/measure.py, DR-23). Corners: typ (tt, 3.3 V, 27 °C), slow (ss, 3.0 V, −40 °C,
res/cap wcs), fast (ff, 3.6 V, 85 °C, res/cap bcs).

| row (limit) | typ | slow | fast | run | state |
|---|---|---|---|---|---|
| tone.gain_db, function_typ and function (±0.5 dB) | −0.016 | −0.018 | −0.016 | CI run, bench tone | met |
| tone.thd_db (≤ −66 dB; stretch ≤ −74) | −96.0 | −90.4 | −99.9 | CI run, bench tone | met, stretch met (schematic; the row asks for extracted) |
| tone.sinad_db (no row) | 92.9 | 89.4 | 92.1 | CI run, bench tone | |
| tone kick area: linear part, odd (HD3) part (DR-1; budget 0.02 %, −82 dB) | −0.013 %, −95.0 dB | −0.017 %, −89.3 dB | −0.014 %, −101.7 dB | CI run, bench tone | within budget |
| alias.rejection_db (≥ 66 dB, aim 80) | 88.9 | 86.6 | 90.4 | CI run, bench alias (reltol 1e-3) | met, aim met (schematic; the row asks for extracted); see Alias rejection |
| dcgain.gain_db, 5 mismatch samples (±0.2 dB) | −0.0063 … −0.0003 | −0.0024 … +0.0036 (samples 1, 2, 3, 5; sample 4 stopped at 0.67 µs) | −0.0107 … −0.0046 | CI run, bench dcgain | pending: one slow sample did not run |
| wakeup.t_us at AVDD 3.0 / 3.6 V (≤ 100 µs) | 22.6 / 21.8 | 23.8 / 23.0 | 21.4 / 21.0 | CI run, bench wakeup | met |
| READY after EN (target ≤ 40 µs) | 22.2 | 22.6 | 21.8 | CI run, bench wakeup (AVDD 3.0 V) | met |
| supply.active_ma (≤ 0.7 mA, typ) | 0.432 | — | 0.580 | CI run, bench supply | met |
| supply.off_ua (≤ 1 µA, fast): worst of EN low and DVDD absent | 0.0032 | — | 0.0114 | CI run, bench supply | met |
| noise.in_uvrms (≤ 40 µV), an estimate from .noise | 23.2 | 20.6 | 25.1 | CI run, bench noise | met (schematic; the row asks for extracted) |
| loop_int1.pm_deg (≥ 60°), cm_pm_deg (≥ 45°) | 67.3, 73.6 | 64.1, 68.7 | 61.8, 79.0 | CI run, bench loop_int1 | met |
| loop_int2.pm_deg, cm_pm_deg | 70.7, 72.3 | 75.6, 68.3 | 65.9, 76.4 | CI run, bench loop_int2 | met |
| loop_sh.pm_deg, cm_pm_deg (in hold) | 92.3, 71.7 | 98.6, 78.3 | 86.8, 65.8 | CI run, bench loop_sh | met |
| startup.t_us (≤ 20 µs; EN rising, and a 1 ms AVDD ramp from 3.0 V) | 1.62 | 1.68 | 1.54 | CI run, bench startup | met |
| response.min_suppression_db (≥ 80 dB, model) | — | — | — | none: no real-number model yet | pending; the ideal loop equations give 84.21 dB (design/coeffs.py) |
| alias.model_agreement_db, logic and flow rows | — | — | — | not built yet | pending |

The main job's plot (`make demo`, run by hand on 2026-12-23 on commit e95570c's circuits and
benches, schematic, typ): the held samples of the whole run and the spectrum of its 256-sample
window (gain −0.016 dB, THD −96.0 dB, SINAD 92.9 dB).

![held samples at typ](doc/plots/held_tone_typ.png)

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

## Alias rejection

The alias bench drives a 0.5 Vpp differential tone at 2.54 MHz and, in the same transient, the
same tone at 1 kHz as the reference (d_cosim's sequencer cannot run a second transient). Its
alias lands at fs − 2.54 MHz = 20 kHz. One least-squares fit of the 128 held samples of one
20 kHz period, 40 µs after READY, separates the alias (sine and cosine at 20 kHz) from the
reference (at its known phase, rising through zero at 90 µs, near the window's centre, plus a
quadrature term and an offset). The run gives no value unless the reference reads within 1 dB
of the source's 250 mV in phase and the 2.54 MHz tone reaches the pins within 1 dB.

Runs by hand on 2026-12-23 (`signoff sim signoff/selaaf.toml alias --corner C --schematic`,
commit e95570c's circuits and benches, schematic; the reltol 1e-4 run with the deck's `option reltol=1e-3` removed):

| run | reltol | reference (mV) | alias (µV) | fit residual (µV) | rejection (dB) |
|---|---|---|---|---|---|
| typ | 1e-3 | 249.91 | 8.94 | 2.84 | 88.93 |
| slow | 1e-3 | 250.01 | 11.67 | 1.85 | 86.62 |
| fast | 1e-3 | 249.78 | 7.58 | 4.79 | 90.36 |
| typ, numerical floor (2.54 MHz off, `make alias-floor`) | 1e-3 | 249.91 | 0.32 | 0.44 | 117.97 |
| typ | 1e-4 | 249.91 | 11.61 | 2.65 | 86.66 |

Every corner meets the 66 dB row and the 80 dB aim (DR-3). The ideal loop equations give
84.2 dB at fs − 20 kHz (design/coeffs.py). The floor with the tone off lies 29 dB below the
typ figure, so the bench runs at reltol 1e-3. The floor does not bound errors that follow the
tone, though: the same typ run at reltol 1e-4 reads the alias 2.3 dB higher (86.7 dB), so
the transistor figure carries at least that much numerical uncertainty. A run with the bench
ADC holding its sample for 2 ns (read inside the hold) gave 88.75 dB at typ, against 88.93 dB
read as CLK starts to rise (doc/failures.md).

## Simulation speed (DR-5, DR-20)

The plan's first budget (DR-5) was 100 µs of whole-circuit transient in at most 2.5 minutes on
one core. The revised budget (DR-20) is about 6 minutes per 100 µs, and CI at most 60 minutes
wall on 8 cores and 300 core-minutes in all. The first two are not met:

- Measured in the CI run (each ngspice run on one core, eight at a time, reltol 1e-3, 5 ns
  maximum step; wall time of each run): tone 170 µs in 1257–1289 s, alias 125 µs in 949–969 s,
  wakeup 200 µs in 1249–1495 s, dcgain 97 µs in 603–651 s, supply 88 µs in 351–380 s. That is
  10.4–12.9 minutes per 100 µs for the runs with the sampling loop running (supply, mostly
  powered down, 6.6–7.2), **4.2–5.2 times the first budget and 1.7–2.1 times the revised
  one**. The alias bench alone on an idle machine ran 125 µs in 834 s of CPU (11.1 minutes per
  100 µs); at reltol 1e-4 it took 1811 s (24.1 minutes per 100 µs).
- Why: every device is a PSP 103.6 or r3_cmc model through OSDI, about 2.5 ms per Newton
  iteration for the ~300 devices of the whole circuit (ngspice's own count: 80% of the time in
  matrix load), and every clock period needs 250–550 time points, most within a few ns of the
  CLK edges, where clkgen, the level shifter and the sample-and-hold switches move one after
  the other; the kit's MOS models carry internal gate nodes whose fast edges bound the step.
  ngspice also cuts trtol to 1 when XSPICE devices (the sequencer's d_cosim) are present; the
  decks restore 7 (`set xtrtol=7`), which halved the time points.
- CI: `make test` took **56.6 minutes wall and 393.7 core-minutes** on 8 cores in the CI run
  (`.ci/run` prints both): inside the 60-minute wall budget, **1.3 times the 300
  core-minutes**. The alias bench now runs one transient of 125 µs a corner at reltol 1e-3
  (it had hung at its 90-minute limit), and its numerical floor runs outside CI. Whole-circuit
  runs are 29 of its runs; the dcgain bench's 15 mismatch runs and the six wake-up runs take
  about three quarters of the core-minutes. A machine with fewer cores takes longer: on 2 cores, about
  200 minutes, over CI's 120-minute limit.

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
machine; it builds nothing, runs every bench of signoff/selaaf.toml that a row reads, at the
corners of the locked limits (signoff/selaaf.limits.toml, an equal copy of the specification's lock) and judges each
row. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item is on the pending list, signoff/pending, which CI prints; the sign-off's state is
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
