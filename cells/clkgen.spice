* clkgen -- level shifters, divide-by-two set select and non-overlapping phases for the S/H
* Used by: selaaf (top).  Supplies: DVDD 1.08-1.32 V (input gating), AVDD 3.0-3.6 V.
* Schematic figures, bench clkgen (typ / slow / fast), loads 70 fF per line: d (CLK rising to the
*   tracking set's trk falling) 4.9 / 6.1 / 4.5 ns; trk_e falls 2.0 / 1.9 / 2.0 ns before trk;
*   old hld falling to new hld rising 2.7 / 2.8 / 2.7 ns; least trk-to-hld non-overlap 0.61 /
*   0.69 / 0.54 ns; p1/p2 non-overlap 1.8 ns; AVDD 11.6 / 10.1 / 13.4 uA at 2.56 MHz; no AVDD edge
*   while EN is low with CLK running; off 11 / 5 / 22 nA (an upper bound: it includes settling
*   after the bench's 0.1 us supply ramp).
* Per CLK rising edge: the tracking set's trk_e falls, trk follows through a two-inverter delay
* taken from the trk_e output; the holding set's hld falls; the tracking set's hld rises only
* once its own trk and the other set's hld are low (NOR3 on the output nets); after its hld has
* fallen, the released set's trk_e and trk rise.  So trk/hld of a set never overlap and the
* old hold breaks before the new one makes, by construction over corners.
* Set select: q (toggle flip-flop) = 1 -> set A holds; r = q one period late, and set B holds
* when q = 0 and r = 1, so after reset (en_hv low: q = r = 0) nothing holds, both sets track,
* the first edge makes A sample and B keeps tracking; no glitch as q and r change together.
* Off (en_hv low): CLK and int_rst are gated with EN on DVDD before their level shifters (a
* shifter with in high draws its ~0.3 uA pull-up current), the clock is gated again with en_hv on
* AVDD and both flip-flops are held reset: nothing on AVDD toggles; outputs rest at
* trk = trk_e = 1, hld = 0, p1 = 1, p2 = 0.  DVDD absent: the shifters read 0 (lvlshift), same.
* rst_hv = int_rst AND EN, so it reads 0 while EN is low; the integrators reset on en_hv low then.
* ngspice: with stdcell buffers driving clk/en, the DC operating point of this cell does not
* converge (gmin and source stepping fail); decks ramp AVDD and DVDD up from 0 instead.
.subckt clkgen AVDD DVDD VSS clk en int_rst en_hv rst_hv rst_hvb p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb trkB trkBb trkB_e trkB_eb hldB hldBb
* ---- DVDD side: clk_g = clk AND en, rst_g = int_rst AND en (hv devices at 1.08 V: the NAND's
* series NMOS 1 um, PMOS 2 um for ~1 ns edges at slow/-40 C)
XMD1 ckg_n clk xd1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD2 xd1 en VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD3 ckg_n clk DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD4 ckg_n en DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD5 clk_g ckg_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD6 clk_g ckg_n DVDD DVDD sg13_hv_pmos w=3u l=0.4u ng=1
XMD7 rsg_n int_rst xd2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD8 xd2 en VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD9 rsg_n int_rst DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD10 rsg_n en DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD11 rst_g rsg_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD12 rst_g rsg_n DVDD DVDD sg13_hv_pmos w=3u l=0.4u ng=1
* ---- level shifters (en_hvb serves as the flip-flops' active-high reset)
XLCK AVDD DVDD VSS clk_g clk_hv clk_hvb lvlshift
XLEN AVDD DVDD VSS en en_hv en_hvb lvlshift
XLRS AVDD DVDD VSS rst_g rst_hv rst_hvb lvlshift
* ---- AVDD clock gated again by en_hv: cb = NAND(clk_hv, en_hv), c = NOT cb (logic, minimum)
XMC1 cb clk_hv xc1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC2 xc1 en_hv VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC3 cb clk_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMC4 cb en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMC5 c cb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC6 c cb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* ---- toggle flip-flop q (master-slave, transmission gates, NOR reset by en_hvb); d = qb
XMQ1 qm1 cb qb VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ2 qm1 c qb AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ3 qm2 qm1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ4 qm2 en_hvb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ5 xq1 qm1 AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ6 qm2 en_hvb xq1 AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ7 qm1f qm2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ8 qm1f qm2 AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ9 qm1 c qm1f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ10 qm1 cb qm1f AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ11 qs1 c qm2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ12 qs1 cb qm2 AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ13 q qs1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ14 q en_hvb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ15 xq2 qs1 AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ16 q en_hvb xq2 AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ17 qs1f q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ18 qs1f q AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ19 qs1 cb qs1f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ20 qs1 c qs1f AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMQ21 qb q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQ22 qb q AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* ---- flip-flop r = q one period late (same cell as above, d = q)
XMR1 rm1 cb q VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR2 rm1 c q AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR3 rm2 rm1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR4 rm2 en_hvb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR5 xr1 rm1 AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR6 rm2 en_hvb xr1 AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR7 rm1f rm2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR8 rm1f rm2 AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR9 rm1 c rm1f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR10 rm1 cb rm1f AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR11 rs1 c rm2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR12 rs1 cb rm2 AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR13 r rs1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR14 r en_hvb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR15 xr2 rs1 AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR16 r en_hvb xr2 AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR17 rs1f r VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR18 rs1f r AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR19 rs1 cb rs1f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR20 rs1 c rs1f AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* ---- hold targets: set A holds on q (its complement is qb); set B on hb = qb AND r (hbb = NOT hb)
XMH1 hbb qb xh1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMH2 xh1 r VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMH3 hbb qb AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMH4 hbb r AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMH5 hb hbb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMH6 hb hbb AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* ---- set A: trkA_e_i = NOR(q, hldA); trkA_i = trkA_e delayed; hldA_i = NOR3(qb, trkA, hldB)
XMA1 trkA_e_i q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2 trkA_e_i hldA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA3 xa1 q AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMA4 trkA_e_i hldA xa1 AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* early-to-late delay: two inverters at l = 2 um (>= 1 ns at fast/85 C)
XMA5 dA1 trkA_e VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMA6 dA1 trkA_e AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1
XMA7 trkA_i dA1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMA8 trkA_i dA1 AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1
XMA9 hldA_i qb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA10 hldA_i trkA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA11 hldA_i hldB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA12 xa2 qb AVDD AVDD sg13_hv_pmos w=3u l=0.4u ng=1
XMA13 xa3 trkA xa2 AVDD sg13_hv_pmos w=3u l=0.4u ng=1
XMA14 hldA_i hldB xa3 AVDD sg13_hv_pmos w=3u l=0.4u ng=1
* ---- set B: the same with hb/hbb and hldA
XMB1 trkB_e_i hb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2 trkB_e_i hldB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB3 xb1 hb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMB4 trkB_e_i hldB xb1 AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMB5 dB1 trkB_e VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMB6 dB1 trkB_e AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1
XMB7 trkB_i dB1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMB8 trkB_i dB1 AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1
XMB9 hldB_i hbb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB10 hldB_i trkB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB11 hldB_i hldA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB12 xb2 hbb AVDD AVDD sg13_hv_pmos w=3u l=0.4u ng=1
XMB13 xb3 trkB xb2 AVDD sg13_hv_pmos w=3u l=0.4u ng=1
XMB14 hldB_i hldA xb3 AVDD sg13_hv_pmos w=3u l=0.4u ng=1
* ---- CMFB phases: p1_i = NOR(c, p2 delayed), p2_i = NOR(cb, p1 delayed); p1 while CLK low
XMP1 p1_i c VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP2 p1_i p2d VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP3 xp1 c AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP4 p1_i p2d xp1 AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP5 p2_i cb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP6 p2_i p1d VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP7 xp2 cb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP8 p2_i p1d xp2 AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* non-overlap delays: two inverters at l = 2 um from each phase output
XMP9 dp11 p1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMP10 dp11 p1 AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1
XMP11 p1d dp11 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMP12 p1d dp11 AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1
XMP13 dp21 p2 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMP14 dp21 p2 AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1
XMP15 p2d dp21 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMP16 p2d dp21 AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1
* ---- output drivers: x_b = NOT x_i, x = NOT x_b; 2 um / 4 um for ~0.5 ns edges into 60-80 fF
XOA1 trkA_eb trkA_e_i VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOA2 trkA_eb trkA_e_i AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOA3 trkA_e trkA_eb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOA4 trkA_e trkA_eb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOA5 trkAb trkA_i VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOA6 trkAb trkA_i AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOA7 trkA trkAb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOA8 trkA trkAb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOA9 hldAb hldA_i VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOA10 hldAb hldA_i AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOA11 hldA hldAb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOA12 hldA hldAb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOB1 trkB_eb trkB_e_i VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOB2 trkB_eb trkB_e_i AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOB3 trkB_e trkB_eb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOB4 trkB_e trkB_eb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOB5 trkBb trkB_i VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOB6 trkBb trkB_i AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOB7 trkB trkBb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOB8 trkB trkBb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOB9 hldBb hldB_i VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOB10 hldBb hldB_i AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOB11 hldB hldBb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOB12 hldB hldBb AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOP1 p1b p1_i VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOP2 p1b p1_i AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOP3 p1 p1b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOP4 p1 p1b AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOP5 p2b p2_i VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOP6 p2b p2_i AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XOP7 p2 p2b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XOP8 p2 p2b AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
* wire loads (estimated, dropped once the cell is drawn)
Cw_clk_hv clk_hv VSS 5f
Cw_c c VSS 5f
Cw_cb cb VSS 5f
Cw_q q VSS 5f
Cw_qb qb VSS 5f
.ends clkgen
