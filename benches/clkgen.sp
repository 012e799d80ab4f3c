clkgen bench -- sampling burst, CMFB phases, edges, current, off state
.include cells/clkgen.spice
.param tclk=390.625n

* supplies from 0 over 0.1 us
* Ramp them, because the DC operating point of the flip-flops behind stdcell drivers does not converge.
VA AVDD 0 PWL(0 0 0.1u {vdd})
VD DVDD 0 PWL(0 0 0.1u {dvdd})
Vnw nwell 0 PWL(0 0 0.1u {vdd})
Vmid vmid 0 PWL(0 0 0.1u {vdd/2})

* CLK 2.56 MHz, EN at 1.3 us, int_rst low at 2.0 us, through stdcells on DVDD
VCK cks 0 PULSE(0 {dvdd} 0.2u 0.5n 0.5n {tclk/2-0.5n} {tclk})
VEN ens 0 PWL(0 0 1.3u 0 1.3005u {dvdd})
VRS rss 0 PWL(0 0 0.1u {dvdd} 2.0u {dvdd} 2.0005u 0)
XDCK clk cks DVDD 0 sg13g2_buf_1
XDEN en ens DVDD 0 sg13g2_buf_1
XDRS int_rst rss DVDD 0 sg13g2_buf_1

XDUT AVDD DVDD 0 clk en int_rst en_hv rst_hv rst_hvb p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb clkgen

* sah switch gates, channels at AVDD/2
XLtA vmid trkA vmid 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=2
XLtAb vmid trkAb vmid nwell sg13_hv_pmos w=6u l=0.4u ng=1 m=2
XLdA vmid trkA vmid nwell sg13_hv_pmos w=3u l=0.4u ng=1 m=2
XLdAb vmid trkAb vmid 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 m=2
XLeA vmid trkA_e vmid 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XLeAb vmid trkA_eb vmid nwell sg13_hv_pmos w=2u l=0.4u ng=1 m=2
XLhA vmid hldA vmid 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XLhAb vmid hldAb vmid nwell sg13_hv_pmos w=2u l=0.4u ng=1 m=2
XLlA vmid hldA_l vmid 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=2
XLlAb vmid hldA_lb vmid nwell sg13_hv_pmos w=6u l=0.4u ng=1 m=2
XLtB vmid trkB vmid 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=2
XLtBb vmid trkBb vmid nwell sg13_hv_pmos w=6u l=0.4u ng=1 m=2
XLdB vmid trkB vmid nwell sg13_hv_pmos w=3u l=0.4u ng=1 m=2
XLdBb vmid trkBb vmid 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 m=2
XLeB vmid trkB_e vmid 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XLeBb vmid trkB_eb vmid nwell sg13_hv_pmos w=2u l=0.4u ng=1 m=2
XLhB vmid hldB vmid 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XLhBb vmid hldBb vmid nwell sg13_hv_pmos w=2u l=0.4u ng=1 m=2
XLlB vmid hldB_l vmid 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=2
XLlBb vmid hldB_lb vmid nwell sg13_hv_pmos w=6u l=0.4u ng=1 m=2

* CMFB switch gates of ota_int x2 and ota_sh
XLp1a vmid p1 vmid 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=8
XLp1b vmid p1 vmid 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=4
XLp1c vmid p1b vmid nwell sg13_hv_pmos w=1.2u l=0.4u ng=1 m=8
XLp1d vmid p1b vmid nwell sg13_hv_pmos w=1u l=0.4u ng=1 m=4
XLp2a vmid p2 vmid 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=8
XLp2b vmid p2 vmid 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=4
XLp2c vmid p2b vmid nwell sg13_hv_pmos w=1.2u l=0.4u ng=1 m=8
XLp2d vmid p2b vmid nwell sg13_hv_pmos w=1u l=0.4u ng=1 m=4

