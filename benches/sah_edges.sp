sah_edges -- ping-pong flip-around sample-and-hold: held error, swap settling, kick area
* What: sah (with its ota_sh) driven by its sampling phases; prints the held error at input
*   0, +FS and -FS (held yt minus the input at the sampling instant, differential), its even
*   part (sampled-charge offset) and residual gain error, the settling time of yt after a
*   swap, and the kick area.
* Conditions: CLK period 390.625 ns (2.56 MHz), CLK high in the first half.  Sample edge at
*   CLK rising + d, d = 10 ns: tracking set's trk_e falls (+0), its trk (+2 ns), holding set's
*   hld falls (+4 ns), new set's hld rises (+6 ns), old set's trk_e and trk rise (+8 ns); all
*   phases and complements are PWL pulses with 0.5 ns edges.  CMFB phases (assumed clkgen
*   placement): p2 (switched caps on the outputs) from CLK falling + 1 ns to 60 ns before CLK
*   rising, p1 from 58.5 ns before CLK rising to CLK falling - 1.5 ns, so no CMFB edge lands
*   near the ADC's sampling instant.
*   Input u2: AVDD/2 +- vd/2 through 500 ohm per side (int2's output impedance); vd = 0 for
*   periods 0-3, +0.8 V (+FS) for periods 4-7, -0.8 V (-FS) for periods 8-11, each change
*   95 ns before a CLK rising edge.  yt loaded by 100 kohm rppd per side to vcm (Rfb1||Rfb2);
*   outp/outn by the ADC model: 2 pF per side through an ideal switch closed while CLK is
*   low, reset to AVDD/2 while CLK is high.  Bias: an ideal 5 uA current from AVDD into ibn;
*   vcm from an ideal AVDD/2 source.  en_hv high.
* Operating point: bench-only DC paths (1e9 H inductors from ideal sources) define the
*   ota_sh inputs (floating in hold) and the CMFB node; with 1e9 H they carry no current
*   during the transient, so they only set the starting charges.
* Figures (differential, held value read at CLK rising, input read at the trk_e edge):
*   err0_mv, errp_mv, errn_mv: held error at 0, +FS, -FS (mean of the A and B samples);
*   err0_frac, errp_frac, errn_frac: the same as a fraction of FS (0.8 V);
*   even_mv = (errp + errn)/2; gain_err = (errp - errn)/(2 FS) (fraction);
*   settle_ns: from the new set's hld edge to the last time yt leaves +-0.01% of FS (80 uV)
*     of its value 3 ns before CLK falls (before the p1 edge), on the swap 0 -> +FS (period 4);
*   kick_p_frac, kick_n_frac: mean of yt - y_held over one hold window (from the old set's
*     hld edge to the next one), over y_held, in a steady hold at +FS (period 6) and -FS
*     (period 10), y_held read at the next CLK rising edge.
* Serves: design of sah/ota_sh (make target, no locked row); DR-1, DR-8.
* Run time: 4.72 us transient, about 30 s at one corner.

.include cells/sah.spice
.param tclk=390.625n d=10n fs=0.8
Vdd avdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vadc vadc 0 {vdd/2}
Iref avdd ibn 5u
Ven en_hv 0 {vdd}

* ---- input u2: 500 ohm per side
Vd vd 0 PWL(0 0 {4*tclk-95n} 0 {4*tclk-94.5n} {fs} {8*tclk-95n} {fs} {8*tclk-94.5n} {-fs})
Esp srcp vcm vd 0 0.5
Esn srcn vcm vd 0 -0.5
Rsp srcp inp 500
Rsn srcn inn 500

* ---- CMFB phases
Vp1 p1 0 PULSE({vdd} 0 {tclk/2-1.5n} 0.5n 0.5n {tclk/2-58.5n} {tclk})
Vp1b p1b 0 PULSE(0 {vdd} {tclk/2-1.5n} 0.5n 0.5n {tclk/2-58.5n} {tclk})
Vp2 p2 0 PULSE(0 {vdd} {tclk/2+0.5n} 0.5n 0.5n {tclk/2-61n} {tclk})
Vp2b p2b 0 PULSE({vdd} 0 {tclk/2+0.5n} 0.5n 0.5n {tclk/2-61n} {tclk})

* ---- S/H phases, period 2*tclk; set A samples at even periods, set B at odd ones
VtrkA_e trkA_e 0 PULSE({vdd} 0 {d} 0.5n 0.5n {tclk+7.5n} {2*tclk})
VtrkA_eb trkA_eb 0 PULSE(0 {vdd} {d} 0.5n 0.5n {tclk+7.5n} {2*tclk})
VtrkA trkA 0 PULSE({vdd} 0 {d+2n} 0.5n 0.5n {tclk+5.5n} {2*tclk})
VtrkAb trkAb 0 PULSE(0 {vdd} {d+2n} 0.5n 0.5n {tclk+5.5n} {2*tclk})
VhldA hldA 0 PULSE(0 {vdd} {d+6n} 0.5n 0.5n {tclk-2.5n} {2*tclk})
VhldAb hldAb 0 PULSE({vdd} 0 {d+6n} 0.5n 0.5n {tclk-2.5n} {2*tclk})
VtrkB_e trkB_e 0 PULSE(0 {vdd} {d+8n} 0.5n 0.5n {tclk-8.5n} {2*tclk})
VtrkB_eb trkB_eb 0 PULSE({vdd} 0 {d+8n} 0.5n 0.5n {tclk-8.5n} {2*tclk})
VtrkB trkB 0 PULSE(0 {vdd} {d+8n} 0.5n 0.5n {tclk-6.5n} {2*tclk})
VtrkBb trkBb 0 PULSE({vdd} 0 {d+8n} 0.5n 0.5n {tclk-6.5n} {2*tclk})
VhldB hldB 0 PULSE({vdd} 0 {d+4n} 0.5n 0.5n {tclk+1.5n} {2*tclk})
VhldBb hldBb 0 PULSE(0 {vdd} {d+4n} 0.5n 0.5n {tclk+1.5n} {2*tclk})

Xdut avdd 0 inp inn ytp ytn outp outn vcm ibn p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb trkB trkBb trkB_e trkB_eb hldB hldBb en_hv sah

* ---- loads: Rfb1||Rfb2 = 100 kohm per side to vcm (rppd), ADC 2 pF per side
XRfbp ytp vcm 0 rppd w=0.5u l=196.8u b=0
XRfbn ytn vcm 0 rppd w=0.5u l=196.8u b=0
Vclk clk 0 PULSE(1 0 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Vclkb clkb 0 PULSE(0 1 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
.model adcsw sw vt=0.5 vh=0 ron=10 roff=1e12
Sadp outp adcp clkb 0 adcsw
Sadn outn adcn clkb 0 adcsw
Srsp adcp vadc clk 0 adcsw
Srsn adcn vadc clk 0 adcsw
Cadp adcp 0 2p
Cadn adcn 0 2p

* ---- operating point only (see header): DC feedback for the hold loop, DC CMFB
Egp gpdc 0 vol='v(vcm)-0.5*(v(ytp)-v(ytn))'
Egn gndc 0 vol='v(vcm)+0.5*(v(ytp)-v(ytn))'
Lgp gpdc xdut.vgp 1e9
Lgn gndc xdut.vgn 1e9
Ecm cmdc 0 vol='v(ibn)+0.5*(v(ytp)+v(ytn))-v(vcm)'
Lcm cmdc xdut.xota.cmfb 1e9
.nodeset v(ytp)={vdd/2} v(ytn)={vdd/2} v(xdut.xota.cmfb)=0.8 v(xdut.xota.md)={vdd-1}
+ v(xdut.vgp)={vdd/2} v(xdut.vgn)={vdd/2} v(xdut.xota.x1p)={vdd-0.9} v(xdut.xota.x1n)={vdd-0.9} v(xdut.xota.tail)={vdd/2-0.8}
* 1e15 ohm from every node to ground: helps the operating point converge at the slow corner
.options rshunt=1e15

.control
set num_threads=1
save v(ytp) v(ytn) v(inp) v(inn) v(outp) v(outn)
tran 0.05n 4.72u 0 0.25n
let tc = 390.625e-9
let dd = 10e-9
let fs = 0.8
let yd = v(ytp)-v(ytn)
let ud = v(inp)-v(inn)
* held error: sample at k*T+d (+0.25 ns, mid trk_e edge), held value at (k+1)*T
let ok = 1
let t0 = 2*tc+dd+0.25e-9
let t1 = 3*tc
meas tran u_0a find ud at=$&t0
meas tran y_0a find yd at=$&t1
let t0 = 3*tc+dd+0.25e-9
let t1 = 4*tc
meas tran u_0b find ud at=$&t0
meas tran y_0b find yd at=$&t1
let t0 = 6*tc+dd+0.25e-9
let t1 = 7*tc
meas tran u_pa find ud at=$&t0
meas tran y_pa find yd at=$&t1
let t0 = 7*tc+dd+0.25e-9
let t1 = 8*tc
meas tran u_pb find ud at=$&t0
meas tran y_pb find yd at=$&t1
let t0 = 10*tc+dd+0.25e-9
let t1 = 11*tc
meas tran u_na find ud at=$&t0
meas tran y_na find yd at=$&t1
let t0 = 11*tc+dd+0.25e-9
let t1 = 12*tc
meas tran u_nb find ud at=$&t0
meas tran y_nb find yd at=$&t1
let e0 = 0.5*((y_0a-u_0a)+(y_0b-u_0b))
let ep = 0.5*((y_pa-u_pa)+(y_pb-u_pb))
let en = 0.5*((y_na-u_na)+(y_nb-u_nb))
let err0_mv = 1e3*e0
let errp_mv = 1e3*ep
let errn_mv = 1e3*en
let err0_frac = e0/fs
let errp_frac = ep/fs
let errn_frac = en/fs
let even_mv = 1e3*0.5*(ep+en)
let gain_err = (ep-en)/(2*fs)
echo "err0_mv = $&err0_mv"
echo "errp_mv = $&errp_mv"
echo "errn_mv = $&errn_mv"
echo "err0_frac = $&err0_frac"
echo "errp_frac = $&errp_frac"
echo "errn_frac = $&errn_frac"
echo "even_mv = $&even_mv"
echo "gain_err = $&gain_err"
* settling after the swap 0 -> +FS (period 4)
let ts = 4*tc+dd+6.25e-9
let tf = 4*tc+tc/2-3e-9
meas tran y_fin find yd at=$&tf
let eabs = abs(yd-y_fin)
meas tran t_last when eabs=80e-6 cross=last from=$&ts to=$&tf
let settle_ns = 1e9*(t_last-ts)
echo "settle_ns = $&settle_ns"
* kick area in steady holds at +FS (period 6) and -FS (period 10)
let ta = 6*tc+dd+4e-9
let tb = 7*tc+dd+4e-9
let th = 7*tc
meas tran yh_p find yd at=$&th
meas tran ym_p avg yd from=$&ta to=$&tb
let kick_p_frac = (ym_p-yh_p)/yh_p
echo "kick_p_frac = $&kick_p_frac"
let ta = 10*tc+dd+4e-9
let tb = 11*tc+dd+4e-9
let th = 11*tc
meas tran yh_n find yd at=$&th
meas tran ym_n avg yd from=$&ta to=$&tb
let kick_n_frac = (ym_n-yh_n)/yh_n
echo "kick_n_frac = $&kick_n_frac"
.endc
.end
