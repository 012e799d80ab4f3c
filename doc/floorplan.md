# selaaf floorplan and wire loads

The macro is one row of blocks at the height of the drawn sample-and-hold core. The signal runs
from left to right: the inputs enter int1 on the left edge, int1 feeds int2, int2 feeds sah, and
the outputs leave towards the ADC on the right edge. clkgen sits to the right of sah, beside its
switch rows, so the sixteen S/H phase nets are short. The bias block lies under the two
integrators, next to their OTAs, and the sequencer lies under clkgen. The digital pins face the
core on the top edge.

![floorplan](plots/floorplan.png)

`design/floorplan.py` holds the outlines, the pins and the routes as data. It prints the tables
below and draws the picture (`python3 design/floorplan.py --before b3b2280 --plot
doc/plots/floorplan.png`, with the venv of `make setup` and `build/layout/sah.gds` from `make
layout`). Both the tables and the picture are its output. Without `--before`, the script compares
its loads with the ones in `cells/selaaf.spice`, so you can check that the cell is up to date.

## Pins

| edge | pins | reason |
|---|---|---|
| left | INP, INN | at int1's input resistor heads |
| right | OUTP, OUTN | towards the ADC, below clkgen |
| top | DVDD, CLK, EN, READY | the core side, above clkgen and the sequencer |
| bottom | AVDD, VSS | under the bias block |

## Blocks and how their sizes are set

sah is measured on `build/layout/sah.gds` with KLayout: its outline and its ports (the M4 spines
and the track labels of the drawn core). Its ports are inside the block. The p side of the loop
(inp, ytp) is on its left edge and the n side (inn, ytn) on its right edge, and the switch rows
with the sixteen phase spines lie in the centre band, 140 to 181 µm below its top.

The other blocks are estimates from their devices in `cells/*.spice`. Each device counts with the
outline that the kit's generators draw, fitted to the drawn sah's own cells: a MOS of ng fingers
is (ng·l + 0.38·(ng − 1) + 2.24) × (w/ng + 2.08) µm (nmos, 2.94 and 2.78 for pmos), an rppd is
(w + 1.48) × (l + 2.34) µm and a cap_cmim is (w + 1.2) × (l + 1.2) µm. The fit reproduces the
drawn sah's MOS outlines to the µm². Transistor outlines are divided by 0.267, which is the drawn
sah's sum of outlines over its area. rppd and cap_cmim outlines are divided by 0.85, because
they abut in arrays.

The integrators are as tall as sah because their 388 µm rppd segments stand upright. Each
resistor string of four segments starts and ends at the bottom, next to the OTA, so the summing
nodes stay short. The loop resistors of int1 and int2 have 24 730 µm² of body and the
integrating capacitors 13 500 µm² (the table's rppd column also holds the OTAs' common-mode and
zero resistors). The bias block must be at least 62 µm tall for its 5 pF cap_cmim (58.9 µm
outline).

Note that the macro is larger than the 200 000 µm² of the plan. The measured 0.267 of the drawn
sah is sparser than hand placement would be, and the wire lengths barely depend on it: the phase
routes are set by sah's drawn ports and the loop routes by the 392 µm row height.

### Block sizes

| block | MOS w·l | rppd w·(l + heads) | cap_cmim w·l | MOS outlines | passive outlines | size (µm) | area (µm²) |
|---|---|---|---|---|---|---|---|
| bias | 1201 | 1344 | 3525 | 2336 | 7034 | 290.7 × 62.0 | 18024 |
| int1 | 1616 | 14028 | 11850 | 3144 | 40291 | 151.0 × 391.9 | 59186 |
| int2 | 1616 | 14059 | 4851 | 3144 | 33195 | 129.7 × 391.9 | 50838 |
| sah, drawn | | | | 12653 (all) | | 121.0 × 391.9 | 47425 |
| clkgen | 158 | 0 | 22 | 2914 | 41 | 67.4 × 162.7 | 10971 |
| seq, estimate | | | | | | 48.0 × 52.1 | 2500 |
| macro | | | | | | 529.1 × 508.9 | 269296 |