* top-level wires from the floorplan (design/floorplan.py)
Cw1 trkA 0 15.0f
Cw2 trkAb 0 15.1f
Cw3 trkA_e 0 13.7f
Cw4 trkA_eb 0 7.1f
Cw5 hldA 0 8.0f
Cw6 hldAb 0 14.0f
Cw7 hldA_l 0 14.7f
Cw8 hldA_lb 0 15.6f
Cw9 trkB 0 15.3f
Cw10 trkBb 0 15.4f
Cw11 trkB_e 0 13.9f
Cw12 trkB_eb 0 6.9f
Cw13 hldB 0 7.8f
Cw14 hldBb 0 14.2f
Cw15 hldB_l 0 6.6f
Cw16 hldB_lb 0 5.7f
Cw17 p1 0 67.6f
Cw18 p1b 0 74.6f
Cw19 p2 0 67.4f
Cw20 p2b 0 74.7f

* en_hv and reset lines: gates and wire
Cen en_hv 0 121.6f
Crst rst_hv 0 58.4f
Crstb rst_hvb 0 63.6f

* DVDD absent: a second instance with DVDD and all inputs at VSS
VAN AVDDN 0 PWL(0 0 0.1u {vdd})
XNOD AVDDN 0 0 cks 0 0 en_n rst_n rstb_n p1_n p1b_n p2_n p2b_n
+ ta_n tab_n tae_n taeb_n ha_n hab_n hal_n halb_n tb_n tbb_n tbe_n tbeb_n hb_n hbb_n hbl_n hblb_n clkgen

.control
set num_threads=1
save v(clk) v(AVDD) v(DVDD) i(VA) i(VAN) v(en_hv) v(rst_hv) v(rst_hvb) v(p1) v(p1b) v(p2) v(p2b)
+ v(trkA) v(trkAb) v(trkA_e) v(trkA_eb) v(hldA) v(hldAb) v(hldA_l) v(hldA_lb)
+ v(trkB) v(trkBb) v(trkB_e) v(trkB_eb) v(hldB) v(hldBb) v(hldB_l) v(hldB_lb)
+ v(en_n) v(p1_n) v(p2_n) v(ta_n) v(tae_n) v(ha_n) v(hal_n) v(tb_n) v(tbe_n) v(hb_n) v(hbl_n)
+ v(xdut.clk_gn) v(xdut.clk_g) v(xdut.xlck.inb) v(xdut.xlck.xa) v(xdut.xlck.xb) v(xdut.clk_hv) v(xdut.clk_hvb)
+ v(xdut.cb) v(xdut.c) v(xdut.qm) v(xdut.qmn) v(xdut.qmf) v(xdut.qs) v(xdut.qo) v(xdut.q) v(xdut.qsf) v(xdut.qb)
+ v(xdut.rm) v(xdut.rmn) v(xdut.rmf) v(xdut.rs) v(xdut.r) v(xdut.rsf)
+ v(xdut.mm) v(xdut.mmn) v(xdut.mmf) v(xdut.ms) v(xdut.m) v(xdut.msf) v(xdut.mb) v(xdut.hbb) v(xdut.hb)
+ v(xdut.trkA_e_i) v(xdut.dtA1) v(xdut.dtA2) v(xdut.dtA3) v(xdut.hldA_i) v(xdut.dlA1) v(xdut.dlA2) v(xdut.dlA3)
+ v(xdut.trkB_e_i) v(xdut.dtB1) v(xdut.dtB2) v(xdut.dtB3) v(xdut.hldB_i) v(xdut.dlB1) v(xdut.dlB2) v(xdut.dlB3)
+ v(xdut.p1_i) v(xdut.p2_i) v(xdut.dp1) v(xdut.p1d) v(xdut.dp2) v(xdut.p2d)
+ v(xdut.en_ls) v(xdut.en_lsb) v(xdut.en_hvb) v(xdut.rst_ls) v(xdut.rst_lsb) v(xdut.xlen.xa) v(xdut.xlrs.xa)
echo "clkgen: transient 4.3 us"
tran 0.5n 4.3u
let np = length(time)
let dh = v(DVDD)[np-1]/2
let ah = v(AVDD)[np-1]/2
let alo = 0.2*ah
let ahi = 1.8*ah
let dlo = 0.2*dh
let dhi = 1.8*dh
let tc = 390.625e-9
define mn(x, y) x - (x - y)*(x gt y)
define mx(x, y) x + (y - x)*(y gt x)

