sah_edges bench -- sample-and-hold on clkgen's phases: held error, settling, kick area
.include cells/clkgen.spice
.param tclk=390.625n fs=0.8 ks=8

* supplies from 0 over 0.2 us
* Ramp them, because the DC operating point of clkgen behind stdcell drivers does not converge.
Vavdd AVDD 0 PWL(0 0 0.2u {vdd})
Vdvdd DVDD 0 PWL(0 0 0.2u {dvdd})
Vnw nwell 0 PWL(0 0 0.2u {vdd})
Vcm vcm 0 PWL(0 0 0.2u {vdd/2})
Vadc_cm adc_cm 0 PWL(0 0 0.2u {vdd/2})

* bias: ideal 5 uA into ibn
Iref AVDD ibn 5u

* CLK as in benches/frame.inc: rising edges at 0.1 us + k tclk, through 100 ohm
Vclk_src clk_src 0 PULSE(0 {dvdd} 99.75n 0.5n 0.5n {tclk/2-0.5n} {tclk})
Rclk_src clk_src CLK 100
Cw_clk CLK 0 30f

* EN at 0.3 us through a stdcell; int_rst low
Ven en_src 0 PWL(0 0 0.3u 0 0.3005u {dvdd})
Xdrv_en EN en_src DVDD 0 sg13g2_buf_2
Cw_en EN 0 20f