MOS outlines / 0.267 (the drawn sah's outlines over its area), rppd and cap_cmim outlines / 0.85. Blocks fill 70% of the macro.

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

Each net is a rectilinear spanning tree over its pins and the channel corners of its route; each edge takes the L shape of lower capacitance. The last two columns compare with the estimate of the previous commit.

| net | kind | pins and corners | M3 (over sah) | M2 (over sah) | length | wire load | at b3b2280 | ratio |
|---|---|---|---|---|---|---|---|---|
| trkA | phase | 2 | 52 µm (42) | 5 µm (0) | 57 µm | 8.2 fF | 20.0 fF | 0.41 |
| trkAb | phase | 2 | 91 µm (81) | 3 µm (0) | 94 µm | 14.0 fF | 20.0 fF | 0.70 |
| trkA_e | phase | 2 | 90 µm (80) | 18 µm (0) | 108 µm | 15.6 fF | 20.0 fF | 0.78 |
| trkA_eb | phase | 2 | 42 µm (32) | 4 µm (0) | 46 µm | 6.5 fF | 20.0 fF | 0.32 |
| hldA | phase | 2 | 56 µm (46) | 21 µm (0) | 77 µm | 10.8 fF | 20.0 fF | 0.54 |
| hldAb | phase | 2 | 96 µm (86) | 8 µm (0) | 104 µm | 15.4 fF | 20.0 fF | 0.77 |
| hldA_l | phase | 2 | 86 µm (76) | 20 µm (0) | 106 µm | 15.3 fF | 20.0 fF | 0.77 |
| hldA_lb | phase | 2 | 46 µm (36) | 9 µm (0) | 55 µm | 7.8 fF | 20.0 fF | 0.39 |
| trkB | phase | 2 | 92 µm (82) | 1 µm (0) | 93 µm | 14.0 fF | 20.0 fF | 0.70 |
| trkBb | phase | 2 | 47 µm (37) | 0 µm (0) | 47 µm | 6.8 fF | 20.0 fF | 0.34 |
| trkB_e | phase | 2 | 48 µm (38) | 18 µm (0) | 66 µm | 9.2 fF | 20.0 fF | 0.46 |
| trkB_eb | phase | 2 | 100 µm (90) | 0 µm (0) | 100 µm | 15.1 fF | 20.0 fF | 0.76 |
| hldB | phase | 2 | 54 µm (44) | 19 µm (0) | 73 µm | 10.2 fF | 20.0 fF | 0.51 |
| hldBb | phase | 2 | 43 µm (33) | 6 µm (0) | 49 µm | 6.9 fF | 20.0 fF | 0.35 |
| hldB_l | phase | 2 | 53 µm (43) | 18 µm (0) | 71 µm | 9.9 fF | 20.0 fF | 0.50 |
| hldB_lb | phase | 2 | 97 µm (87) | 7 µm (0) | 104 µm | 15.4 fF | 20.0 fF | 0.77 |
| p1 | cmfb | 7 | 410 µm (71) | 326 µm (0) | 735 µm | 86.6 fF | 30.0 fF | 2.89 |
| p1b | cmfb | 7 | 416 µm (73) | 305 µm (0) | 720 µm | 84.8 fF | 30.0 fF | 2.83 |
| p2 | cmfb | 7 | 396 µm (49) | 326 µm (0) | 722 µm | 84.1 fF | 30.0 fF | 2.80 |
| p2b | cmfb | 7 | 425 µm (74) | 305 µm (0) | 730 µm | 86.0 fF | 30.0 fF | 2.87 |
| en_hv | enable | 8 | 424 µm (69) | 292 µm (0) | 716 µm | 84.0 fF | 30.0 fF | 2.80 |
| rst_hv | enable | 6 | 335 µm (0) | 267 µm (0) | 602 µm | 68.1 fF | 20.0 fF | 3.40 |
| rst_hvb | enable | 6 | 337 µm (0) | 267 µm (0) | 604 µm | 68.3 fF | 20.0 fF | 3.42 |
| u1p | loop | 2 | 10 µm (0) | 0 µm (0) | 10 µm | 1.1 fF | 15.0 fF | 0.07 |
| u1n | loop | 2 | 10 µm (0) | 0 µm (0) | 10 µm | 1.1 fF | 15.0 fF | 0.07 |
| u2p | loop | 2 | 25 µm (5) | 0 µm (0) | 25 µm | 3.0 fF | 15.0 fF | 0.20 |
| u2n | loop | 5 | 156 µm (5) | 236 µm (0) | 392 µm | 45.4 fF | 15.0 fF | 3.02 |
| ytp | loop | 4 | 247 µm (0) | 12 µm (0) | 259 µm | 28.2 fF | 30.0 fF | 0.94 |
| ytn | loop | 4 | 352 µm (0) | 12 µm (0) | 365 µm | 39.5 fF | 30.0 fF | 1.32 |
| vcm | bias | 8 | 255 µm (65) | 207 µm (0) | 462 µm | 55.4 fF | 40.0 fF | 1.39 |
| ibn_i1 | bias | 2 | 0 µm (0) | 25 µm (0) | 25 µm | 3.0 fF | 15.0 fF | 0.20 |
| ibn_i2 | bias | 2 | 0 µm (0) | 25 µm (0) | 25 µm | 3.0 fF | 15.0 fF | 0.20 |
| ibn_sh | bias | 4 | 66 µm (54) | 91 µm (0) | 157 µm | 20.5 fF | 15.0 fF | 1.37 |
| INP | pin | 2 | 10 µm (0) | 0 µm (0) | 10 µm | 1.1 fF | none |  |
| INN | pin | 2 | 10 µm (0) | 0 µm (0) | 10 µm | 1.1 fF | none |  |
| OUTP | pin | 5 | 205 µm (0) | 46 µm (1) | 251 µm | 27.7 fF | none |  |
| OUTN | pin | 5 | 99 µm (3) | 28 µm (1) | 127 µm | 14.2 fF | none |  |
| int_rst | digital | 2 | 0 µm (0) | 10 µm (0) | 10 µm | 1.2 fF | 10.0 fF | 0.12 |
| bias_ok | digital | 4 | 194 µm (0) | 197 µm (0) | 392 µm | 44.6 fF | 10.0 fF | 4.46 |

## What the loads mean for the blocks

The S/H phase nets are lighter than the first estimate: 6.5 to 15.6 fF against 20 fF. clkgen's
driver column faces sah's switch rows across a 10 µm channel, and each route ends on its spine
after 46 to 108 µm, most of it over sah. Nine of the sixteen phases then switched in 0.33 to
0.5 ns, under their 0.5 ns row. clkgen's drivers on those nets now have longer channels, and the
two late complements hldA_lb and hldB_lb carry a small cap_cmim each (21 and 13.5 fF), so every
phase edge lies between 0.57 and 0.81 ns at the three corners.

The CMFB phases, en_hv and the reset lines are 2.6 to 3.4 times heavier than the estimate
(68 to 87 fF). They run from clkgen's bottom edge down to the channel under the core row and
then to both OTAs at the integrators' bottom, with a branch into sah. The CMFB drivers are
therefore 2.2 to 2.4 times wider, which keeps p1, p1b, p2 and p2b at 0.78 to 1.0 ns. en_hv and
the reset lines are left as they were, because they change only with EN and at the end of the
reset. Their slowest edge is 1.6 ns.

In the loop, u1 and u2p are nearly free of wire (1 to 3 fF), because the integrators abut and
int2's output faces sah's inp port. The n side pays for sah's mirrored ports: u2n runs under
sah to its right edge (45 fF, three times the estimate) and ytn returns from sah's bottom right
corner (40 fF against 28 fF on ytp). vcm grows to 55 fF and bias_ok to 45 fF. Note that u2n
and u2p now differ by 42 fF, which is 1.7% of C2, and ytn and ytp by 11 fF.

## Edges at these loads

The rows of clkgen and sah_edges, run as `signoff sim signoff/selaaf.toml BENCH --corner C -j 1`
with the extracted sah. "Estimate" is the previous commit (b3b2280, 20 fF per phase net), "loads
only" has the floorplan's loads with the old drivers, and "mended" is this revision.

| row | limit | estimate typ / slow / fast | loads only typ / slow / fast | mended typ / slow / fast |
|---|---|---|---|---|
| clk_sample_delay | ≤ 19 ns | 6.24 / 7.44 / 5.80 | 5.96 / 7.13 / 5.53 | 6.35 / 7.49 / 5.96 |
| clk_top_plate_first | ≥ 1 ns | 1.464 / 1.443 / 1.463 | 1.339 / 1.314 / 1.344 | 1.421 / 1.391 / 1.428 |
| clk_late_copy | ≥ 1 ns | 1.595 / 1.586 / 1.580 | 1.477 / 1.453 / 1.474 | 1.529 / 1.497 / 1.530 |
| clk_break_before_make | ≥ 1 ns | 2.291 / 2.323 / 2.234 | 2.018 / 2.034 / 1.977 | 2.339 / 2.295 / 2.335 |
| clk_track_hold_nonoverlap | ≥ 1 ns | 2.123 / 2.168 / 2.066 | 1.866 / 1.893 / 1.825 | 2.096 / 2.066 / 2.094 |
| clk_cmfb_clear | ≥ 50 ns | 187.2 / 185.6 / 187.8 | 184.8 / 183.0 / 185.6 | 186.9 / 185.3 / 187.5 |
| clk_sh_edge_fastest | ≥ 0.5 ns | 0.576 / 0.531 / 0.547 | **0.339 / 0.331 / 0.342** | 0.599 / 0.565 / 0.578 |
| clk_sh_edge_slowest | ≤ 1 ns | 0.782 / 0.812 / 0.839 | 0.708 / 0.727 / 0.762 | 0.733 / 0.806 / 0.801 |
| clk_quiet_when_off | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| clk_current | ≤ 40 µA | 9.06 / 8.06 / 10.22 | 9.20 / 8.18 / 10.38 | 9.58 / 8.53 / 10.79 |
| sah_kick_area_pos | ±0.02 % | −0.0159 / −0.0144 / −0.0167 % | not run | −0.0156 / −0.0146 / −0.0167 % |
| sah_kick_area_neg | ±0.02 % | −0.0137 / −0.0124 / −0.0142 % | not run | −0.0133 / −0.0126 / −0.0140 % |

The clkgen bench also prints each phase net's 10-90% rise and fall, so you can see which driver
sets the row. If a later floorplan moves clkgen away from sah's switch rows, rerun
`design/floorplan.py` and clkgen at the three corners, because the window of 0.5 to 1 ns leaves
little room: the mended edges move by about 10% for a 25% change in wire.