echo "clkgen: sampling burst"
* window: from just before the first set A sampling edge after 2.6 us, over two edges
meas tran ta_first when v(trkA)=$&ah fall=1 td=2.6u
let tq = ta_first - 100n
meas tran tca when v(clk)=$&dh rise=1 td=$&tq
let tw = tca - 20n
* every S/H net rises once and falls once in the window
foreach nd trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb
  meas tran tr_x when v($nd)=$&ah rise=1 td=$&tw
  meas tran tf_x when v($nd)=$&ah fall=1 td=$&tw
  let r_$nd = tr_x
  let f_$nd = tf_x
end
let tq = tca + 10n
meas tran tcb when v(clk)=$&dh rise=1 td=$&tq
* d: CLK rising to the sampling set's trk falling, worse of both sets
let d_ns = 1e9*(f_trkA - tca)
if 1e9*(f_trkB - tcb) gt d_ns
  let d_ns = 1e9*(f_trkB - tcb)
end
* top plate first: last top-plate edge (trk_e fall, trk_eb rise) to first bottom-plate edge
let ea = mn(f_trkA, r_trkAb) - mx(f_trkA_e, r_trkA_eb)
let eb = mn(f_trkB, r_trkBb) - mx(f_trkB_e, r_trkB_eb)
let early_ns = 1e9*mn(ea, eb)
* late copies: last hld edge to first hld_l edge, on make and on break
let l1 = mn(r_hldA_l, f_hldA_lb) - mx(r_hldA, f_hldAb)
let l2 = mn(f_hldA_l, r_hldA_lb) - mx(f_hldA, r_hldAb)
let l3 = mn(r_hldB_l, f_hldB_lb) - mx(r_hldB, f_hldBb)
let l4 = mn(f_hldB_l, r_hldB_lb) - mx(f_hldB, r_hldBb)
let late_ns = 1e9*mn(mn(l1, l2), mn(l3, l4))
* hold non-overlap: old set's break to new set's make, top plates and bottom plates
let g1 = mn(r_hldA, f_hldAb) - mx(f_hldB, r_hldBb)
let g2 = mn(r_hldA_l, f_hldA_lb) - mx(f_hldB_l, r_hldB_lb)
let g3 = mn(r_hldB, f_hldBb) - mx(f_hldA, r_hldAb)
let g4 = mn(r_hldB_l, f_hldB_lb) - mx(f_hldA_l, r_hldA_lb)
let gap_ns = 1e9*mn(mn(g1, g2), mn(g3, g4))
* track-to-hold non-overlap on each plate, at make and at release
let n1 = mn(r_hldA, f_hldAb) - mx(f_trkA_e, r_trkA_eb)
let n2 = mn(r_hldA_l, f_hldA_lb) - mx(f_trkA, r_trkAb)
let n3 = mn(r_trkA_e, f_trkA_eb) - mx(f_hldA, r_hldAb)
let n4 = mn(r_trkA, f_trkAb) - mx(f_hldA_l, r_hldA_lb)
let n5 = mn(r_hldB, f_hldBb) - mx(f_trkB_e, r_trkB_eb)
let n6 = mn(r_hldB_l, f_hldB_lb) - mx(f_trkB, r_trkBb)
let n7 = mn(r_trkB_e, f_trkB_eb) - mx(f_hldB, r_hldBb)
let n8 = mn(r_trkB, f_trkBb) - mx(f_hldB_l, r_hldB_lb)
let nov_ns = 1e9*mn(mn(mn(n1, n2), mn(n3, n4)), mn(mn(n5, n6), mn(n7, n8)))
* the burst ends when the released set tracks again
let burst_ns = 1e9*mx(mx(r_trkB - tca, r_trkA - tcb), mx(r_hldA_l - tca, r_hldB_l - tcb))

