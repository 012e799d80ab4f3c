* clkgen -- level shifters, set select and phases for the S/H and the CMFB
.subckt clkgen AVDD DVDD VSS clk en int_rst en_hv rst_hv rst_hvb p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb

* clock and reset gated with EN on DVDD
* Gate before the shifters, because a shifter with its input high draws its pull-up current.
XMgc1 clk_gn clk xgc VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMgc2 xgc en VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMgc3 clk_gn clk DVDD DVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMgc4 clk_gn en DVDD DVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMgc5 clk_g clk_gn VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMgc6 clk_g clk_gn DVDD DVDD sg13_hv_pmos w=2.2u l=0.4u ng=1
* int_rst gate: the clock gate's sizes (about 0.5 ns edges at DVDD 1.08 V, slow)
XMgr1 rst_gn int_rst xgr VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMgr2 xgr en VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMgr3 rst_gn int_rst DVDD DVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMgr4 rst_gn en DVDD DVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMgr5 rst_g rst_gn VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMgr6 rst_g rst_gn DVDD DVDD sg13_hv_pmos w=2.2u l=0.4u ng=1

* level shifters
XLCK AVDD DVDD VSS clk_g clk_hv clk_hvb lvlshift
XLEN AVDD DVDD VSS en en_ls en_lsb lvlshift
XLRS AVDD DVDD VSS rst_g rst_ls rst_lsb lvlshift

* enable and reset buffers
* en_hv drives about 50 fF of gates in five blocks plus 72 fF of wire; it moves only with EN
XMen1 en_hv en_lsb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMen2 en_hv en_lsb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMen3 en_hvb en_ls VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMen4 en_hvb en_ls AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
* rst_hv/rst_hvb drive the reset gates of int1 and int2 and 59 fF of wire: small, they move
* only at the end of the reset
XMrs1 rst_hv rst_lsb VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMrs2 rst_hv rst_lsb AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XMrs3 rst_hvb rst_ls VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMrs4 rst_hvb rst_ls AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* clock gated again with en_hv: cb = NAND(clk_hv, en_hv), c = NOR(clk_hvb, en_hvb)
* gates sized for 0.3-1 ns edges into both flip-flops' clock inputs
XMcb1 cb clk_hv xcb VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMcb2 xcb en_hv VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMcb3 cb clk_hv AVDD AVDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMcb4 cb en_hv AVDD AVDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMc1 c clk_hvb VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMc2 c en_hvb VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMc3 xc clk_hvb AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1
XMc4 c en_hvb xc AVDD sg13_hv_pmos w=2u l=0.5u ng=1

* flip-flop q on CLK rising, d = qb (divide by two)
* Keep the keepers weak (l = 2-2.5 um), so a flip-flop's input wins against them at once.
* Reset both latches to a consistent 0 (NAND in the master, NOR in the slave), so releasing EN
* changes no output until a clock edge.
XMq1 qm cb qb VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMq2 qm c qb AVDD sg13_hv_pmos w=0.8u l=0.6u ng=1
XMq3 qmn qm xq1 VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMq4 xq1 en_hv VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMq5 qmn qm AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMq6 qmn en_hv AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMq7 qmf qmn VSS VSS sg13_hv_nmos w=0.3u l=2.5u ng=1
XMq8 qmf qmn AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1
XMq9 qm c qmf VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMq10 qm cb qmf AVDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XMq11 qs c qmn VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMq12 qs cb qmn AVDD sg13_hv_pmos w=0.8u l=0.6u ng=1
XMq13 qo qs VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMq14 qo en_hvb VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMq15 xq2 qs AVDD AVDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMq16 qo en_hvb xq2 AVDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMq17 qsf qo VSS VSS sg13_hv_nmos w=0.3u l=2.5u ng=1
XMq18 qsf qo AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1
XMq19 qs cb qsf VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMq20 qs c qsf AVDD sg13_hv_pmos w=0.3u l=0.4u ng=1
* q and qb buffered for their fan-out
XMq21 qb qo VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMq22 qb qo AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XMq23 q qb VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMq24 q qb AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* flip-flop r on CLK rising, d = q (q one period late)
XMr1 rm cb q VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMr2 rm c q AVDD sg13_hv_pmos w=0.8u l=0.6u ng=1
XMr3 rmn rm xr1 VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMr4 xr1 en_hv VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMr5 rmn rm AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMr6 rmn en_hv AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMr7 rmf rmn VSS VSS sg13_hv_nmos w=0.3u l=2.5u ng=1
XMr8 rmf rmn AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1
XMr9 rm c rmf VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMr10 rm cb rmf AVDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XMr11 rs c rmn VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMr12 rs cb rmn AVDD sg13_hv_pmos w=0.8u l=0.6u ng=1
XMr13 r rs VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMr14 r en_hvb VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMr15 xr2 rs AVDD AVDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMr16 r en_hvb xr2 AVDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMr17 rsf r VSS VSS sg13_hv_nmos w=0.3u l=2.5u ng=1
XMr18 rsf r AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1
XMr19 rs cb rsf VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMr20 rs c rsf AVDD sg13_hv_pmos w=0.3u l=0.4u ng=1

