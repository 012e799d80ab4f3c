selaaf noise bench -- input-referred noise 20 Hz to 20 kHz, an estimate from .noise
* sah, ota_int, ota_sh and bias come from signoff's netlist (extracted where drawn).
* Stand-ins: .noise has no clock, so the loop runs in continuous time with a unity zero-order
* hold (Eyp, Eyn) in place of the sample-and-hold, and each switched-capacitor CMFB, which has
* no DC path in .noise, gets a continuous equivalent that only sets the operating point.
.include cells/int1.spice
.include cells/int2.spice
* KLU breaks .noise
.options sparse
* 1 Tohm from every node to ground, and 300 Newton iterations for the operating point and
* for each gmin step (ngspice's 100 and 50): with less, gmin stepping fails at some corners
.options rshunt=1e12 itl1=300 itl2=300

* supplies and static phases
Vdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Ven en_hv 0 {vdd}
Vrst rst_hv 0 0
Vrstb rst_hvb 0 {vdd}
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* bias cell: one output per OTA through an ammeter, vcm
Xbias AVDD DVDD 0 en_hv ib1 ib2 ib3 vcm bias_ok bias
Vib1 ib1 ibn1 0
Vib2 ib2 ibn2 0
Vib3 ib3 ibn3 0

* ---- loop in continuous time: source, int1, int2, a noiseless unity S/H
* source 1 kohm per side (shown apart)
Vcmin cmin 0 {vdd/2}
Vx srcp srcn dc 0 ac 1
Vsn srcn cmin 0
Rsp srcp INP 1k
Rsn srcn INN 1k
X1 AVDD 0 INP INN ytp ytn u1p u1n vcm ibn1 p1 p1b p2 p2b rst_hv rst_hvb en_hv int1
X2 AVDD 0 u1p u1n ytp ytn u2p u2n vcm ibn2 p1 p1b p2 p2b rst_hv rst_hvb en_hv int2
* unity zero-order hold
Eyp ytp 0 u2p 0 1
Eyn ytn 0 u2n 0 1
* continuous CMFB: cmc = vbp + (output CM - vcm) through 1 GH, open at every analysed frequency
B1cm c1ref 0 v = v(x1.xota.vbp) + 0.5*(v(u1p)+v(u1n)) - v(vcm)
L1cm c1ref x1.xota.cmc 1e9
B2cm c2ref 0 v = v(x2.xota.vbp) + 0.5*(v(u2p)+v(u2n)) - v(vcm)
L2cm c2ref x2.xota.cmc 1e9

* ---- hold: set A holding, set B tracking u2 at vcm
* The hold hangs on a copy of vcm: in the loop its Rfb1 and Rfb2 end on the integrators'
* virtual grounds, not on the bias cell's divider, which they would pull off AVDD/2.
Evcm vcm_hold 0 vcm 0 1
XS AVDD 0 vcm_hold vcm_hold hytp hytn houtp houtn vcm_hold ibn3 p1 p1b p2 p2b
+ lo hi lo hi hi lo hi lo
+ hi lo hi lo lo hi lo hi en_hv sah
* Rfb1 || Rfb2 per side (their noise is the loop's); the ADC's 2 pF per side
Rfbp hytp vcm_hold 100k noisy=0
Rfbn hytn vcm_hold 100k noisy=0
Cadp houtp 0 2p
Cadn houtn 0 2p
* The hold inputs and ota_sh's CMFB node have no DC path: 1 Gohm noiseless paths from ideal
* sources close them below 1 Hz; the one to cmfb is ota_sh's continuous CMFB.
Egp gpdc 0 vol='v(vcm)-0.5*(v(hytp)-v(hytn))'
Egn gndc 0 vol='v(vcm)+0.5*(v(hytp)-v(hytn))'
Rgp gpdc xs.vgp 1e9 noisy=0
Rgn gndc xs.vgn 1e9 noisy=0
Ecm cmdc 0 vol='v(ibn3)+0.5*(v(hytp)+v(hytn))-v(vcm)'
* ota_sh's CMFB node is xs.xota.cmfb in the schematic and xs.xota_cmfb in the extracted
* netlist; the resistor to the name that does not exist ends on a node of its own
Rcm cmdc xs.xota.cmfb 1e9 noisy=0
Rcmx cmdc xs.xota_cmfb 1e9 noisy=0
Vdum hdum 0 dc 0 ac 1
Rdum hdum 0 1k noisy=0

* Nodesets on vcm and the integrator outputs only: one on both ends of an OTA holds its loop
* open while ngspice starts, and ota_sh's inner nodes then run into the junctions.
.nodeset v(vcm)={vdd/2} v(u1p)={vdd/2} v(u1n)={vdd/2} v(u2p)={vdd/2} v(u2n)={vdd/2}

.control
set noaskquit
set filetype=ascii
* no transient fallback: an operating point that ngspice cannot solve is an error
optran 1 1 1 0 1u 0
op
let ib1_ua = 1e6*i(vib1)
let ib2_ua = 1e6*i(vib2)
let ib3_ua = 1e6*i(vib3)
echo "bias currents: int1 $&ib1_ua uA, int2 $&ib2_ua uA, ota_sh $&ib3_ua uA"
let u1_dm_mv = 1e3*v(u1p,u1n)
let u2_dm_mv = 1e3*v(u2p,u2n)
let hold_dm_mv = 1e3*v(hytp,hytn)
echo "differential outputs: u1 $&u1_dm_mv mV, u2 $&u2_dm_mv mV, hold $&hold_dm_mv mV"
* operating point, judged by design/noise.py
let vcm_v = v(vcm)
let u1_cm_v = 0.5*(v(u1p)+v(u1n))
let u2_cm_v = 0.5*(v(u2p)+v(u2n))
let yt_cm_v = 0.5*(v(hytp)+v(hytn))
echo "vcm_v = $&vcm_v"
echo "u1_cm_v = $&u1_cm_v"
echo "u2_cm_v = $&u2_cm_v"
echo "yt_cm_v = $&yt_cm_v"

* loop: input-referred density from the source to yt, in band
noise v(ytp,ytn) Vx dec 20 20 20k 1
setplot noise2
write noise_loop.raw

* hold: output noise at the pins from the band edge up, which the ADC samples and folds
noise v(houtp,houtn) Vdum dec 20 20k 10g 1
setplot noise4
write noise_hold.raw
.endc
.end