echo "clkgen: CMFB phases"
meas tran tp1_f when v(p1)=$&ah fall=1 td=$&tw
meas tran tp1b_r when v(p1b)=$&ah rise=1 td=$&tw
meas tran tp2_r when v(p2)=$&ah rise=1 td=$&tw
meas tran tp2b_f when v(p2b)=$&ah fall=1 td=$&tw
let tpx = mn(tp1_f, tp2_r)
meas tran tp2_f when v(p2)=$&ah fall=1 td=$&tpx
meas tran tp2b_r when v(p2b)=$&ah rise=1 td=$&tpx
meas tran tp1_r when v(p1)=$&ah rise=1 td=$&tpx
meas tran tp1b_f when v(p1b)=$&ah fall=1 td=$&tpx
let q1 = mn(tp2_r, tp2b_f) - mx(tp1_f, tp1b_r)
let q2 = mn(tp1_r, tp1b_f) - mx(tp2_f, tp2b_r)
let pnov_ns = 1e9*mn(q1, q2)
* distance of each CMFB edge from the CLK rising edges around it, and its lag behind CLK falling
let cmfb_clear_ns = 1e3
let cmfb_lag_ns = 1e3
foreach te tp1_f tp1b_r tp2_r tp2b_f tp2_f tp2b_r tp1_r tp1b_f
  let tb4 = $te - tc
  meas tran tpre when v(clk)=$&dh rise=1 td=$&tb4
  meas tran tnxt when v(clk)=$&dh rise=1 td=$te
  meas tran tfal when v(clk)=$&dh fall=1 td=$&tb4
  let dist = 1e9*mn($te - tpre, tnxt - $te)
  if dist lt cmfb_clear_ns
    let cmfb_clear_ns = dist
  end
  let lag = 1e9*($te - tfal)
  if lag lt cmfb_lag_ns
    let cmfb_lag_ns = lag
  end
end

echo "clkgen: 10-90% edges"
let edge_sh_min_ns = 1e3
let edge_sh_max_ns = 0
foreach nd trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb
  meas tran t50 when v($nd)=$&ah rise=1 td=$&tw
  let tb = t50 - 3n
  meas tran t10 when v($nd)=$&alo rise=last from=$&tb to=$&t50
  meas tran t90 when v($nd)=$&ahi rise=1 td=$&t50
  let er = t90 - t10
  meas tran t50 when v($nd)=$&ah fall=1 td=$&tw
  let tb = t50 - 3n
  meas tran t90 when v($nd)=$&ahi fall=last from=$&tb to=$&t50
  meas tran t10 when v($nd)=$&alo fall=1 td=$&t50
  let ef = t10 - t90
  let er_ns = 1e9*er
  let ef_ns = 1e9*ef
  echo "  $nd: rise $&er_ns ns, fall $&ef_ns ns"
  let e1 = 1e9*mn(er, ef)
  let e2 = 1e9*mx(er, ef)
  if e1 lt edge_sh_min_ns
    let edge_sh_min_ns = e1
  end
  if e2 gt edge_sh_max_ns
    let edge_sh_max_ns = e2
  end
end
let edge_p_min_ns = 1e3
let edge_p_max_ns = 0
foreach nd p1 p1b p2 p2b
  meas tran t50 when v($nd)=$&ah rise=1 td=$&tw
  let tb = t50 - 3n
  meas tran t10 when v($nd)=$&alo rise=last from=$&tb to=$&t50
  meas tran t90 when v($nd)=$&ahi rise=1 td=$&t50
  let er = t90 - t10
  meas tran t50 when v($nd)=$&ah fall=1 td=$&tw
  let tb = t50 - 3n
  meas tran t90 when v($nd)=$&ahi fall=last from=$&tb to=$&t50
  meas tran t10 when v($nd)=$&alo fall=1 td=$&t50
  let ef = t10 - t90
  let e1 = 1e9*mn(er, ef)
  let e2 = 1e9*mx(er, ef)
  if e1 lt edge_p_min_ns
    let edge_p_min_ns = e1
  end
  if e2 gt edge_p_max_ns
    let edge_p_max_ns = e2
  end