* flip-flop m on CLK falling, d = q (CMFB phase select)
XMm1 mm c q VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMm2 mm cb q AVDD sg13_hv_pmos w=0.8u l=0.6u ng=1
XMm3 mmn mm xm1 VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMm4 xm1 en_hv VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMm5 mmn mm AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMm6 mmn en_hv AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMm7 mmf mmn VSS VSS sg13_hv_nmos w=0.3u l=2.5u ng=1
XMm8 mmf mmn AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1
XMm9 mm cb mmf VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMm10 mm c mmf AVDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XMm11 ms cb mmn VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMm12 ms c mmn AVDD sg13_hv_pmos w=0.8u l=0.6u ng=1
XMm13 m ms VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMm14 m en_hvb VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMm15 xm2 ms AVDD AVDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMm16 m en_hvb xm2 AVDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMm17 msf m VSS VSS sg13_hv_nmos w=0.3u l=2.5u ng=1
XMm18 msf m AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1
XMm19 ms c msf VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMm20 ms cb msf AVDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XMm21 mb m VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMm22 mb m AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1

* set B holds on hb = qb AND r, so it holds only after it has sampled
XMhb1 hbb qb xhb VSS sg13_hv_nmos w=0.6u l=1u ng=1
XMhb2 xhb r VSS VSS sg13_hv_nmos w=0.6u l=1u ng=1
XMhb3 hbb qb AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMhb4 hbb r AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMhb5 hb hbb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMhb6 hb hbb AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1

