# selaaf floorplan and wire loads

The macro is one row of blocks at the height of the drawn sample-and-hold core, with a column of
the smaller blocks beside it. The signal runs from left to right: the inputs enter int1 on the
left edge, int1 feeds int2, and int2 feeds sah. clkgen sits to the right of sah and faces its
switch rows, so the sixteen S/H phase nets are short and run straight across. The sequencer sits
on top of clkgen, under the digital pins, and the core of the bias cell sits under clkgen. The
bias cell's AVDD-good detector, which is mostly long rppd legs, forms the macro's right column
at the height of the core row. A channel under the whole row carries the loop's return, the CMFB
phases, the enables and the bias lines to the OTAs, and the outputs to the right edge.

![floorplan](plots/floorplan.png)

`design/floorplan.py` holds the outlines, the pins and the routes as data. It prints the tables
below and draws the picture (`python3 design/floorplan.py --before 803db33 --plot
doc/plots/floorplan.png`, with the venv of `make setup` and `build/layout/sah.gds` from `make
layout`). Both the tables and the picture are its output. Without `--before`, the script compares
its loads with the ones in `cells/selaaf.spice`, so you can check that the cell is up to date.

## Pins

| edge | pins | reason |
|---|---|---|
| left | INP, INN | at int1's input resistor heads |
| right | OUTP, OUTN | towards the ADC, at the end of the channel under the row |
| top | DVDD, CLK, EN, READY | the core side, above clkgen and the sequencer |
| bottom | AVDD, VSS | under the channel of the low routes |

## Blocks and how their sizes are set

sah is measured on `build/layout/sah.gds` with KLayout: its outline and its ports (the M4 spines
and the track labels of the drawn core). Its ports are inside the block. The loop's outputs
(ytp, ytn) run down its left and right edges, its inputs (inp, inn) are side by side in the
centre, and the four switch rows with the sixteen phase spines lie 149 to 252 µm below its top.

The other blocks are estimates from their devices in `cells/*.spice`. Each device counts with the
outline that the kit's generators draw, fitted to the drawn sah's own cells: a MOS of ng fingers
is (ng·l + 0.38·(ng − 1) + 2.24) × (w/ng + 2.08) µm (nmos, 2.94 and 2.78 for pmos), an rppd is
(w + 1.48) × (l + 2.34) µm and a cap_cmim is (w + 1.2) × (l + 1.2) µm. A pnpMPA with an emitter
of w × l counts as (2w + 3.7) × (l + 4.3) µm, the rings of the kit's generator around it. The
fit reproduces the drawn sah's MOS outlines to the µm². Transistor outlines are divided by
0.244, which is the drawn sah's sum of outlines over its area. rppd, cap_cmim and pnpMPA
outlines are divided by 0.85, because they abut in arrays.

The integrators are as tall as sah because their 388 µm rppd segments stand upright. Each
resistor string of four segments starts and ends at the bottom, next to the OTA, so the summing
nodes stay short.

The bias cell is placed as two blocks. Its core (the constant-gm mirrors, the start-up, the
output copies, the vcm divider and its 5 pF) lies under clkgen and is as wide as clkgen. Its
AVDD-good detector (from the sense switch XMPS to the down-shift XMB4 in `cells/bias.spice`: the
rppd legs, the 5 × 5 pnpMPA array, the comparator and the done delay) has 8 100 µm² of rppd
body in segments of 359 to 480 µm, so it stands as a column at the core row's height. The two
blocks abut across a 10 µm channel, where the detector takes pg and en_b from the core. The
detector's bias_ok leaves beside the sequencer's input.

clkgen spans the heights of every port it drives in sah, so that its driver column meets each
phase spine at the spine's own height. Its width is the bias core's, and the sequencer stands on
its top edge.

### Block sizes

| block | MOS w·l | rppd w·(l + heads) | cap_cmim w·l | MOS outlines | passive outlines | size (µm) | area (µm²) |
|---|---|---|---|---|---|---|---|
| int1 | 1616 | 14028 | 11850 | 3144 | 40291 | 143.7 × 419.7 | 60312 |
| int2 | 1616 | 14059 | 4851 | 3144 | 33195 | 123.8 × 419.7 | 51964 |
| sah, drawn | | | | 12653 (all) | | 123.8 × 419.7 | 51956 |
| clkgen | 155 | 0 | 113 | 2904 | 212 | 106.9 × 114.9 | 12279 |
| seq, estimate | | | | | | 48.0 × 52.1 | 2500 |
| bias_core | 1162 | 1344 | 3329 | 2031 | 6802 | 106.9 × 152.9 | 16342 |
| bias_det | 1990 | 8073 | 296 | 3031 | 29189 | 111.5 × 419.7 | 46788 |
| macro | | | | | | 679.7 × 474.7 | 322647 |