end
* internal AVDD nodes that toggle every period or every other one
let edge_int_min_ns = 1e3
let edge_int_max_ns = 0
foreach nd xdut.clk_hv xdut.clk_hvb xdut.cb xdut.c xdut.qm xdut.qmn xdut.qmf xdut.qs xdut.qo xdut.qsf xdut.qb xdut.q xdut.rm xdut.rmn xdut.rmf xdut.rs xdut.r xdut.rsf xdut.mm xdut.mmn xdut.mmf xdut.ms xdut.m xdut.msf xdut.mb xdut.hbb xdut.hb xdut.trkA_e_i xdut.dtA1 xdut.dtA2 xdut.dtA3 xdut.hldA_i xdut.dlA1 xdut.dlA2 xdut.dlA3 xdut.trkB_e_i xdut.dtB1 xdut.dtB2 xdut.dtB3 xdut.hldB_i xdut.dlB1 xdut.dlB2 xdut.dlB3 xdut.p1_i xdut.p2_i xdut.dp1 xdut.p1d xdut.dp2 xdut.p2d
  meas tran t50 when v($nd)=$&ah rise=1 td=$&tw
  let tb = t50 - 3n
  meas tran t10 when v($nd)=$&alo rise=last from=$&tb to=$&t50
  meas tran t90 when v($nd)=$&ahi rise=1 td=$&t50
  let er = t90 - t10
  meas tran t50 when v($nd)=$&ah fall=1 td=$&tw
  let tb = t50 - 3n
  meas tran t90 when v($nd)=$&ahi fall=last from=$&tb to=$&t50
  meas tran t10 when v($nd)=$&alo fall=1 td=$&t50
  let ef = t10 - t90
  let e1 = 1e9*mn(er, ef)
  let e2 = 1e9*mx(er, ef)
  if e1 lt edge_int_min_ns
    let edge_int_min_ns = e1
  end
  if e2 gt edge_int_max_ns
    let edge_int_max_ns = e2
  end
end
* the CLK shifter's latch nodes: xa rises through the weak cross-coupled load (DR-9 sizing)
let edge_latch_min_ns = 1e3
let edge_latch_max_ns = 0
foreach nd xdut.xlck.xa xdut.xlck.xb
  meas tran t50 when v($nd)=$&ah rise=1 td=$&tw
  let tb = t50 - 3n
  meas tran t10 when v($nd)=$&alo rise=last from=$&tb to=$&t50
  meas tran t90 when v($nd)=$&ahi rise=1 td=$&t50
  let er = t90 - t10
  meas tran t50 when v($nd)=$&ah fall=1 td=$&tw
  let tb = t50 - 3n
  meas tran t90 when v($nd)=$&ahi fall=last from=$&tb to=$&t50
  meas tran t10 when v($nd)=$&alo fall=1 td=$&t50
  let ef = t10 - t90
  let edge_latch_min_ns = mn(edge_latch_min_ns, 1e9*mn(er, ef))
  let edge_latch_max_ns = mx(edge_latch_max_ns, 1e9*mx(er, ef))
end
* enable and reset lines: their one edge each, at EN rising and at int_rst falling
let edge_en_min_ns = 1e3
let edge_en_max_ns = 0
foreach nd en_hv xdut.en_ls rst_hvb xdut.rst_lsb
  meas tran t50 when v($nd)=$&ah rise=1 td=1.2u
  let tb = t50 - 3n
  meas tran t10 when v($nd)=$&alo rise=last from=$&tb to=$&t50
  meas tran t90 when v($nd)=$&ahi rise=1 td=$&t50
  let ex = t90 - t10
  let edge_en_min_ns = mn(edge_en_min_ns, 1e9*ex)
  let edge_en_max_ns = mx(edge_en_max_ns, 1e9*ex)
end
foreach nd xdut.en_hvb xdut.en_lsb rst_hv xdut.rst_ls
  meas tran t50 when v($nd)=$&ah fall=1 td=1.2u
  let tb = t50 - 3n
  meas tran t90 when v($nd)=$&ahi fall=last from=$&tb to=$&t50
  meas tran t10 when v($nd)=$&alo fall=1 td=$&t50
  let ex = t10 - t90
  let edge_en_min_ns = mn(edge_en_min_ns, 1e9*ex)
  let edge_en_max_ns = mx(edge_en_max_ns, 1e9*ex)
