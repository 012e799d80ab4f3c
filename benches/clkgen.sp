clkgen: sample-edge delay, edge order, non-overlaps, current, no toggling while EN is low
* What: d_ns, CLK rising (50% of DVDD at the clk pin) to the tracking set's trk falling (50% of
*   AVDD), the worse of an A and a B sampling edge; early_ns, trk_e falling before trk (the
*   smaller of A and B); gap_ns, the old set's hld falling to the new set's hld rising (smaller
*   of both swaps); nov_ns, the least trk-to-hld non-overlap of a set (hld rising after trk
*   falls, trk_e rising after hld falls, both sets); pnov_ns, the least p1/p2 non-overlap;
*   iavdd_ua, AVDD current over four whole periods while running; toggles_off, AVDD-level output
*   edges (16 outputs, en_hv, rst_hv, rst_hvb) while EN is low with CLK running; off_na, AVDD
*   current then (and, as off_nodvdd_na, of a second instance with DVDD absent; off_na prints
*   the worse).  All thresholds at 50% of the swing.
* Conditions: AVDD and DVDD ramp from 0 over the first 0.1 us.  CLK (2.56 MHz, 50%), EN and int_rst from DVDD-level sources with 0.5 ns edges
*   through the kit's sg13g2_buf_1 on DVDD.  Loads: each trk/trk_e/hld line and complement
*   60 fF (gates of 2-4 hv transmission gates), p1/p2 lines 60 fF (three OTAs' CMFB switches),
*   rst_hv/rst_hvb 40 fF, en_hv 100 fF, each plus 10 fF of wire.  AVDD = {vdd}, DVDD = {dvdd}.
*   EN low 0-1.3 us (toggles and off current taken 0.3-1.25 us), EN high at 1.3 us, int_rst
*   low at 2.0 us; edges measured after 2.6 us; active current 2.7-4.2625 us (four periods).
* Serves: design bench of clkgen (timing d <= 19 ns, early >= 1 ns, gap >= 1 ns, no toggles
*   while off, <= 40 uA); no locked row.  Runs in about 75 s.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/clkgen.spice
* supplies ramp up over 0.1 us from 0 so the operating point is the trivial all-zero one (a DC
* operating point of the flip-flops driven through the stdcell buffers does not converge)
VA AVDD 0 PWL(0 0 0.1u {vdd})
VD DVDD 0 PWL(0 0 0.1u {dvdd})
VCK cks 0 PULSE(0 {dvdd} 0.2u 0.5n 0.5n 194.8125n 390.625n)
VEN ens 0 PWL(0 0 1.3u 0 1.3005u {dvdd})
VRS rss 0 PWL(0 0 0.1u {dvdd} 2.0u {dvdd} 2.0005u 0)
XDCK clk cks DVDD 0 sg13g2_buf_1
XDEN en ens DVDD 0 sg13g2_buf_1
XDRS int_rst rss DVDD 0 sg13g2_buf_1
XDUT AVDD DVDD 0 clk en int_rst en_hv rst_hv rst_hvb p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb trkB trkBb trkB_e trkB_eb hldB hldBb clkgen
* loads: next stage 60 fF (40 fF reset lines, 100 fF en_hv) plus 10 fF wire each
C1 trkA 0 70f
C2 trkAb 0 70f
C3 trkA_e 0 70f
C4 trkA_eb 0 70f
C5 hldA 0 70f
C6 hldAb 0 70f
C7 trkB 0 70f
C8 trkBb 0 70f
C9 trkB_e 0 70f
C10 trkB_eb 0 70f
C11 hldB 0 70f
C12 hldBb 0 70f
C13 p1 0 70f
C14 p1b 0 70f
C15 p2 0 70f
C16 p2b 0 70f
C17 rst_hv 0 50f
C18 rst_hvb 0 50f
C19 en_hv 0 110f
* DVDD absent: same cell, DVDD pin and all inputs at VSS
VAN AVDDN 0 PWL(0 0 0.1u {vdd})
XNOD AVDDN 0 0 cks 0 0 en_n rst_n rstb_n p1_n p1b_n p2_n p2b_n
+ ta_n tab_n tae_n taeb_n ha_n hab_n tb_n tbb_n tbe_n tbeb_n hb_n hbb_n clkgen
.control
save v(clk) v(AVDD) v(DVDD) i(VA) i(VAN) v(en_hv) v(rst_hv) v(rst_hvb) v(p1) v(p1b) v(p2) v(p2b)
+ v(trkA) v(trkAb) v(trkA_e) v(trkA_eb) v(hldA) v(hldAb) v(trkB) v(trkBb) v(trkB_e) v(trkB_eb)
+ v(hldB) v(hldBb)
tran 0.5n 4.3u
let np = length(time)
let dh = v(DVDD)[np-1]/2
let ah = v(AVDD)[np-1]/2
* ---- set A sampling edge: first trkA fall after 4 us, the CLK rise before it
meas tran ta_f when v(trkA)=$&ah fall=1 td=2.6u
let tda = ta_f - 150n
meas tran tca when v(clk)=$&dh rise=1 td=$&tda
meas tran tae_f when v(trkA_e)=$&ah fall=1 td=$&tca
meas tran tha_r when v(hldA)=$&ah rise=1 td=$&tca
meas tran thb_f when v(hldB)=$&ah fall=1 td=$&tca
* A releases one period later
meas tran tha_f when v(hldA)=$&ah fall=1 td=$&tha_r
meas tran tae_r when v(trkA_e)=$&ah rise=1 td=$&tha_r
* ---- set B sampling edge: first trkB fall after A's
meas tran tb_f when v(trkB)=$&ah fall=1 td=$&ta_f
let tdb = tb_f - 150n
meas tran tcb when v(clk)=$&dh rise=1 td=$&tdb
meas tran tbe_f when v(trkB_e)=$&ah fall=1 td=$&tcb
meas tran thb_r when v(hldB)=$&ah rise=1 td=$&tcb
meas tran thb_f2 when v(hldB)=$&ah fall=1 td=$&thb_r
meas tran tbe_r when v(trkB_e)=$&ah rise=1 td=$&thb_r
* ---- p1/p2
meas tran tp1_f when v(p1)=$&ah fall=1 td=2.6u
meas tran tp2_r when v(p2)=$&ah rise=1 td=$&tp1_f
meas tran tp2_f when v(p2)=$&ah fall=1 td=$&tp2_r
meas tran tp1_r when v(p1)=$&ah rise=1 td=$&tp2_f
* ---- currents
meas tran iact avg i(VA) from=2.7u to=4.2625u
meas tran ioff avg i(VA) from=0.3u to=1.25u
meas tran ioffn avg i(VAN) from=0.3u to=1.25u
let d_ns = (ta_f - tca)*1e9
if (tb_f - tcb)*1e9 gt d_ns
  let d_ns = (tb_f - tcb)*1e9
end
let early_ns = (ta_f - tae_f)*1e9
if (tb_f - tbe_f)*1e9 lt early_ns
  let early_ns = (tb_f - tbe_f)*1e9
end
* old hld falling to new hld rising: at A's edge B releases, at B's edge A releases
let gap_ns = (tha_r - thb_f)*1e9
if (thb_r - tha_f)*1e9 lt gap_ns
  let gap_ns = (thb_r - tha_f)*1e9
end
let nov_ns = (tha_r - ta_f)*1e9
if (thb_r - tb_f)*1e9 lt nov_ns
  let nov_ns = (thb_r - tb_f)*1e9
end
if (tae_r - tha_f)*1e9 lt nov_ns
  let nov_ns = (tae_r - tha_f)*1e9
end
if (tbe_r - thb_f2)*1e9 lt nov_ns
  let nov_ns = (tbe_r - thb_f2)*1e9
end
let pnov_ns = (tp2_r - tp1_f)*1e9
if (tp1_r - tp2_f)*1e9 lt pnov_ns
  let pnov_ns = (tp1_r - tp2_f)*1e9
end
let iavdd_ua = -iact*1e6
let off_en_na = -ioff*1e9
let off_nodvdd_na = -ioffn*1e9
let off_na = off_en_na
if off_nodvdd_na gt off_na
  let off_na = off_nodvdd_na
end
* ---- edges of every AVDD-level output while EN is low (0.3-1.25 us)
let win = (time[1,np-1] gt 0.3u) * (time[1,np-1] lt 1.25u)
let toggles_off = 0
foreach nd en_hv rst_hv rst_hvb p1 p1b p2 p2b trkA trkAb trkA_e trkA_eb hldA hldAb trkB trkBb trkB_e trkB_eb hldB hldBb
  let sx = v($nd) gt ah
  let dx = sx[1,np-1] - sx[0,np-2]
  let toggles_off = toggles_off + mean(abs(dx)*win)*(np-1)
end
echo "d_ns = $&d_ns"
echo "early_ns = $&early_ns"
echo "gap_ns = $&gap_ns"
echo "nov_ns = $&nov_ns"
echo "pnov_ns = $&pnov_ns"
echo "iavdd_ua = $&iavdd_ua"
echo "toggles_off = $&toggles_off"
echo "off_en_na = $&off_en_na"
echo "off_nodvdd_na = $&off_nodvdd_na"
echo "off_na = $&off_na"
.endc
.end