* ==== set A ====
* top plate: trkA_e = NOR(q, hldA_l), so it makes only after the bottom plate has left yt
XMAe1 trkA_e_i q VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMAe2 trkA_e_i hldA_l VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMAe3 xAe q AVDD AVDD sg13_hv_pmos w=1.6u l=1u ng=1
XMAe4 trkA_e_i hldA_l xAe AVDD sg13_hv_pmos w=1.6u l=1u ng=1
* drivers: the one phase driver size, n 0.5/0.6 and p 1.2/0.5 (trims at the end)
XMAe5 trkA_eb trkA_e_i VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMAe6 trkA_eb trkA_e_i AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMAe7 trkA_e trkA_eb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMAe8 trkA_e trkA_eb AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* bottom plate: trkA = trkA_e through three long inverters (>= 1 ns at fast)
XMAt1 dtA1 trkA_e VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMAt2 dtA1 trkA_e AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMAt3 dtA2 dtA1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMAt4 dtA2 dtA1 AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMAt5 dtA3 dtA2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMAt6 dtA3 dtA2 AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
* drivers: the phase driver size into 12-15 um of switch gate and 15 fF of wire
XMAt7 trkA dtA3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMAt8 trkA dtA3 AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMAt9 trkAb trkA VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMAt10 trkAb trkA AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* hold: hldA = NOT(trkA OR hldB_l OR (qb AND trkBb)) AND en_hv
* Break only once set B has sampled (trkBb high), and make only after B's late copy has broken.
XMAh1 hldA_i trkA VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1
XMAh2 hldA_i hldB_l VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1
XMAh3 hldA_i qb xAh1 VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMAh4 xAh1 trkBb VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMAh5 xAh2 trkA AVDD AVDD sg13_hv_pmos w=1.6u l=0.6u ng=1
XMAh6 xAh3 hldB_l xAh2 AVDD sg13_hv_pmos w=1.6u l=0.6u ng=1
XMAh7 hldA_i qb xAh3 AVDD sg13_hv_pmos w=1.6u l=0.6u ng=1
XMAh8 hldA_i trkBb xAh3 AVDD sg13_hv_pmos w=1.6u l=0.6u ng=1
* hold drivers: the phase driver size, the stacked nmos twice as wide
XMAh9 hldAb hldA_i xAh4 VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMAh10 xAh4 en_hv VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMAh11 hldAb hldA_i AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMAh12 hldAb en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XMAh13 hldA hldAb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMAh14 hldA hldAb AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* late copy: hldA_l = hldA through three long inverters (>= 1 ns at fast and at sf cold)
XMAl1 dlA1 hldA VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1
XMAl2 dlA1 hldA AVDD AVDD sg13_hv_pmos w=0.8u l=1.2u ng=1
XMAl3 dlA2 dlA1 VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1
XMAl4 dlA2 dlA1 AVDD AVDD sg13_hv_pmos w=0.8u l=1.2u ng=1
XMAl5 dlA3 dlA2 VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1
XMAl6 dlA3 dlA2 AVDD AVDD sg13_hv_pmos w=0.8u l=1.2u ng=1
* drivers: 0.5-1 ns edges into about 30 fF
XMAl7 hldA_l dlA3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMAl8 hldA_l dlA3 AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMAl9 hldA_lb hldA_l VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMAl10 hldA_lb hldA_l AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* ==== set B ====
* top plate: trkB_e = NOR(hb, hldB_l)
XMBe1 trkB_e_i hb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMBe2 trkB_e_i hldB_l VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMBe3 xBe hb AVDD AVDD sg13_hv_pmos w=1.6u l=1u ng=1
XMBe4 trkB_e_i hldB_l xBe AVDD sg13_hv_pmos w=1.6u l=1u ng=1
* drivers: the phase driver size (trims at the end)
XMBe5 trkB_eb trkB_e_i VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMBe6 trkB_eb trkB_e_i AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMBe7 trkB_e trkB_eb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMBe8 trkB_e trkB_eb AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* bottom plate: trkB = trkB_e through three long inverters
XMBt1 dtB1 trkB_e VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMBt2 dtB1 trkB_e AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMBt3 dtB2 dtB1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMBt4 dtB2 dtB1 AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMBt5 dtB3 dtB2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMBt6 dtB3 dtB2 AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
* drivers: the phase driver size into 12-15 um of switch gate and 15 fF of wire
XMBt7 trkB dtB3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMBt8 trkB dtB3 AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMBt9 trkBb trkB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMBt10 trkBb trkB AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* hold: hldB = NOT(trkB OR hldA_l OR (hbb AND trkAb)) AND en_hv
XMBh1 hldB_i trkB VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1
XMBh2 hldB_i hldA_l VSS VSS sg13_hv_nmos w=0.3u l=1.5u ng=1
XMBh3 hldB_i hbb xBh1 VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMBh4 xBh1 trkAb VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMBh5 xBh2 trkB AVDD AVDD sg13_hv_pmos w=1.6u l=0.6u ng=1
XMBh6 xBh3 hldA_l xBh2 AVDD sg13_hv_pmos w=1.6u l=0.6u ng=1
XMBh7 hldB_i hbb xBh3 AVDD sg13_hv_pmos w=1.6u l=0.6u ng=1
XMBh8 hldB_i trkAb xBh3 AVDD sg13_hv_pmos w=1.6u l=0.6u ng=1
* hold drivers: the phase driver size, the stacked nmos twice as wide
XMBh9 hldBb hldB_i xBh4 VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBh10 xBh4 en_hv VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBh11 hldBb hldB_i AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMBh12 hldBb en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XMBh13 hldB hldBb VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMBh14 hldB hldBb AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* late copy: hldB_l = hldB through three long inverters (>= 1 ns at fast and at sf cold)
XMBl1 dlB1 hldB VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1
XMBl2 dlB1 hldB AVDD AVDD sg13_hv_pmos w=0.8u l=1.2u ng=1
XMBl3 dlB2 dlB1 VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1
XMBl4 dlB2 dlB1 AVDD AVDD sg13_hv_pmos w=0.8u l=1.2u ng=1
XMBl5 dlB3 dlB2 VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1
XMBl6 dlB3 dlB2 AVDD AVDD sg13_hv_pmos w=0.8u l=1.2u ng=1
* drivers: 0.5-1 ns edges into about 30 fF
XMBl7 hldB_l dlB3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMBl8 hldB_l dlB3 AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMBl9 hldB_lb hldB_l VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMBl10 hldB_lb hldB_l AVDD AVDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* ==== CMFB phases ====
* p2 = m: p2 from the CLK falling edge inside each hold of set A, p1 inside each hold of set B
* Each phase makes only after the other's delayed copy has fallen.
XMp1 p1_i m VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMp2 p1_i p2d VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMp3 xp1 m AVDD AVDD sg13_hv_pmos w=1.6u l=1u ng=1
XMp4 p1_i p2d xp1 AVDD sg13_hv_pmos w=1.6u l=1u ng=1
XMp5 p2_i mb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMp6 p2_i p1d VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMp7 xp2 mb AVDD AVDD sg13_hv_pmos w=1.6u l=1u ng=1
XMp8 p2_i p1d xp2 AVDD sg13_hv_pmos w=1.6u l=1u ng=1
XMp9 dp1 p1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMp10 dp1 p1 AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMp11 p1d dp1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMp12 p1d dp1 AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMp13 dp2 p2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMp14 dp2 p2 AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1
XMp15 p2d dp2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMp16 p2d dp2 AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1