end
* DVDD-level gating nodes
let edge_dvdd_min_ns = 1e3
let edge_dvdd_max_ns = 0
foreach nd xdut.clk_gn xdut.clk_g xdut.xlck.inb
  meas tran t50 when v($nd)=$&dh rise=1 td=$&tw
  let tb = t50 - 3n
  meas tran t10 when v($nd)=$&dlo rise=last from=$&tb to=$&t50
  meas tran t90 when v($nd)=$&dhi rise=1 td=$&t50
  let er = t90 - t10
  meas tran t50 when v($nd)=$&dh fall=1 td=$&tw
  let tb = t50 - 3n
  meas tran t90 when v($nd)=$&dhi fall=last from=$&tb to=$&t50
  meas tran t10 when v($nd)=$&dlo fall=1 td=$&t50
  let ef = t10 - t90
  let e1 = 1e9*mn(er, ef)
  let e2 = 1e9*mx(er, ef)
  if e1 lt edge_dvdd_min_ns
    let edge_dvdd_min_ns = e1
  end
  if e2 gt edge_dvdd_max_ns
    let edge_dvdd_max_ns = e2
  end
end

echo "clkgen: currents and off state"
let ta1 = tw
let ta2 = tw + 4*tc
meas tran iact avg i(VA) from=$&ta1 to=$&ta2
meas tran ioff avg i(VA) from=0.3u to=1.25u
meas tran ioffn avg i(VAN) from=0.3u to=1.25u
let iavdd_ua = -1e6*iact
let off_en_na = -1e9*ioff
let off_nodvdd_na = -1e9*ioffn
let off_na = mx(off_en_na, off_nodvdd_na)
* output edges while EN is low, CLK running (0.3-1.25 us)
let win = (time[1,np-1] gt 0.3u) * (time[1,np-1] lt 1.25u)
let toggles_off = 0
foreach nd en_hv rst_hv rst_hvb p1 p1b p2 p2b trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb
  let sx = v($nd) gt ah
  let dx = sx[1,np-1] - sx[0,np-2]
  let toggles_off = toggles_off + mean(abs(dx)*win)*(np-1)
end
* off levels at 1.2 us: p1, trk, trk_e high; p2, hld, hld_l, en_hv low; both instances
let off_state_ok = 1
foreach nd p1 trkA trkA_e trkB trkB_e p1_n ta_n tae_n tb_n tbe_n
  meas tran vx find v($nd) at=1.2u
  if vx lt 1.8*ah
    let off_state_ok = 0
  end
end
foreach nd p2 hldA hldA_l hldB hldB_l en_hv p2_n ha_n hal_n hb_n hbl_n en_n
  meas tran vx find v($nd) at=1.2u
  if vx gt 0.2*ah
    let off_state_ok = 0
  end
end

echo "d_ns = $&d_ns"
echo "early_ns = $&early_ns"
echo "late_ns = $&late_ns"
echo "gap_ns = $&gap_ns"
echo "nov_ns = $&nov_ns"
echo "burst_ns = $&burst_ns"
echo "pnov_ns = $&pnov_ns"
echo "cmfb_clear_ns = $&cmfb_clear_ns"
echo "cmfb_lag_ns = $&cmfb_lag_ns"
echo "edge_sh_min_ns = $&edge_sh_min_ns"
echo "edge_sh_max_ns = $&edge_sh_max_ns"
echo "edge_p_min_ns = $&edge_p_min_ns"
echo "edge_p_max_ns = $&edge_p_max_ns"
echo "edge_int_min_ns = $&edge_int_min_ns"
echo "edge_int_max_ns = $&edge_int_max_ns"
echo "edge_latch_min_ns = $&edge_latch_min_ns"
echo "edge_latch_max_ns = $&edge_latch_max_ns"
echo "edge_en_min_ns = $&edge_en_min_ns"
echo "edge_en_max_ns = $&edge_en_max_ns"
echo "edge_dvdd_min_ns = $&edge_dvdd_min_ns"
echo "edge_dvdd_max_ns = $&edge_dvdd_max_ns"
echo "iavdd_ua = $&iavdd_ua"
echo "off_en_na = $&off_en_na"
echo "off_nodvdd_na = $&off_nodvdd_na"
echo "off_na = $&off_na"
echo "toggles_off = $&toggles_off"
echo "off_state_ok = $&off_state_ok"
.endc
.end
