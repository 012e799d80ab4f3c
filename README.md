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
 seq (rtl/seq.sv, core domain): reset while EN or bias_ok is low → int_rst 32 cycles → 16 cycles → READY
```

u1 = a1/(sTs)·(x − y), u2 = a2/(sTs)·(u1 − y), y[n] = u2 sampled at CLK↑ + d and held for one
period. NTF poles at z = 0.55 (double): a1 = 0.2535, a2 = 0.7988; R = 200 kΩ (four rppd
segments), C1 = 7.70 pF, C2 = 2.445 pF per side (design/coeffs.py). The sample-and-hold core
(sah with its ota_sh and both capacitor sets) is drawn (layout/sah.tcl); every other block is
a schematic with estimated wire loads.

![sah layout](doc/plots/sah_layout.png)

The drawn core is 121 × 388 µm (47 000 µm²): the sixteen 0.25 pF Cs units interleaved A/B
about a common centroid in a 6 × 6 array with a ring of dummies, ota_sh's input pair as a
cross-quad, and the p and n halves mirrored. `signoff run signoff/sah.toml` passes DRC, LVS,
capacitance extraction and its row (swap settling 92.9 / 102.1 / 84.6 ns extracted at typ /
slow / fast, limit 150 ns; run by hand on 2026-12-23 on this commit's files).

## Results

Figures are marked **ext** (the drawn sample-and-hold extracted, the rest schematic) or
**sch** (all schematic). "By hand" runs are `signoff sim signoff/selaaf.toml BENCH --corner C`
on 2026-12-23 with this commit's circuits, one bench a run. The CI run's own figures for every
row at every corner are in its log (`.ci/run`), and the table of the last one is below once
it has run. Held samples are the ADC model's capacitors read 0.5 ns after CLK's 50% crossing,
inside their 0.5 ns hold (design/measure.py, DR-23). Corners: typ (tt, 3.3 V, 27 °C), slow
(ss, 3.0 V, −40 °C, res/cap wcs, DVDD 1.08 V), fast (ff, 3.6 V, 85 °C, res/cap bcs, DVDD
1.32 V).

The whole-circuit rows (tone, alias, dcgain, wakeup, supply, noise) and the phase-margin rows
of this commit have not been through a sign-off yet: the next CI run gives them, at every
corner, with the drawn sample-and-hold extracted. By hand so far: noise 23.33 µV at typ (ext,
an estimate from .noise); dcgain at typ −0.0016 dB (ext, nominal, no mismatch).

Block figures by hand (bench at each corner, typ / slow / fast):

| block | figure | value | bench |
|---|---|---|---|
| clkgen | CLK↑ to sample edge d; top plate first by; late hold copy after; break before make; CMFB edges from CLK↑; S/H phase edges (10–90 %); AVDD current; off | 6.20 / 7.40 / 5.76 ns; 1.42 / 1.40 / 1.42 ns; 1.33 / 1.35 / 1.31 ns; 2.02 / 2.08 / 1.95 ns; 187.2 / 185.6 / 187.8 ns; 0.53–0.82 ns; 8.9 / 8.0 / 10.1 µA; 1.4 / 0.3 / 3.5 nA | clkgen (sch) |
| lvlshift | delay up / down; output edges; at the DR-9 corner (slow, AVDD 3.6 V, DVDD 1.08 V, −40 °C) | 0.52/1.56, 0.79/2.17, 0.43/1.39 ns; 0.44–0.81 ns; 0.92/2.12 ns | lvlshift (sch) |
| sah | held gain error; swap settling to 0.01 %; kick area at +FS / −FS (DR-1 budget 0.02 %) | −0.021 / −0.027 / −0.019 % (sch); 90.5 / 99.2 / 81.9 ns (sch); −0.038/−0.038, −0.040/−0.040, −0.028/−0.028 % (sch); typ ext: +0.033 %, 93.0 ns, −0.072 / −0.030 % | sah_edges on clkgen's phases |
| int1, int2, ota_sh | loop phase margins on the bias cell's current | see the table above (pm rows) | loop_int1, loop_int2, loop_sh (sch) |

The kick area misses its budget of 0.02 %: most of it (about −0.031 %) is the dip of yt when
the new set makes, the ADC's kick adds about −0.009 % (sah_edges, typ). It is an unshaped error
(DR-1), but a linear part of −0.05 % moves the DC gain by only −0.004 dB; its odd part shows in
THD, which the tone bench measures. It is on the pending list.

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