* CMFB drivers
* 0.7-0.85 ns edges into about 90 fF: 67-75 fF of wire from the floorplan, 15 fF of switch gates
XMpo1 p1b p1_i VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1
XMpo2 p1b p1_i AVDD AVDD sg13_hv_pmos w=2.9u l=0.5u ng=1
XMpo3 p1 p1b VSS VSS sg13_hv_nmos w=1.1u l=0.6u ng=1
XMpo4 p1 p1b AVDD AVDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMpo5 p2b p2_i VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1
XMpo6 p2b p2_i AVDD AVDD sg13_hv_pmos w=2.9u l=0.5u ng=1
XMpo7 p2 p2b VSS VSS sg13_hv_nmos w=1.1u l=0.6u ng=1
XMpo8 p2 p2b AVDD AVDD sg13_hv_pmos w=2.6u l=0.5u ng=1

* wire loads
Cw_clk_gn clk_gn VSS 2f
Cw_clk_g clk_g VSS 3f
Cw_rst_gn rst_gn VSS 2f
Cw_rst_g rst_g VSS 3f
Cw_clk_hv clk_hv VSS 3f
Cw_clk_hvb clk_hvb VSS 3f
Cw_en_ls en_ls VSS 3f
Cw_en_lsb en_lsb VSS 3f
Cw_rst_ls rst_ls VSS 3f
Cw_rst_lsb rst_lsb VSS 3f
Cw_en_hvb en_hvb VSS 5f
Cw_cb cb VSS 5f
Cw_c c VSS 5f
Cw_qm qm VSS 3f
Cw_qmn qmn VSS 2f
Cw_qmf qmf VSS 3f
Cw_qs qs VSS 2f
Cw_qo qo VSS 2f
Cw_qsf qsf VSS 3f
Cw_qb qb VSS 3f
Cw_q q VSS 3f
Cw_rm rm VSS 3f
Cw_rmn rmn VSS 2f
Cw_rmf rmf VSS 3f
Cw_rs rs VSS 2f
Cw_r r VSS 2f
Cw_rsf rsf VSS 3f
Cw_mm mm VSS 3f
Cw_mmn mmn VSS 2f
Cw_mmf mmf VSS 3f
Cw_ms ms VSS 2f
Cw_m m VSS 2f
Cw_msf msf VSS 3f
Cw_mb mb VSS 2f
Cw_hbb hbb VSS 2f
Cw_hb hb VSS 2f
Cw_trkA_e_i trkA_e_i VSS 2f
Cw_dtA1 dtA1 VSS 2f
Cw_dtA2 dtA2 VSS 2f
Cw_dtA3 dtA3 VSS 3f
Cw_hldA_i hldA_i VSS 2f
Cw_dlA1 dlA1 VSS 2f
Cw_dlA2 dlA2 VSS 2f
Cw_dlA3 dlA3 VSS 3f
Cw_trkB_e_i trkB_e_i VSS 2f
Cw_dtB1 dtB1 VSS 2f
Cw_dtB2 dtB2 VSS 2f
Cw_dtB3 dtB3 VSS 3f
Cw_hldB_i hldB_i VSS 2f
Cw_dlB1 dlB1 VSS 2f
Cw_dlB2 dlB2 VSS 2f
Cw_dlB3 dlB3 VSS 3f
Cw_p1_i p1_i VSS 2f
Cw_p2_i p2_i VSS 2f
Cw_dp1 dp1 VSS 2f
Cw_p1d p1d VSS 2f
Cw_dp2 dp2 VSS 2f
Cw_p2d p2d VSS 2f

* phase trims: edge-rate loads
* All sixteen phases share one driver size. A net with less switch gate or wire than trkA
* carries a cap_cmim of 5-22 fF (about 1.58 fF/um^2), which brings its edge to 0.6-0.7 ns.
XCt_trkA_e trkA_e VSS cap_cmim w=3.28u l=3.28u
XCt_trkA_eb trkA_eb VSS cap_cmim w=3.73u l=3.73u
XCt_hldA hldA VSS cap_cmim w=3.56u l=3.56u
XCt_hldAb hldAb VSS cap_cmim w=3.18u l=3.18u
XCt_hldA_lb hldA_lb VSS cap_cmim w=2.10u l=2.10u
XCt_trkB_e trkB_e VSS cap_cmim w=3.08u l=3.08u
XCt_trkB_eb trkB_eb VSS cap_cmim w=3.73u l=3.73u
XCt_hldB hldB VSS cap_cmim w=3.73u l=3.73u
XCt_hldBb hldBb VSS cap_cmim w=3.08u l=3.08u
XCt_hldB_l hldB_l VSS cap_cmim w=1.78u l=1.78u
XCt_hldB_lb hldB_lb VSS cap_cmim w=3.38u l=3.38u
.ends clkgen
