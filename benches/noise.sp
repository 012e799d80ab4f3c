selaaf noise bench -- input-referred noise, 20 Hz to 20 kHz: an estimate from .noise
* Serves the row noise (noise.in_uvrms); DR-6. ngspice has no periodic noise analysis and its
* devices are silent in transient, so the figure is an estimate that combines .noise runs of
* the pieces at valid operating points with the loop's transfer:
*  A) the loop in continuous time: int1 and int2 as transistors (their rppd resistors, OTAs and
*     reset switches), closed through a noiseless unity buffer standing in for the S/H (in
*     band the zero-order hold is 1 within 0.06 dB: design/coeffs.py). .noise from the source
*     (1 kohm per side, noiseless here: its noise is the source's) to yt gives the input-
*     referred density; inoise_total integrates it from 20 Hz to 20 kHz -> a_uvrms.
*  B) the hold noise that the ADC samples (DR-6): sah as transistors with set A holding (static
*     phases), ota_sh with its real loads (Rfb1||Rfb2 = 100 kohm per side to vcm, noiseless
*     here as their noise is in A; Ro and the ADC's 2 pF per side at the pins). The total
*     output noise at the pins from 20 kHz to 10 GHz is sampled by the ADC and folds, white,
*     over 0..fs/2: its in-band share is 1/OSR, not shaped by the loop -> b_uvrms =
*     onoise_total / sqrt(64). (Below 20 kHz the hold noise is a held-value error that the
*     loop shapes with the NTF; it is left out of B.) The kT/C noise of Cs is NTF-shaped too.
*  in_uvrms = sqrt(a^2 + b^2), input-referred (the in-band gain is 1).
* Conditions: AVDD = {vdd}, .temp of the corner; each OTA from an ideal 5 uA into ibn (the bias
*   block's output stands in); vcm an ideal AVDD/2 source; CMFB phases static in p1; en_hv
*   high, rst_hv low. Bench-only DC paths (1 GH inductors, 1 Gohm noiseless resistors from
*   ideal sources) set the CMFB nodes and the floating hold inputs; they act below 1 Hz.
* Run: a few seconds (one operating point, two .noise sweeps).
.include cells/int1.spice
.include cells/int2.spice
.include cells/sah.spice

Vdd AVDD 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcmin cmin 0 {vdd/2}
Iref1 AVDD ibn1 5u
Iref2 AVDD ibn2 5u
Iref3 AVDD ibn3 5u
Ven en_hv 0 {vdd}
Vrst rst_hv 0 0
Vrstb rst_hvb 0 {vdd}
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* ---- A: the loop in continuous time
Vx srcp srcn dc 0 ac 1
Vsn srcn cmin 0
Rsp srcp INP 1k noisy=0
Rsn srcn INN 1k noisy=0
X1 AVDD 0 INP INN ytp ytn u1p u1n vcm ibn1 p1 p1b p2 p2b rst_hv rst_hvb en_hv int1
X2 AVDD 0 u1p u1n ytp ytn u2p u2n vcm ibn2 p1 p1b p2 p2b rst_hv rst_hvb en_hv int2
Eyp ytp 0 u2p 0 1
Eyn ytn 0 u2n 0 1
* CMFB nodes: cmc = vbp + (output CM - vcm), through 1 GH (open at every analysed frequency)
B1cm c1ref 0 v = v(x1.xota.vbp) + 0.5*(v(u1p)+v(u1n)) - v(vcm)
L1cm c1ref x1.xota.cmc 1e9
B2cm c2ref 0 v = v(x2.xota.vbp) + 0.5*(v(u2p)+v(u2n)) - v(vcm)
L2cm c2ref x2.xota.cmc 1e9

* ---- B: the hold, set A holding, set B tracking u2 (at vcm)
XS AVDD 0 vcm vcm hytp hytn houtp houtn vcm ibn3 p1 p1b p2 p2b
+ lo hi lo hi hi lo hi hi hi lo lo hi en_hv sah
Rfbp hytp vcm 100k noisy=0
Rfbn hytn vcm 100k noisy=0
Cadp houtp 0 2p
Cadn houtn 0 2p
* the hold inputs float at DC: 1 Gohm noiseless paths from ideal sources that close the loop
Egp gpdc 0 vol='v(vcm)-0.5*(v(hytp)-v(hytn))'
Egn gndc 0 vol='v(vcm)+0.5*(v(hytp)-v(hytn))'
Rgp gpdc xs.vgp 1e9 noisy=0
Rgn gndc xs.vgn 1e9 noisy=0
Ecm cmdc 0 vol='v(ibn3)+0.5*(v(hytp)+v(hytn))-v(vcm)'
Rcm cmdc xs.xota.cmfb 1e9 noisy=0
Vdum hdum 0 dc 0 ac 1
Rdum hdum 0 1k noisy=0

.nodeset v(u1p)={vdd/2} v(u1n)={vdd/2} v(u2p)={vdd/2} v(u2n)={vdd/2}
+ v(hytp)={vdd/2} v(hytn)={vdd/2} v(xs.vgp)={vdd/2} v(xs.vgn)={vdd/2}

.control
set noaskquit
op
print v(u1p,u1n) v(u2p,u2n) v(hytp,hytn) 0.5*(v(u1p)+v(u1n)) 0.5*(v(hytp)+v(hytn))
noise v(ytp,ytn) Vx dec 20 20 20k
setplot noise2
let a_uvrms = 1e6*inoise_total
print a_uvrms
set av = "$&a_uvrms"
noise v(houtp,houtn) Vdum dec 20 20k 10g
setplot noise4
let hold_pins_uvrms = 1e6*onoise_total
let b_uvrms = hold_pins_uvrms/sqrt(64)
print hold_pins_uvrms
print b_uvrms
let in_uvrms = sqrt($av^2 + b_uvrms^2)
print in_uvrms
.endc
.end