MOS outlines / 0.244 (the drawn sah's outlines over its area), rppd, cap_cmim and pnpMPA
outlines / 0.85. Blocks fill 75% of the macro.

The previous floorplan (at 803db33) laid the bias cell under the two integrators. With the
detector it grew to 277.5 × 223.1 µm, and the macro to 525.6 × 697.8 µm (366 757 µm²). This one
is 679.7 × 474.7 µm (322 647 µm²), 12% smaller. The 10 µm channels, the edge band and the
empty corner above the sequencer take the rest. Note that the macro is still larger than the
200 000 µm² of the plan, because the measured 0.244 of the drawn sah is sparser than hand
placement would be.

## Wire capacitance

Each route runs horizontally on Metal3 and vertically on Metal2, at minimum width (0.20 µm,
M2.a and M3.a in the kit's Magic DRC deck) on a 2 µm pitch. The per-µm figures come from the
kit's Magic extraction rules, `libs.tech/magic/ihp-sg13g2-extract.tech` (the `defaultareacap`,
`defaultperimeter`, `defaultoverlap`, `defaultsideoverlap` and `defaultsidewall` lines of
metal2 and metal3). The script reads them from the file. A wire counts its area and both fringes
to the substrate, or, where it runs over the drawn sah, onto the metal below as if that were a
plane. It also counts a neighbour on each side at the bus pitch (another net or a VSS shield), as
capacitance to ground.

| layer | use | min width | area, fringe to substrate | onto the metal below | sidewall, spacing s | neighbours at 2 µm pitch | total, beside blocks | total, over sah |
|---|---|---|---|---|---|---|---|---|
| Metal3 | horizontal | 0.20 µm | 11.994 aF/µm², 31.352 aF/µm: 65.1 aF/µm | Metal2: 67.225 aF/µm², 49.537 aF/µm: 112.5 aF/µm | 37.679 / (s -0.045 µm) aF/µm | 42.9 aF/µm | 108.0 aF/µm | 155.5 aF/µm |
| Metal2 | vertical | 0.20 µm | 18.180 aF/µm², 34.798 aF/µm: 73.2 aF/µm | Metal1: 67.225 aF/µm², 49.543 aF/µm: 112.5 aF/µm | 40.981 / (s -0.033 µm) aF/µm | 46.4 aF/µm | 119.6 aF/µm | 158.9 aF/µm |

## Wire loads

Each net is a rectilinear spanning tree over its pins and the channel corners of its route; each
edge takes the L shape of lower capacitance. The last two columns compare with the loads of
803db33, which were set for the previous sah and the previous floorplan.

| net | kind | pins and corners | M3 (over sah) | M2 (over sah) | length | wire load | at 803db33 | ratio |
|---|---|---|---|---|---|---|---|---|
| trkA | phase | 2 | 99 µm (89) | 0 µm (0) | 99 µm | 15.0 fF | 8.2 fF | 1.83 |
| trkAb | phase | 2 | 100 µm (90) | 0 µm (0) | 100 µm | 15.1 fF | 14.0 fF | 1.08 |
| trkA_e | phase | 2 | 91 µm (81) | 0 µm (0) | 91 µm | 13.7 fF | 15.6 fF | 0.88 |
| trkA_eb | phase | 2 | 48 µm (38) | 0 µm (0) | 48 µm | 7.1 fF | 6.5 fF | 1.08 |
| hldA | phase | 2 | 54 µm (44) | 0 µm (0) | 54 µm | 8.0 fF | 10.8 fF | 0.74 |
| hldAb | phase | 2 | 93 µm (83) | 0 µm (0) | 93 µm | 14.0 fF | 15.4 fF | 0.91 |
| hldA_l | phase | 2 | 97 µm (87) | 0 µm (0) | 97 µm | 14.7 fF | 15.3 fF | 0.96 |
| hldA_lb | phase | 2 | 103 µm (93) | 0 µm (0) | 103 µm | 15.6 fF | 7.8 fF | 2.00 |
| trkB | phase | 2 | 101 µm (91) | 0 µm (0) | 101 µm | 15.3 fF | 14.0 fF | 1.09 |
| trkBb | phase | 2 | 102 µm (92) | 0 µm (0) | 102 µm | 15.4 fF | 6.8 fF | 2.27 |
| trkB_e | phase | 2 | 92 µm (82) | 0 µm (0) | 92 µm | 13.9 fF | 9.2 fF | 1.51 |
| trkB_eb | phase | 2 | 47 µm (37) | 0 µm (0) | 47 µm | 6.9 fF | 15.1 fF | 0.46 |
| hldB | phase | 2 | 53 µm (43) | 0 µm (0) | 53 µm | 7.8 fF | 10.2 fF | 0.77 |
| hldBb | phase | 2 | 94 µm (84) | 0 µm (0) | 94 µm | 14.2 fF | 6.9 fF | 2.06 |
| hldB_l | phase | 2 | 45 µm (35) | 0 µm (0) | 45 µm | 6.6 fF | 9.9 fF | 0.67 |
| hldB_lb | phase | 2 | 39 µm (29) | 0 µm (0) | 39 µm | 5.7 fF | 15.4 fF | 0.37 |
| p1 | cmfb | 7 | 375 µm (48) | 208 µm (0) | 582 µm | 67.6 fF | 86.6 fF | 0.78 |
| p1b | cmfb | 7 | 404 µm (77) | 229 µm (0) | 632 µm | 74.6 fF | 84.8 fF | 0.88 |
| p2 | cmfb | 7 | 374 µm (47) | 207 µm (0) | 580 µm | 67.4 fF | 84.1 fF | 0.80 |
| p2b | cmfb | 7 | 405 µm (78) | 228 µm (0) | 632 µm | 74.7 fF | 86.0 fF | 0.87 |
| en_hv | enable | 8 | 377 µm (50) | 239 µm (0) | 615 µm | 71.6 fF | 84.0 fF | 0.85 |
| rst_hv | enable | 6 | 316 µm (0) | 202 µm (0) | 519 µm | 58.4 fF | 68.1 fF | 0.86 |
| rst_hvb | enable | 6 | 316 µm (0) | 204 µm (0) | 521 µm | 58.6 fF | 68.3 fF | 0.86 |
| u1p | loop | 2 | 10 µm (0) | 0 µm (0) | 10 µm | 1.1 fF | 1.1 fF | 0.98 |
| u1n | loop | 2 | 10 µm (0) | 0 µm (0) | 10 µm | 1.1 fF | 1.1 fF | 0.98 |
| u2p | loop | 2 | 79 µm (59) | 0 µm (0) | 79 µm | 11.4 fF | 3.0 fF | 3.80 |
| u2n | loop | 2 | 84 µm (64) | 0 µm (0) | 84 µm | 12.2 fF | 45.4 fF | 0.27 |
| ytp | loop | 4 | 237 µm (0) | 12 µm (0) | 250 µm | 27.1 fF | 28.2 fF | 0.96 |
| ytn | loop | 4 | 345 µm (0) | 12 µm (0) | 358 µm | 38.8 fF | 39.5 fF | 0.98 |
| vcm | bias | 7 | 396 µm (69) | 195 µm (0) | 591 µm | 69.4 fF | 55.4 fF | 1.25 |
| ibn_i1 | bias | 4 | 316 µm (0) | 29 µm (0) | 345 µm | 37.6 fF | 3.0 fF | 12.55 |
| ibn_i2 | bias | 4 | 179 µm (0) | 33 µm (0) | 212 µm | 23.2 fF | 3.0 fF | 7.75 |
| ibn_sh | bias | 2 | 81 µm (71) | 54 µm (0) | 135 µm | 18.6 fF | 20.5 fF | 0.91 |
| INP | pin | 2 | 10 µm (0) | 0 µm (0) | 10 µm | 1.1 fF | 1.1 fF | 0.98 |
| INN | pin | 2 | 10 µm (0) | 0 µm (0) | 10 µm | 1.1 fF | 1.1 fF | 0.98 |
| OUTP | pin | 3 | 369 µm (0) | 11 µm (1) | 380 µm | 41.3 fF | 27.7 fF | 1.49 |
| OUTN | pin | 3 | 252 µm (0) | 15 µm (1) | 267 µm | 29.1 fF | 14.2 fF | 2.05 |
| int_rst | digital | 2 | 0 µm (0) | 10 µm (0) | 10 µm | 1.2 fF | 1.2 fF | 1.00 |
| bias_ok | digital | 2 | 69 µm (0) | 0 µm (0) | 69 µm | 7.4 fF | 44.6 fF | 0.17 |

## What the loads mean for the blocks

The S/H phase nets are now straight Metal3 runs from clkgen's driver column to each spine, with
no vertical leg. Their load is set by how far the spine lies from sah's right edge: 13.7 to
15.6 fF for the eight spines on the left half of the switch rows and 5.7 to 8.0 fF for the eight
on the right half. The previous loads (5.7 to 19.3 fF with the re-laid sah and the old
floorplan) came with vertical legs of up to 56 µm, because clkgen's pins sat in a 32 µm bus at
its bottom edge while the rearranged switch rows spread over 103 µm.

All sixteen final phase drivers now have one size, nmos 0.5/0.6 µm and pmos 1.2/0.5 µm (the
en_hv-gated hold complements hldAb and hldBb take a stacked nmos of twice the width). A net with
less switch gate or wire than trkA carries a cap_cmim trim of 5 to 22 fF, so every phase edge
lies between 0.6 and 0.75 ns at typ. The trims are in `cells/clkgen.spice` beside the drivers'
sizes.

The CMFB phases, en_hv and the reset lines are 13 to 22% lighter (58 to 75 fF), because the
channel from clkgen to the OTAs is shorter. In the loop, u2n now runs straight from int2 to sah's
centre like u2p (12.2 against 11.4 fF, where they differed by 42 fF before). ytn still returns
from sah's bottom right corner (39 fF against 27 fF on ytp). The bias lines to the integrators'
OTAs grow from 3 fF to 23 and 38 fF, because the bias core now sits at the right end of the row.
They carry DC currents and only slow the start-up a little. vcm grows to 69 fF (beside its
5 pF), OUTP and OUTN to 41 and 29 fF, because they run the channel to the right edge, and
bias_ok drops to 7 fF.

## Edges at these loads

The rows of clkgen and sah_edges, run as `signoff sim signoff/selaaf.toml BENCH --corner C -j 1`
with the extracted sah. "db28c18" is the previous floorplan with the previous sah, and "this
revision" has the loads above, the one driver size and the trims.

| row | limit | db28c18 typ / slow / fast | this revision typ / slow / fast |
|---|---|---|---|
| clk_sample_delay | ≤ 19 ns | 6.35 / 7.49 / 5.96 | 6.29 / 7.54 / 5.81 |
| clk_top_plate_first | ≥ 1 ns | 1.421 / 1.391 / 1.428 | 1.433 / 1.420 / 1.428 |
| clk_late_copy | ≥ 1 ns | 1.529 / 1.497 / 1.530 | 1.542 / 1.537 / 1.522 |
| clk_break_before_make | ≥ 1 ns | 2.339 / 2.295 / 2.335 | 2.315 / 2.376 / 2.224 |
| clk_track_hold_nonoverlap | ≥ 1 ns | 2.096 / 2.066 / 2.094 | 2.163 / 2.231 / 2.082 |
| clk_cmfb_clear | ≥ 50 ns | 186.9 / 185.3 / 187.5 | 187.1 / 185.6 / 187.7 |
| clk_sh_edge_fastest | ≥ 0.5 ns | 0.599 / 0.565 / 0.578 | 0.618 / 0.581 / 0.575 |
| clk_sh_edge_slowest | ≤ 1 ns | 0.733 / 0.806 / 0.801 | 0.723 / 0.812 / 0.734 |
| clk_quiet_when_off | 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| clk_current | ≤ 40 µA | 9.58 / 8.53 / 10.79 | 10.07 / 9.02 / 11.26 |
| sah_kick_area_pos | ±0.02 % | −0.0156 / −0.0146 / −0.0167 % | −0.0161 / −0.0160 / −0.0158 % |
| sah_kick_area_neg | ±0.02 % | −0.0133 / −0.0126 / −0.0140 % | −0.0153 / −0.0153 / −0.0147 % |

The clkgen bench also prints each phase net's 10-90% rise and fall, so you can see which driver
sets the row. The slowest edge at slow is trkA_e's rise (0.812 ns), and the fastest at fast is
hldB_lb's rise (0.575 ns). The CMFB phases switch in 0.69 to 0.83 ns at the three corners.

sah_edges also prints the feedthrough of a u2 step inside a hold. A hold drifts by about 1e-4 of
FS over the same window without any step, so the bench reads the drift of that window in the
steady hold of the same set two samples earlier and subtracts it. `feed_frac` and `feed_db` are
the step's own share, and `feed_raw_frac` is the reading before the drift is taken out.

| figure | typ | slow | fast |
|---|---|---|---|
| feed_raw_frac | +5.89e-5 | +9.98e-5 | +1.38e-5 |
| feed_frac | −5.09e-5 | −4.59e-5 | −5.70e-5 |
| feed_db | −85.9 dB | −86.8 dB | −84.9 dB |

If a later floorplan moves clkgen away from sah's switch rows, rerun `design/floorplan.py` and
clkgen at the three corners. The window of 0.5 to 1 ns leaves little room, and the edges move by
about 0.015 ns per fF of load at typ.
