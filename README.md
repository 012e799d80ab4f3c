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
on 2026-12-23 with this commit's circuits, one bench a run. Held samples are the ADC model's capacitors read 0.5 ns after CLK's 50% crossing,
inside their 0.5 ns hold (design/measure.py, DR-23). Corners: typ (tt, 3.3 V, 27 °C), slow
(ss, 3.0 V, −40 °C, res/cap wcs, DVDD 1.08 V), fast (ff, 3.6 V, 85 °C, res/cap bcs, DVDD
1.32 V).

The CI run is `.ci/run` in a clean clone with an empty HOME on 2026-12-23 at commit 7f848ac
(the circuits, benches and scripts of this commit; its verdict was SIGNOFF FAIL only because the
wakeup row below was not yet on the pending list). All whole-circuit figures are **ext**.

| row (limit) | typ | slow | fast | state |
|---|---|---|---|---|
| tone.gain_db, function_typ and function (±0.5 dB) | −0.0150 | −0.0173 | −0.0150 | met |
| tone.thd_db (≤ −66 dB; stretch ≤ −74) | −111.2 | −95.9 | −119.9 | met, stretch met |
| tone.sinad_db (no row) | 92.5 | 92.8 | 91.1 | |
| tone kick area: linear part, odd (HD3) part (DR-1 budget 0.02 %, −82 dB) | −0.0234 %, −118.5 dB | −0.0236 %, −100.4 dB | −0.0226 %, −111.0 dB | linear part over budget |
| alias.rejection_db (≥ 66 dB, aim 80) | 81.33 | 82.35 | 80.96 | met, aim met |
| dcgain.gain_db, 5 mismatch samples (±0.2 dB) | −0.0040 … +0.0028 | −0.0001 … +0.0067 | −0.0087 … −0.0020 | met, all 15 runs |
| wakeup.t_us at AVDD 3.0 / 3.6 V (≤ 100 µs) | 22.6 / 22.2 | 24.6 / no value | 21.4 / 21.0 | pending: slow at 3.6 V stopped at 52.45 µs at the deck's reltol 2e-3; at 1e-3 it reads 23.38 µs (by hand) |
| READY after EN (target ≤ 40 µs), AVDD 3.0 V | 22.2 | 23.0 | 21.8 | met |
| supply.active_ma (≤ 0.7 mA, typ) | 0.537 | — | (0.717, not a row) | met |
| supply.off_ua (≤ 1 µA, fast): worst of EN low and DVDD absent | 0.0042 | — | 0.0132 | met |
| noise.in_uvrms (≤ 40 µV), an estimate from .noise | 23.33 | 20.86 | 24.92 | met |
| loop_int1 pm_deg (≥ 60°), cm_pm_deg (≥ 45°), on the bias cell's current | 69.8, 73.2 | 72.6, 73.3 | 65.7, 72.8 | met (sch) |
| loop_int2 pm_deg, cm_pm_deg | 72.3, 72.2 | 73.7, 72.4 | 70.9, 71.5 | met (sch) |
| loop_sh pm_deg, cm_pm_deg (in hold) | 101.3, 78.3 | 102.3, 81.4 | 100.2, 75.2 | met (sch) |
| startup.t_us (≤ 20 µs) | 1.53–1.71 over the corners | | | met (sch) |
| the project's clkgen and lvlshift rows (signoff/selaaf.toml) | | | | all met (sch): d ≤ 7.40 ns, top plate first ≥ 1.40 ns, late copy ≥ 1.31 ns, break before make ≥ 1.95 ns, CMFB edges ≥ 185.6 ns from CLK↑, S/H edges 0.53–0.82 ns, shifter at DR-9 0.92 / 2.12 ns |
| sah_edges kick area at +FS / −FS (the project's rows, ±0.02 %) | | | | missed: −0.062 to −0.081 % / −0.026 to −0.031 % (ext), pending |
| response.min_suppression_db, model_agreement, logic and flow rows | — | — | — | not built yet (pending) |

CI time: `make test` took 68.7 minutes wall and 390.6 core-minutes on 8 cores, over the 60
minutes and 300 core-minutes of the budget (pending; Simulation speed). The CI run of commit
92edd75 (the same circuits and benches, with the wakeup row on the pending list) ended
SIGNOFF OPEN, exit 0, with the same figures, in 69.8 minutes wall and 434.9 core-minutes;
the crossing runs by hand shared the machine then, and its whole-circuit runs took 23 840 s of
CPU in all (15.0 minutes per 100 µs, design/runtime.py).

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
reference (at its known phase, rising through zero at 90 µs, plus a quadrature term and an
offset). The run gives no value unless the reference reads within 1 dB of the source's 250 mV
in phase and the 2.54 MHz tone reaches the pins within 1 dB.

CI run of 2026-12-23, commit 7f848ac (extracted sah), and the floor by hand (`make
alias-floor`, the same circuits):

| run | reltol | reference (mV) | alias (µV) | fit residual (µV) | rejection (dB) |
|---|---|---|---|---|---|
| typ | 1e-3 | 249.93 | 21.44 | 4.25 | 81.33 |
| slow | 1e-3 | 250.05 | 19.07 | 1.76 | 82.35 |
| fast | 1e-3 | 249.82 | 22.36 | 7.99 | 80.96 |
| typ, numerical floor (2.54 MHz off) | 1e-3 | 249.94 | 0.056 | 0.30 | 132.98 |

Every corner meets the 66 dB row and the 80 dB aim (DR-3), with 1 dB to spare at fast. The
ideal loop equations give 84.2 dB (design/coeffs.py). On the schematic sah with the earlier
clkgen and bench ADC the same bench read 86.6–90.4 dB (CI run of commit b61b3e2), so the drawn
sample-and-hold, the new clock phases or the new ADC model cost 5–9 dB; which of them does is
not yet separated (the model's agreement in the next issue needs that answer). The floor with
the tone off lies 52 dB below the typ figure at the bench's reltol 1e-3, so the bench stays at
1e-3; the schematic typ run moved by 2.3 dB between reltol 1e-3 and 1e-4 (last issue), which
the floor does not bound.

## Crossings

The locked corners pair slow with cold and fast with hot. signoff/crossings.toml holds the
other ends of the specification's ranges: sf and fs at AVDD 3.0 and 3.6 V, −40 and 85 °C and
DVDD 1.08 and 1.32 V (16 points), ff hot at AVDD 3.0 V, and the passives at wcs with ff and
at bcs with ss. `make crossings` runs every block's short bench there (by hand, outside CI,
2026-12-23, this commit's circuits, sch except sah_hold ext):

| bench | worst over the 19 crossings | row or target |
|---|---|---|
| lvlshift | delay 0.92 ns up, 2.13 ns down; edges 0.34–1.02 ns; out with DVDD absent ≤ 0.1 µV | ≤ 3 ns; 0.3–1 ns; EN off |
| clkgen | d ≤ 8.36 ns; top plate first ≥ 1.07 ns; late copy ≥ 0.999 ns (sf, 3.6 V, −40 °C); break before make ≥ 1.50 ns | late copy misses 1 ns by 1 ps (listed) |
| bias | current 4.27–6.63 µA; AVDD-good trip up 2.45–2.95 V (2.95 V at ss with bcs passives, 50 mV under AVDD's minimum) | |
| startup | 1.10–2.01 µs | ≤ 20 µs |
| loop_int1, loop_int2 | PM ≥ 64.6° / 69.1°, CM PM ≥ 70.4° / 69.6° | ≥ 60°, ≥ 45° |
| loop_sh | PM ≥ 98.5°, CM PM ≥ 65.1°; the operating point failed at fs, 3.6 V, −40 °C, DVDD 1.32 V (listed) | ≥ 60°, ≥ 45° |
| sah_hold (ext) | swap settling ≤ 104 ns; held gain error −0.011 to −0.028 % | ≤ 150 ns |

The whole-circuit tone ran by hand at three crossings (`signoff sim signoff/crossings.toml tone`,
2026-12-23, commit 92edd75's circuits, ext):

| crossing | gain (dB) | THD (dB) | SINAD (dB) | kick linear / HD3 | READY after EN (µs) |
|---|---|---|---|---|---|
| sf, AVDD 3.6 V, DVDD 1.08 V, −40 °C | −0.0152 | −114.4 | 93.8 | −0.0157 %, −106.8 dB | 21.8 |
| fs, AVDD 3.6 V, DVDD 1.08 V, −40 °C | −0.0153 | −120.0 | 94.1 | −0.0159 %, −109.0 dB | 21.4 |
| ff, AVDD 3.0 V, DVDD 1.08 V, 85 °C | −0.0147 | −104.7 | 90.2 | −0.0296 %, −111.5 dB | 21.8 |

The other crossings have block runs only (pending crossing-tone).

## Simulation speed (DR-5, DR-20)

The revised run budget (DR-20) is about 6 minutes of one core per 100 µs of whole-circuit
transient, and CI at most 60 minutes wall on 8 cores and 300 core-minutes in all. **Neither is
met.** Each whole-circuit run now prints its CPU seconds and simulated microseconds (cpu_s,
sim_us, rate_min_per_100us; `make test` ends with design/runtime.py's sum over the sign-off).

Measured by hand on 2026-12-23 (one run a core, extracted sah):

| run | reltol | CPU (s) | minutes per 100 µs |
|---|---|---|---|
| tone, typ, 170 µs | 1e-3 | 1974 | 19.4 |
| dcgain, typ, 59 µs | 1e-3 | 659 | 18.6 |
| dcgain, typ, 59 µs | 2e-3 | 519 | 14.7 |
| dcgain, typ, 59 µs, 10 ns maximum step | 1e-3 | 621 | 17.5 |
| supply, fast, 88 µs (mostly powered down) | 2e-3 | 443 | 8.4 |

What changed and why the rate went the wrong way:

- Shorter runs (DR-20): wake-up 130 µs (from 200), dcgain 59 µs with its windows from READY +
  10 µs (from 97), one alias transient, the numerical floor out of CI: 2.73 ms of
  whole-circuit transient in all, from 4.06.
- dcgain, wakeup and supply run at reltol 2e-3: the dcgain run read −0.0015 dB against
  −0.0016 dB at 1e-3, in 21% less CPU time. tone and alias stay at 1e-3 (the alias figure moved
  by 2.3 dB between 1e-3 and 1e-4). At the DR-22 crossing (slow, AVDD 3.6 V) the wake-up run
  stopped at 2e-3 and completed at 1e-3, so wakeup goes back to 1e-3 (doc/failures.md). A 10 ns maximum step saved only 6% and is not used.
- The bench ADC's switches change over 0.5 ns on their own timed phases; the time points per
  period fell from 270 to 256.
- But the circuit grew: the extracted sah lists every finger as a device (133 MOS against
  the schematic's 70 instances) with 562 parasitic capacitors, and the repaired clkgen has 208
  MOS (142 before). The cost of a time point rose from about 11 to 18 ms, so the rate went
  from 10.4–12.9 to 15–19 minutes per 100 µs.

In the CI run, tone and alias ran at 15.1–15.7 minutes per 100 µs (reltol 1e-3), wakeup and
dcgain at 11.6–14.1 (2e-3), and `make test` took 68.7 minutes wall and 390.6 core-minutes. Ways
still open: merge the extracted
fingers into one device each (signoff's `extracted = path`, which must hold at least half of
Magic's capacitance), fewer clkgen devices, and fewer edges in the sampling burst.

## Set up and run

On a machine of this project's kind (ngspice 45 with OSDI, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`), from the project's root:

    make demo      # main job: the whole circuit at typ with a 10 kHz full-scale tone, its figures and a plot
    make test      # tests: the project's tests, the loop's stability check, the drawn core's and the whole sign-off

Both first make a Python virtual environment under build/venv with numpy, scipy, matplotlib
and pytest (`make setup`). `make demo` draws the sample-and-hold (`make layout`), runs the tone bench at typ on one
core with it extracted (about 35 minutes), prints its figures (gain, THD, SINAD, kick area, READY time) and writes the held
samples and their spectrum to build/held_tone_typ.png. `make test` is what `.ci/run` calls,
after installing what it needs; CI then prints the wall time, the core-minutes and the
pending list. A bench at one corner: `make tone CORNER=slow` (any bench name of
signoff/selaaf.toml, on the extracted sample-and-hold; add `SCHEMATIC=1` for its schematic;
`make alias-floor`, `make wakeup-3v6`, `make lvlshift-dr9`, `make signoff-sah`).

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
| design/ | coeffs.py (coefficients, stability, response), measure.py (figures from held samples), noise.py (the noise estimate and its parts), runtime.py (CPU time of the whole-circuit runs), plot_held.py (the main job's plot) |
| signoff/ | selaaf.limits.toml (locked copy), selaaf.toml (benches, cells, the project's own rows, a circuit fault), sah.toml (the drawn core: DRC, LVS, extraction, its row, a layout fault), pending |
| tests/ | tests of measure.py, noise.py and runtime.py on waveforms and files the tests write, slips planted in a copy of measure.py; faults/ holds the sign-off's planted bugs |
| doc/ | review.md (design-review findings and their tests), failures.md, plots/ |