* input u2: AVDD/2 +- vd/2 through 500 ohm per side (int2's output)
* vd = 0 until sample ks+3, +FS for ks+4..ks+7, -FS from ks+8; steps 95 ns before CLK rising
Vd vd 0 PWL(0 0 {0.1u+(ks+4)*tclk-95n} 0 {0.1u+(ks+4)*tclk-94.5n} {fs}
+ {0.1u+(ks+8)*tclk-95n} {fs} {0.1u+(ks+8)*tclk-94.5n} {-fs})
Esp srcp vcm vd 0 0.5
Esn srcn vcm vd 0 -0.5
Rsp srcp inp 500
Rsn srcn inn 500

Xclk AVDD DVDD 0 CLK EN 0 en_hv rst_hv rst_hvb p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb clkgen
Xdut AVDD 0 inp inn ytp ytn outp outn vcm ibn p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb
+ trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb en_hv sah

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

* CMFB switch gates of the two ota_int, channels at vcm
XLp1a vcm p1 vcm 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=8
XLp1c vcm p1b vcm nwell sg13_hv_pmos w=1.2u l=0.4u ng=1 m=8
XLp2a vcm p2 vcm 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=8
XLp2c vcm p2b vcm nwell sg13_hv_pmos w=1.2u l=0.4u ng=1 m=8

* en_hv and reset lines: the other blocks' gates and wire
Cen en_hv 0 101.6f
Crst rst_hv 0 58.4f
Crstb rst_hvb 0 63.6f

* loads: Rfb1||Rfb2 = 100 kohm per side to vcm (rppd)
XRfbp ytp vcm 0 rppd w=0.5u l=196.8u b=0
XRfbn ytn vcm 0 rppd w=0.5u l=196.8u b=0

* CMFB start: bench-only helper until 2 us
* Hold ota_sh's cmfb node at its settled value v(ibn) + (output CM - vcm) while the sets start,
* because the switched-capacitor CMFB at fs/2 needs about 40 periods from power-up.
Ecm cmdc 0 vol='v(ibn)+0.5*(v(ytp)+v(ytn))-v(vcm)'
Vcmon cmon 0 PWL(0 1 2u 1 2.001u 0)
.model helpsw sw vt=0.5 vh=0 ron=1k roff=1e15
* the node is xdut.xota.cmfb in the schematic, xdut.xota_cmfb in the extracted netlist; the
* switch to the name that does not exist ends on a node of its own
Scm cmdc xdut.xota.cmfb cmon 0 helpsw
Scmx cmdc xdut.xota_cmfb cmon 0 helpsw

* ADC as in benches/frame.inc: 2 pF per side; track switch open from CLK rising, reset from
* 1 ns after it until CLK falls, tracking again 1 ns after CLK falls; 0.5 ns switch changes
Vadc_trk adc_trk 0 PULSE(1 0 99.75n 0.5n 0.5n {tclk/2+0.5n} {tclk})
Vadc_rst adc_rst 0 PULSE(0 1 100.75n 0.5n 0.5n {tclk/2-1.5n} {tclk})
Badc_tp outp adcp I = (V(outp)-V(adcp)) * (1e-12 + 1e-2*max(V(adc_trk), 0))
Badc_tn outn adcn I = (V(outn)-V(adcn)) * (1e-12 + 1e-2*max(V(adc_trk), 0))
Badc_rp adcp adc_cm I = (V(adcp)-V(adc_cm)) * (1e-12 + 1e-2*max(V(adc_rst), 0))
Badc_rn adcn adc_cm I = (V(adcn)-V(adc_cm)) * (1e-12 + 1e-2*max(V(adc_rst), 0))
Cadc_p adcp 0 2p
Cadc_n adcn 0 2p

.control
set num_threads=1
save v(ytp) v(ytn) v(inp) v(inn) v(adcp) v(adcn) v(CLK) v(AVDD) v(DVDD) v(vcm)
+ v(trkA_e) v(trkB_e) v(hldA) v(hldB)
let ks = 8
let tc = 390.625e-9
let tend = 0.1e-6 + (ks + 13.1)*tc
echo "sah_edges: transient to sample $&ks + 13"
tran 0.05n $&tend 0 0.25n
define mn(x, y) x - (x - y)*(x gt y)
let np = length(time)
let dh = v(DVDD)[np-1]/2
let ah = v(AVDD)[np-1]/2
let yd = v(ytp) - v(ytn)
let ud = v(inp) - v(inn)
let ad = v(adcp) - v(adcn)
let fs = 0.8

echo "sah_edges: held error at 0, +FS, -FS (samples ks+2, 3, 5, 6, 10, 11)"
* sample k: input at the sampling set's trk_e falling (50%), held yt at CLK rising k+1
let e0 = 0
let ep = 0
let en = 0
* Hold ks+7 carries the input step (feed_frac below), so +FS reads ks+5 and ks+6.
foreach k 2 3 5 6 10 11
  let tk = 0.1e-6 + (ks + $k)*tc - 20e-9
  meas tran tck when v(CLK)=$&dh rise=1 td=$&tk
  meas tran tsa when v(trkA_e)=$&ah fall=1 td=$&tck
  meas tran tsb when v(trkB_e)=$&ah fall=1 td=$&tck
  let ts = mn(tsa, tsb)
  let tn = tck + tc - 20e-9
  meas tran tcn when v(CLK)=$&dh rise=1 td=$&tn
  meas tran us find ud at=$&ts
  meas tran yh find yd at=$&tcn
  let e = (yh - us)/2
  if ($k lt 4)
    let e0 = e0 + e
  end
  if ($k gt 4) and ($k lt 8)
    let ep = ep + e
  end
  if ($k gt 8)
    let en = en + e
  end
end
let err0_mv = 1e3*e0
let errp_mv = 1e3*ep
let errn_mv = 1e3*en
let err0_frac = e0/fs
let errp_frac = ep/fs
let errn_frac = en/fs
let even_mv = 1e3*(ep + en)/2
let gain_err = (ep - en)/(2*fs)

echo "sah_edges: settling after the swap 0 to +FS (sample ks+4)"
* from the new set's hld rising to the last exit from +-0.01% of FS (80 uV) of yt's value
* 3 ns before CLK falls
let tk = 0.1e-6 + (ks + 4)*tc - 20e-9
meas tran tck when v(CLK)=$&dh rise=1 td=$&tk
meas tran tha when v(hldA)=$&ah rise=1 td=$&tck
meas tran thb when v(hldB)=$&ah rise=1 td=$&tck
let ts = mn(tha, thb)
meas tran tcf when v(CLK)=$&dh fall=1 td=$&tck
let tf = tcf - 3e-9
meas tran y_fin find yd at=$&tf
let eabs = abs(yd - y_fin)
meas tran t_last when eabs=80e-6 cross=last from=$&ts to=$&tf
let settle_ns = 1e9*(t_last - ts)

echo "sah_edges: kick area, steady holds at +FS (samples ks+5, 6) and -FS (samples ks+10, 11)"
echo "  kick_p/n_frac: mean of yt - y_held from hold break to hold break over y_held, y_held at CLK rising"
echo "  kick_adc_p/n_frac: mean of yt from CLK rising to CLK rising minus the ADC capacitors 0.3 ns before CLK rising, over the same"
* kick_p/n_frac: mean of yt - y_held over a hold, from the old set's hld falling to the next,
*   over y_held, y_held = yt at the next CLK rising (50%); one hold of each set, averaged
* kick_adc_p/n_frac: the tone bench's reading of the same holds: mean of yt from CLK rising to
*   CLK rising, minus the ADC capacitors' voltage 0.3 ns before that CLK rising, over the same
foreach k 5 6 10 11
  let tk = 0.1e-6 + (ks + $k)*tc - 20e-9
  meas tran tck when v(CLK)=$&dh rise=1 td=$&tk
  let tn = tck + tc - 20e-9
  meas tran tcn when v(CLK)=$&dh rise=1 td=$&tn
  meas tran tba when v(hldA)=$&ah fall=1 td=$&tck
  meas tran tbb when v(hldB)=$&ah fall=1 td=$&tck
  let ta = mn(tba, tbb)
  meas tran tba when v(hldA)=$&ah fall=1 td=$&tcn
  meas tran tbb when v(hldB)=$&ah fall=1 td=$&tcn
  let tb = mn(tba, tbb)
  meas tran yh find yd at=$&tcn
  meas tran ym avg yd from=$&ta to=$&tb
  let kick_$k = (ym - yh)/yh
  let tr = tcn - 0.3e-9
  meas tran yadc find ad at=$&tr
  meas tran ymc avg yd from=$&tck to=$&tcn
  let kadc_$k = (ymc - yadc)/yadc
end
let kick_p_frac = (kick_5 + kick_6)/2
let kick_n_frac = (kick_10 + kick_11)/2
let kick_adc_p_frac = (kadc_5 + kadc_6)/2
let kick_adc_n_frac = (kadc_10 + kadc_11)/2

echo "sah_edges: feedthrough of the u2 step into the held yt (hold of sample ks+7)"
* Hold ks+7 is not steady: the input steps +FS to -FS inside it, 95 ns before CLK rising.
let tstp = 0.1e-6 + (ks + 8)*tc - 95e-9
let tb4 = tstp - 2e-9
meas tran tc8 when v(CLK)=$&dh rise=1 td=$&tstp
let taf = tc8 - 3e-9
meas tran yb4 find yd at=$&tb4
meas tran yaf find yd at=$&taf
meas tran ub4 find ud at=$&tb4
meas tran uaf find ud at=$&taf
* Subtract the drift of the same window in hold ks+5, held by the same set at the same +FS
* with a steady input, because a hold drifts by about 1e-4 of FS without any step.
let tk = tstp - 2*tc
meas tran tc6 when v(CLK)=$&dh rise=1 td=$&tk
let tb4s = tc6 - (tc8 - tb4)
let tafs = tc6 - 3e-9
meas tran yb4s find yd at=$&tb4s
meas tran yafs find yd at=$&tafs
let drift_frac = (yafs - yb4s)/(uaf - ub4)
let feed_raw_frac = (yaf - yb4)/(uaf - ub4)
let feed_frac = feed_raw_frac - drift_frac
let feed_db = 20*log10(abs(feed_frac) + 1e-12)

echo "sah_edges: common mode of yt over the last period"
let tk = 0.1e-6 + (ks + 11)*tc
let tn = tk + tc
let ycmv = v(ytp) + v(ytn)
meas tran ycm avg ycmv from=$&tk to=$&tn
meas tran vcmm avg v(vcm) from=$&tk to=$&tn
let ytcm_mv = 1e3*(ycm/2 - vcmm)

echo "err0_mv = $&err0_mv"
echo "errp_mv = $&errp_mv"
echo "errn_mv = $&errn_mv"
echo "err0_frac = $&err0_frac"
echo "errp_frac = $&errp_frac"
echo "errn_frac = $&errn_frac"
echo "even_mv = $&even_mv"
echo "gain_err = $&gain_err"
echo "settle_ns = $&settle_ns"
echo "kick_p_frac = $&kick_p_frac"
echo "kick_n_frac = $&kick_n_frac"
echo "kick_adc_p_frac = $&kick_adc_p_frac"
echo "kick_adc_n_frac = $&kick_adc_n_frac"
echo "feed_raw_frac = $&feed_raw_frac"
echo "feed_frac = $&feed_frac"
echo "feed_db = $&feed_db"
echo "ytcm_mv = $&ytcm_mv"
.endc
.end
