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

The picture is generated: `make layout` writes it as build/layout/sah.png (layout/sah.tcl), and
doc/plots/sah_layout.png is that file, copied from the drawing of commit 3e26275.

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

The CI run is `.ci/run` in a clean clone with an empty HOME on 2026-12-23 at commit 3e26275
(the circuits, benches and scripts of this commit; the commit after it changes only README,
doc/, the pending list's reasons and the layout picture). All whole-circuit figures are
**ext**, simulated with trap at reltol 1e-3 (Simulation speed).

| row (limit) | typ | slow | fast | state |
|---|---|---|---|---|
| tone.gain_db, function_typ and function (±0.5 dB) | −0.0166 | −0.0186 | −0.0166 | met |
| tone.thd_db (≤ −66 dB; stretch ≤ −74) | −106.7 | −95.7 | −110.4 | met, stretch met |
| tone.sinad_db (no row) | 87.7 | 88.6 | 88.2 | |
| tone kick area: linear part, odd (HD3) part (DR-1 budget 0.02 %, −82 dB) | −0.0097 %, −109.1 dB | −0.0122 %, −96.2 dB | −0.0078 %, −110.7 dB | met |
| alias.rejection_db (≥ 66 dB, aim 80) | 82.28 | 82.88 | 82.31 | met, aim met |
| dcgain.gain_db, 5 mismatch samples (±0.2 dB) | −0.0054 … +0.0013 | −0.0011 … +0.0056 | −0.0102 … −0.0035 | met, all 15 runs |
| wakeup.t_us at AVDD 3.0 / 3.6 V (≤ 100 µs) | 22.6 / 22.2 | 24.6 / 23.8 | 21.4 / 21.0 | met, all six runs |
| READY after EN (target ≤ 40 µs), AVDD 3.0 V | 19.7 | 20.5 | 19.3 | met |
| supply.active_ma (≤ 0.7 mA, typ) | 0.537 | — | (0.718, not a row) | met |
| supply.off_ua (≤ 1 µA, fast): worst of EN low and DVDD absent | 0.0038 | — | 0.0128 | met |
| noise.in_uvrms (≤ 40 µV), an estimate from .noise | 23.75 | 21.28 | 24.93 | met |
| loop_int1 pm_deg (≥ 60°), cm_pm_deg (≥ 45°), on the bias cell's current | 69.8, 73.2 | 72.6, 73.3 | 65.7, 72.8 | met (sch) |
| loop_int2 pm_deg, cm_pm_deg | 72.3, 72.2 | 73.7, 72.4 | 70.9, 71.5 | met (sch) |
| loop_sh pm_deg, cm_pm_deg (in hold) | 101.3, 78.3 | 102.3, 81.4 | 100.2, 75.2 | met (sch) |
| startup.t_us (≤ 20 µs) | 1.53–1.71 over the corners | | | met (sch) |
| the project's clkgen and lvlshift rows (signoff/selaaf.toml) | | | | all met (sch): d ≤ 7.44 ns, top plate first ≥ 1.44 ns, late copy ≥ 1.58 ns, break before make ≥ 2.23 ns, CMFB edges ≥ 185.6 ns from CLK↑, S/H edges 0.53–0.84 ns, shifter at DR-9 0.92 / 2.12 ns |
| sah_edges kick area at +FS / −FS (the project's rows, ±0.02 %) | −0.0159 / −0.0137 % | −0.0144 / −0.0124 % | −0.0167 / −0.0142 % | met (ext) |
| response.min_suppression_db, model_agreement, logic and flow rows | — | — | — | not built yet (pending) |

SINAD fell from 92.5 to about 88 dB with this commit (trap, and sah's dummies); no row reads it,
and the cause is not separated. The wake-up times are t_us measured from EN; READY's times
above are from EN too.

CI time: `make test` took 41.4 minutes wall and 288.6 core-minutes on 8 cores, inside the 60
minutes and 300 core-minutes of the budget. A second CI run (fresh clone, empty HOME, commit
04d5d84, which changes only sah_edges' held-error samples, comments and documents) read the same figures
in 43.8 minutes and 306.0 core-minutes, 2% over: the core-minutes sit on the limit (pending
ci-budget). In the first run the whole-circuit runs took 15 478 s of CPU for
2 576 µs (10.0 minutes of one core per 100 µs, design/runtime.py). Both verdicts were SIGNOFF OPEN,
exit 0; sah.toml ended SIGNOFF PASS and the 138 project tests passed.

Block figures by hand (bench at each corner, typ / slow / fast):

| block | figure | value | bench |
|---|---|---|---|
| clkgen | CLK↑ to sample edge d; top plate first by; late hold copy after; break before make; CMFB edges from CLK↑; S/H phase edges (10–90 %); AVDD current; off | 6.20 / 7.40 / 5.76 ns; 1.42 / 1.40 / 1.42 ns; 1.60 / 1.59 / 1.58 ns (3e26275); 2.29 / 2.32 / 2.23 ns (3e26275); 187.2 / 185.6 / 187.8 ns; 0.53–0.82 ns; 8.9 / 8.0 / 10.1 µA; 1.4 / 0.3 / 3.5 nA | clkgen (sch) |
| lvlshift | delay up / down; output edges; at the DR-9 corner (slow, AVDD 3.6 V, DVDD 1.08 V, −40 °C) | 0.52/1.56, 0.79/2.17, 0.43/1.39 ns; 0.44–0.81 ns; 0.92/2.12 ns | lvlshift (sch) |
| sah | held gain error; swap settling to 0.01 %; kick area at +FS / −FS (DR-1 budget 0.02 %) | −0.021 / −0.027 / −0.019 % (sch); 90.5 / 99.2 / 81.9 ns (sch); −0.038/−0.038, −0.040/−0.040, −0.028/−0.028 % (sch); ext with the dummies (3e26275's circuits, by hand on 2026-12-23): held gain error +0.011 / +0.000 / −0.009 % (over the steady +FS holds ks+5 and ks+6, the bench of the commit after e31d22e), 92.9 / 101.3 / 84.6 ns, −0.0159/−0.0137, −0.0144/−0.0124, −0.0167/−0.0142 %, u2 feedthrough −62.7 / −64.1 / −61.3 dB | sah_edges on clkgen's phases |
| int1, int2, ota_sh | loop phase margins on the bias cell's current | see the table above (pm rows) | loop_int1, loop_int2, loop_sh (sch) |

The kick area is within its budget of 0.02 % since sah's bottom-plate dummies (DR-24): the new
hold set no longer makes on a displaced pair. The drawn sah still couples a u2 step inside a hold
into the held yt at −61 to −64 dB (sah_edges.feed_db, DR-25, pending): the kick area is taken over
steady holds, and the feedthrough is printed on its own.

## Alias rejection

The alias bench drives a 0.5 Vpp differential tone at 2.54 MHz and, in the same transient, the
same tone at 1 kHz as the reference (d_cosim's sequencer cannot run a second transient). Its
alias lands at fs − 2.54 MHz = 20 kHz. One least-squares fit of the 128 held samples of one
20 kHz period, 15 µs after READY, separates the alias (sine and cosine at 20 kHz) from the
reference (at its known phase, rising through zero at 65 µs, plus a quadrature term and an
offset). The run gives no value unless the reference reads within 1 dB of the source's 250 mV
in phase and the 2.54 MHz tone reaches the pins within 1 dB.

CI run of 2026-12-23, commit 3e26275 (extracted sah, trap, reltol 1e-3):

| run | reference (mV) | alias (µV) | fit residual (µV) | rejection (dB) |
|---|---|---|---|---|
| typ | 249.90 | 19.23 | 3.06 | 82.28 |
| slow | 250.02 | 17.95 | 1.16 | 82.88 |
| fast | 249.76 | 19.14 | 7.55 | 82.31 |

Every corner meets the 66 dB row and the 80 dB aim (DR-3). The ideal loop equations give
84.2 dB (design/coeffs.py). By hand at typ (trap, reltol 1e-3, 2026-12-23, sah and clkgen as
before commit 3e26275's dummies and late-copy line): extracted sah 82.55 dB, schematic sah
83.24 dB, and the numerical floor (`make alias-floor`, the 2.54 MHz tone off) 130.21 dB. So
the drawing costs about 0.7 dB, and the floor lies 48 dB under the figure. The schematic sah
with the earlier clkgen and bench ADC read 86.6–90.4 dB (CI run of commit b61b3e2, gear); that
run moved by 2.3 dB between reltol 1e-3 and 1e-4, which the floor does not bound, so the rest
of the difference is not yet attributed between the new clock phases, the new ADC model and
the integration.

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

| crossing | gain (dB) | THD (dB) | SINAD (dB) | kick linear / HD3 | READY after EN (µs) |
|---|---|---|---|---|---|
| sf, AVDD 3.6 V, DVDD 1.08 V, −40 °C | −0.0152 | −114.4 | 93.8 | −0.0157 %, −106.8 dB | 21.8 |
| fs, AVDD 3.6 V, DVDD 1.08 V, −40 °C | −0.0153 | −120.0 | 94.1 | −0.0159 %, −109.0 dB | 21.4 |
| ff, AVDD 3.0 V, DVDD 1.08 V, 85 °C | −0.0147 | −104.7 | 90.2 | −0.0296 %, −111.5 dB | 21.8 |

The other crossings have block runs only, and none of the tone crossings has run on the
circuits of 3e26275 (pending crossing-tone).

## Simulation speed (DR-5, DR-20)

The revised run budget (DR-20) is about 6 minutes of one core per 100 µs of whole-circuit
transient, and CI at most 60 minutes wall on 8 cores and 300 core-minutes in all. Each
whole-circuit run prints its CPU seconds and simulated microseconds (cpu_s, sim_us,
rate_min_per_100us), and `make test` ends with design/runtime.py's sum over the sign-off.

Measured by hand on 2026-12-23, one run a core, extracted sah, all on the circuits of commit
7f848ac (before 3e26275's bottom-plate dummies and late-copy line); the 30 µs runs are that
commit's tone deck cut short, the others 3e26275's decks:

| run | integration, reltol | sah netlist | CPU (s) | minutes per 100 µs |
|---|---|---|---|---|
| tone, typ, first 30 µs | gear, 1e-3 | Magic's, 133 MOS | 243 | 13.5 |
| the same | gear, 1e-3 | fingers merged, 74 MOS | 214 | 11.9 |
| the same | trap, 1e-3 | fingers merged | 170 | 9.5 |
| the same | gear, 2e-3 | fingers merged | 173 | 9.6 |
| tone, typ, 145 µs | gear, 1e-3 | fingers merged | 1071 | 12.3 |
| tone, typ, 145 µs | trap, 1e-3 | fingers merged | 840 | 9.7 |
| alias, typ, 100 µs | trap, 1e-3 | fingers merged | 579 | 9.6 |
| dcgain, typ and slow, 59 µs (7 runs) | trap, 1e-3 | fingers merged | 336–373 | 9.5–10.5 |
| wakeup, slow, AVDD 3.6 V, 130 µs | trap, 1e-3 | fingers merged | 820 | 10.5 |

What changed to get there:

- sah's extracted netlist has its parallel fingers merged (layout/merge_parallel.py: one device
  of m = N for each group with the same nets, W and L, the junction areas kept), and signoff's
  `extracted` key points every bench at it; `signoff extract` refuses a layout that does not
  match its schematic. The figures did not move (tone at typ, gear: THD −111.3 against −111.2 dB,
  kick area −0.0234 % in both).
- The whole-circuit decks run trap at reltol 1e-3 (gear stays for the block benches). It takes
  about half the CPU time of gear at the same reltol with the alias bench's numerical floor at
  130.21 dB (typ, 48 dB under the figure). It moves the tone's figures by their numerical
  uncertainty: at typ THD −106.3 dB against gear's −111.3 dB, and the kick area −0.027 %
  against −0.023 %. The reported figures are trap's.
- Tone and alias windows open 15 µs after READY (from 40): on the CI runs of 7f848ac the tone
  figures read within 0.2 dB and alias within 0.9 dB of those at 40 µs. Tone runs 145 µs,
  alias 100 µs, wakeup 130 µs, dcgain 59 µs.

In the CI runs of 3e26275 and 04d5d84 the whole circuit ran at 10.0 and 10.6 minutes of one core
per 100 µs, and `make test` took 41.4 and 43.8 minutes wall and 288.6 and 306.0 core-minutes:
the wall budget is met, the core-minutes are on the limit. The rate
target of about 6 minutes is not (pending ci-budget); on a 2-core machine this CI would take
about 150 minutes, over the 120-minute limit. Ways still open: fewer clkgen devices (208 MOS,
about half of the circuit's) and fewer edges in the sampling burst.

## Set up and run

On a machine of this project's kind (ngspice 45 with OSDI, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`), from the project's root:

    make demo      # main job: the whole circuit at typ with a 10 kHz full-scale tone, its figures and a plot
    make test      # tests: the project's tests, the loop's stability check, the drawn core's and the whole sign-off

Both first make a Python virtual environment under build/venv with numpy, scipy, matplotlib
and pytest (`make setup`). `make demo` draws the sample-and-hold (`make layout`), runs the tone bench at typ on one
core with it extracted (about 15 minutes), prints its figures (gain, THD, SINAD, kick area, READY time) and writes the held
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
