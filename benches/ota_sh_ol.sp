ota_sh_ol -- ota_sh open loop
.include cells/ota_sh.spice
Vdd avdd 0 {vdd}
* ibn stand-ins on their own supply, outside iavdd
Vref avddr 0 {vdd}
Vcm vcm 0 {vdd/2}
Iref avddr ibn 5u
Ven en_hv 0 {vdd}
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}

* ==== fixture 1: open loop, AC and slew rate ====
Xd avdd 0 inp inn outp outn vcm ibn p1 p1b p2 p2b en_hv ota_sh
* DC-only loop: inputs = vcm -+ vod/2 through 1e9 ohm (noiseless)
Efp fbp 0 vol='v(vcm)-0.5*(v(outp)-v(outn))'
Efn fbn 0 vol='v(vcm)+0.5*(v(outp)-v(outn))'
Rfp fbp inp 1e9 noisy=0
Rfn fbn inn 1e9 noisy=0
* AC drive through 1 F
Vac acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Cip acp inp 1
Cin acn inn 1
* DC-only CMFB at the cmfb node
Ecm cmdc 0 vol='v(ibn)+0.5*(v(outp)+v(outn))-v(vcm)'
Rcm cmdc xd.cmfb 1e9 noisy=0
* loads
XRfbp outp vcm 0 rppd w=0.5u l=196.8u b=0
XRfbn outn vcm 0 rppd w=0.5u l=196.8u b=0
XRop outp adp 0 rppd w=1u l=30.9u b=0
XRon outn adn 0 rppd w=1u l=30.9u b=0
Cadp adp 0 2p
Cadn adn 0 2p

* ==== fixture 4: slew rate, capacitive inverting stage, input step 0.5 ns ====
Vdd4 avdd4 0 {vdd}
Iref4 avddr ibn4 5u
Xr avdd4 0 rinp rinn routp routn vcm ibn4 p1 p1b p2 p2b en_hv ota_sh
Erfp rfbp 0 vol='v(vcm)-0.5*(v(routp)-v(routn))'
Erfn rfbn 0 vol='v(vcm)+0.5*(v(routp)-v(routn))'
Rrfp rfbp rinp 1e9 noisy=0
Rrfn rfbn rinn 1e9 noisy=0
Vstp stp 0 PWL(0 {vdd/2-0.4} 100n {vdd/2-0.4} 100.5n {vdd/2+0.4})
Vstn stn 0 PWL(0 {vdd/2+0.4} 100n {vdd/2+0.4} 100.5n {vdd/2-0.4})
XCsip rinn stp cap_cmim w=25.8u l=25.8u
XCsin rinp stn cap_cmim w=25.8u l=25.8u
XCfp rinn routp cap_cmim w=25.8u l=25.8u
XCfn rinp routn cap_cmim w=25.8u l=25.8u
Ecm4 cmdc4 0 vol='v(ibn4)+0.5*(v(routp)+v(routn))-v(vcm)'
Rcm4 cmdc4 xr.cmfb 1e9 noisy=0
XRfbp4 routp vcm 0 rppd w=0.5u l=196.8u b=0
XRfbn4 routn vcm 0 rppd w=0.5u l=196.8u b=0
XRop4 routp radp 0 rppd w=1u l=30.9u b=0
XRon4 routn radn 0 rppd w=1u l=30.9u b=0
Cradp radp 0 2p
Cradn radn 0 2p

* ==== fixture 5: off (en_hv low, no reference current, vcm at VSS) ====
Vdd5 avdd5 0 {vdd}
Ioff avddr ibn5 0
Voff en_off 0 0
Vcm0 vcm0 0 0
Xo avdd5 0 vcm0 vcm0 ooutp ooutn vcm0 ibn5 p1 p1b p2 p2b en_off ota_sh
XRfbp5 ooutp vcm0 0 rppd w=0.5u l=196.8u b=0
XRfbn5 ooutn vcm0 0 rppd w=0.5u l=196.8u b=0
XRop5 ooutp oadp 0 rppd w=1u l=30.9u b=0
XRon5 ooutn oadn 0 rppd w=1u l=30.9u b=0
Coadp oadp 0 2p
Coadn oadn 0 2p

