sah_hold -- sample-and-hold swap settling and held gain error
.param tclk=390.625n d=10n fs=0.8

* supplies, bias 5 uA, vcm at AVDD/2
Vdd avdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vadc vadc 0 {vdd/2}
Iref avdd ibn 5u
Ven en_hv 0 {vdd}

* input u2: 0 for periods 0-1, +FS for 2-5, -FS from 6, 500 ohm per side
Vd vd 0 PWL(0 0 {2*tclk-95n} 0 {2*tclk-94.5n} {fs} {6*tclk-95n} {fs} {6*tclk-94.5n} {-fs})
Esp srcp vcm vd 0 0.5
Esn srcn vcm vd 0 -0.5
Rsp srcp inp 500
Rsn srcn inn 500

* CMFB phases, edges at least 58 ns from CLK rising
Vp1 p1 0 PULSE({vdd} 0 {tclk/2-1.5n} 0.5n 0.5n {tclk/2-58.5n} {tclk})
Vp1b p1b 0 PULSE(0 {vdd} {tclk/2-1.5n} 0.5n 0.5n {tclk/2-58.5n} {tclk})
Vp2 p2 0 PULSE(0 {vdd} {tclk/2+0.5n} 0.5n 0.5n {tclk/2-61n} {tclk})
Vp2b p2b 0 PULSE({vdd} 0 {tclk/2+0.5n} 0.5n 0.5n {tclk/2-61n} {tclk})

* S/H phases, period 2*tclk: set A samples at even periods, set B at odd ones
VtrkA_e trkA_e 0 PULSE({vdd} 0 {d} 0.5n 0.5n {tclk+7.5n} {2*tclk})
VtrkA_eb trkA_eb 0 PULSE(0 {vdd} {d} 0.5n 0.5n {tclk+7.5n} {2*tclk})
VtrkA trkA 0 PULSE({vdd} 0 {d+2n} 0.5n 0.5n {tclk+5.5n} {2*tclk})
VtrkAb trkAb 0 PULSE(0 {vdd} {d+2n} 0.5n 0.5n {tclk+5.5n} {2*tclk})
VhldA hldA 0 PULSE(0 {vdd} {d+6n} 0.5n 0.5n {tclk-2.5n} {2*tclk})
VhldAb hldAb 0 PULSE({vdd} 0 {d+6n} 0.5n 0.5n {tclk-2.5n} {2*tclk})
VhldA_l hldA_l 0 PULSE(0 {vdd} {d+7.5n} 0.5n 0.5n {tclk-2.5n} {2*tclk})
VhldA_lb hldA_lb 0 PULSE({vdd} 0 {d+7.5n} 0.5n 0.5n {tclk-2.5n} {2*tclk})
VtrkB_e trkB_e 0 PULSE(0 {vdd} {d+8n} 0.5n 0.5n {tclk-8.5n} {2*tclk})
VtrkB_eb trkB_eb 0 PULSE({vdd} 0 {d+8n} 0.5n 0.5n {tclk-8.5n} {2*tclk})
VtrkB trkB 0 PULSE(0 {vdd} {d+8n} 0.5n 0.5n {tclk-6.5n} {2*tclk})
VtrkBb trkBb 0 PULSE({vdd} 0 {d+8n} 0.5n 0.5n {tclk-6.5n} {2*tclk})
VhldB hldB 0 PULSE({vdd} 0 {d+4n} 0.5n 0.5n {tclk+1.5n} {2*tclk})
VhldBb hldBb 0 PULSE(0 {vdd} {d+4n} 0.5n 0.5n {tclk+1.5n} {2*tclk})
VhldB_l hldB_l 0 PULSE({vdd} 0 {d+5.5n} 0.5n 0.5n {tclk+1.5n} {2*tclk})
VhldB_lb hldB_lb 0 PULSE(0 {vdd} {d+5.5n} 0.5n 0.5n {tclk+1.5n} {2*tclk})

Xdut avdd 0 inp inn ytp ytn outp outn vcm ibn p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb
+ trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb en_hv sah

* loads: Rfb1||Rfb2 100 kohm per side to vcm, ADC 2 pF per side on CLK low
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

* operating point only: 1e9 H paths set the hold loop's and the CMFB's starting charges
Egp gpdc 0 vol='v(vcm)-0.5*(v(ytp)-v(ytn))'
Egn gndc 0 vol='v(vcm)+0.5*(v(ytp)-v(ytn))'
Lgp gpdc xdut.vgp 1e9
Lgn gndc xdut.vgn 1e9
Ecm cmdc 0 vol='v(ibn)+0.5*(v(ytp)+v(ytn))-v(vcm)'
Lcm cmdc xdut.xota.cmfb 1e9
.nodeset v(ytp)={vdd/2} v(ytn)={vdd/2} v(xdut.xota.cmfb)=0.8 v(xdut.xota.md)={vdd-1}
+ v(xdut.vgp)={vdd/2} v(xdut.vgn)={vdd/2} v(xdut.xota.x1p)={vdd-0.9} v(xdut.xota.x1n)={vdd-0.9}
+ v(xdut.xota.tail)={vdd/2-0.8}
.options rshunt=1e15

.control
set num_threads=1
save v(ytp) v(ytn) v(inp) v(inn)
tran 0.05n 3.52u 0 0.25n
let tc = 390.625e-9
let dd = 10e-9
let fs = 0.8
let yd = v(ytp)-v(ytn)
let ud = v(inp)-v(inn)

* held error at +FS (periods 3 B, 4 A) and -FS (7 B, 8 A)
* Read samples that follow one of the same value and whose hold sees no input step, so the
* coupling from the other set adds nothing. Input at the trk_e edge, held value at the next
* CLK rising edge.
let t0 = 4*tc+dd+0.25e-9
let t1 = 5*tc
meas tran u_pa find ud at=$&t0
meas tran y_pa find yd at=$&t1
let t0 = 3*tc+dd+0.25e-9
let t1 = 4*tc
meas tran u_pb find ud at=$&t0
meas tran y_pb find yd at=$&t1
let t0 = 8*tc+dd+0.25e-9
let t1 = 9*tc
meas tran u_na find ud at=$&t0
meas tran y_na find yd at=$&t1
let t0 = 7*tc+dd+0.25e-9
let t1 = 8*tc
meas tran u_nb find ud at=$&t0
meas tran y_nb find yd at=$&t1
let ep = 0.5*((y_pa-u_pa)+(y_pb-u_pb))
let en = 0.5*((y_na-u_na)+(y_nb-u_nb))
let gain_err = (ep-en)/(2*fs)
echo "gain_err = $&gain_err"

* swap settling 0 -> +FS (period 2): last exit from +-0.01% of FS around the value 3 ns before CLK falls
let ts = 2*tc+dd+6.25e-9
let tf = 2*tc+tc/2-3e-9
meas tran y_fin find yd at=$&tf
let eabs = abs(yd-y_fin)
meas tran t_last when eabs=80e-6 cross=last from=$&ts to=$&tf
let settle_ns = 1e9*(t_last-ts)
echo "settle_ns = $&settle_ns"
.endc
.end