* ==== fixture 2: output swing (ideal DC loop sets vod = vt) ====
Vdd2 avdd2 0 {vdd}
Iref2 avddr ibn2 5u
Xs avdd2 0 sinp sinn soutp soutn vcm ibn2 p1 p1b p2 p2b en_hv ota_sh
Vt vt 0 0
Evid vide 0 vol='-1e3*(v(soutp)-v(soutn)-v(vt))'
* DC only: in a transient the 1e9 H and 1 nF hold vid, so this loop does not run there
Lvid vide vid 1e9
Cvid vid 0 1n
Esp sinp vcm vid 0 0.5
Esn sinn vcm vid 0 -0.5
Ecm2 cmdc2 0 vol='v(ibn2)+0.5*(v(soutp)+v(soutn))-v(vcm)'
Rcm2 cmdc2 xs.cmfb 1e9 noisy=0
XRfbp2 soutp vcm 0 rppd w=0.5u l=196.8u b=0
XRfbn2 soutn vcm 0 rppd w=0.5u l=196.8u b=0

* ==== fixture 3: hold noise (sah, set A holding) ====
* This fixture has found no operating point since ota_sh's larger sink and off-state clamp
* (doc/failures.md); the run stalls here.
Vdd3 avdd3 0 {vdd}
Iref3 avddr ibn3 5u
Vhi hi 0 {vdd}
Vlo lo 0 0
Xh avdd3 0 vcm vcm hytp hytn houtp houtn vcm ibn3 p1 p1b p2 p2b
+ lo hi lo hi hi lo hi lo hi lo hi lo lo hi lo hi en_hv sah
Ehgp hgpdc 0 vol='v(vcm)-0.5*(v(hytp)-v(hytn))'
Ehgn hgndc 0 vol='v(vcm)+0.5*(v(hytp)-v(hytn))'
Rhgp hgpdc xh.vgp 1e9 noisy=0
Rhgn hgndc xh.vgn 1e9 noisy=0
Ecm3 cmdc3 0 vol='v(ibn3)+0.5*(v(hytp)+v(hytn))-v(vcm)'
Rcm3 cmdc3 xh.xota.cmfb 1e9 noisy=0
XRfbp3 hytp vcm 0 rppd w=0.5u l=196.8u b=0
XRfbn3 hytn vcm 0 rppd w=0.5u l=196.8u b=0
* the noise analysis' input source (a dummy: the figure is output noise)
Vnz nz 0 dc 0 ac 1
Rnz nz 0 1k noisy=0
Chadp houtp 0 2p
Chadn houtn 0 2p

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xd.cmfb)=0.8 v(xd.md)={vdd-1}
+ v(soutp)={vdd/2} v(soutn)={vdd/2} v(xs.cmfb)=0.8 v(xs.md)={vdd-1}
+ v(hytp)={vdd/2} v(hytn)={vdd/2} v(xh.xota.cmfb)=0.8 v(xh.xota.md)={vdd-1}
+ v(routp)={vdd/2} v(routn)={vdd/2} v(xr.cmfb)=0.8 v(xr.md)={vdd-1}

.control
set num_threads=1
op
let iavdd_ua = -1e6*i(vdd)
echo "iavdd_ua = $&iavdd_ua"
let vv = v(avdd)
set vdd_v = "$&vv"
* ---- open-loop gain
ac dec 20 10 2g
let ad = v(outp)-v(outn)
let addb = db(ad)
meas ac a0_db find addb at=10
meas ac f_u when addb=0 fall=1
let gbw_mhz = f_u/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
* ---- swing
dc Vt -3 3 0.01
let vod = v(soutp)-v(soutn)
let ainc = deriv(vod)/deriv(v(vid))
meas dc apk max ainc
let ahalf = apk/2
meas dc vpos find vod when ainc=ahalf cross=last
meas dc vneg find vod when ainc=ahalf cross=1
let sp = vpos/2
let sn = -vneg/2
let swing_v = sp
if sn < sp
  let swing_v = sn
end
echo "swing_v = $&swing_v"
* ---- slew rate (inverting capacitive stage, 1.6 V differential output step)
tran 0.02n 400n 0 0.1n
let vo = v(routp)-v(routn)
let dvo = abs(deriv(vo))
meas tran srmax max dvo from=110n to=300n
let sr_vus = srmax/1e6
echo "sr_vus = $&sr_vus"
* ---- off current, fixture 5, from the same transient after 300 ns
meas tran ioff avg i(vdd5) from=300n to=400n
let off_na = -1e9*ioff
echo "off_na = $&off_na"
meas tran off_vocm_v avg v(ooutp) from=300n to=400n
* ---- hold noise at yt
noise v(hytp,hytn) Vnz dec 20 1k 1g
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"
noise v(houtp,houtn) Vnz dec 20 1k 1g
let noise_pins_uv = 1e6*onoise_total
echo "noise_pins_uv = $&noise_pins_uv"
.endc
.end
