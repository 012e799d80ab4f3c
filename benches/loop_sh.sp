loop_sh -- ota_sh loop gain in hold

* ota_sh is not a listed cell once sah is drawn: its schematic comes from here
.include cells/ota_sh.spice

Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vcm vcm 0 {vdd/2}
Ven en_hv 0 {vdd}
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* bias cell at the corner
Xbias avdd dvdd 0 en_hv ib1 ib2 ibo vcmb bias_ok bias
Vib ibo ibn 0
XLb1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=2u ng=1
XLb2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1

Xota avdd 0 vgp vgn ytpo ytno vcm ibn p1 p1b p2 p2b en_hv ota_sh

* ---- differential probe: voltage sources in series, current sources into the yt side
Vip ytp ytpo dc 0 ac 0
Vin ytn ytno dc 0 ac 0
Iip 0 ytp dc 0 ac 0
Iin 0 ytn dc 0 ac 0

* ---- set A holding: bottom plate to yt, top plate to the ota_sh input (p side to vgn)
XCsAp1 tAp bAp cap_cmim w=12.9u l=12.9u
XCsAp2 tAp bAp cap_cmim w=12.9u l=12.9u
XCsAp3 tAp bAp cap_cmim w=12.9u l=12.9u
XCsAp4 tAp bAp cap_cmim w=12.9u l=12.9u
XCsAn1 tAn bAn cap_cmim w=12.9u l=12.9u
XCsAn2 tAn bAn cap_cmim w=12.9u l=12.9u
XCsAn3 tAn bAn cap_cmim w=12.9u l=12.9u
XCsAn4 tAn bAn cap_cmim w=12.9u l=12.9u
XMhbAp_n bAp hi ytp 0 sg13_hv_nmos w=3u l=0.45u ng=1
XMhbAp_p bAp lo ytp avdd sg13_hv_pmos w=6u l=0.4u ng=1
XMhbAn_n bAn hi ytn 0 sg13_hv_nmos w=3u l=0.45u ng=1
XMhbAn_p bAn lo ytn avdd sg13_hv_pmos w=6u l=0.4u ng=1
XMhtAp_n tAp hi vgn 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMhtAp_p tAp lo vgn avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMhtAn_n tAn hi vgp 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMhtAn_p tAn lo vgp avdd sg13_hv_pmos w=2u l=0.4u ng=1
* set A's open tracking switches (to u2 = vcm here, and to vcm)
XMtbAp_n vcm lo bAp 0 sg13_hv_nmos w=3u l=0.45u ng=1
XMtbAp_p vcm hi bAp avdd sg13_hv_pmos w=6u l=0.4u ng=1
XMtbAn_n vcm lo bAn 0 sg13_hv_nmos w=3u l=0.45u ng=1
XMtbAn_p vcm hi bAn avdd sg13_hv_pmos w=6u l=0.4u ng=1
* set A's bottom-plate dummies (on)
XMdbAp_n bAp hi bAp 0 sg13_hv_nmos w=1.5u l=0.45u ng=1
XMdbAp_p bAp lo bAp avdd sg13_hv_pmos w=3u l=0.4u ng=1
XMdbAn_n bAn hi bAn 0 sg13_hv_nmos w=1.5u l=0.45u ng=1
XMdbAn_p bAn lo bAn avdd sg13_hv_pmos w=3u l=0.4u ng=1
XMttAp_n tAp lo vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMttAp_p tAp hi vcm avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMttAn_n tAn lo vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMttAn_p tAn hi vcm avdd sg13_hv_pmos w=2u l=0.4u ng=1
* ---- set B tracking (plates at vcm through its closed switches), hold switches open
XCsBp1 tBp bBp cap_cmim w=12.9u l=12.9u
XCsBp2 tBp bBp cap_cmim w=12.9u l=12.9u
XCsBp3 tBp bBp cap_cmim w=12.9u l=12.9u
XCsBp4 tBp bBp cap_cmim w=12.9u l=12.9u
XCsBn1 tBn bBn cap_cmim w=12.9u l=12.9u
XCsBn2 tBn bBn cap_cmim w=12.9u l=12.9u
XCsBn3 tBn bBn cap_cmim w=12.9u l=12.9u
XCsBn4 tBn bBn cap_cmim w=12.9u l=12.9u
XMtbBp_n vcm hi bBp 0 sg13_hv_nmos w=3u l=0.45u ng=1
XMtbBp_p vcm lo bBp avdd sg13_hv_pmos w=6u l=0.4u ng=1
XMtbBn_n vcm hi bBn 0 sg13_hv_nmos w=3u l=0.45u ng=1
XMtbBn_p vcm lo bBn avdd sg13_hv_pmos w=6u l=0.4u ng=1
* set B's bottom-plate dummies (off)
XMdbBp_n bBp lo bBp 0 sg13_hv_nmos w=1.5u l=0.45u ng=1
XMdbBp_p bBp hi bBp avdd sg13_hv_pmos w=3u l=0.4u ng=1
XMdbBn_n bBn lo bBn 0 sg13_hv_nmos w=1.5u l=0.45u ng=1
XMdbBn_p bBn hi bBn avdd sg13_hv_pmos w=3u l=0.4u ng=1
XMttBp_n tBp hi vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMttBp_p tBp lo vcm avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMttBn_n tBn hi vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMttBn_p tBn lo vcm avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMhbBp_n bBp lo ytp 0 sg13_hv_nmos w=3u l=0.45u ng=1
XMhbBp_p bBp hi ytp avdd sg13_hv_pmos w=6u l=0.4u ng=1
XMhbBn_n bBn lo ytn 0 sg13_hv_nmos w=3u l=0.45u ng=1
XMhbBn_p bBn hi ytn avdd sg13_hv_pmos w=6u l=0.4u ng=1
XMhtBp_n tBp lo vgn 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMhtBp_p tBp hi vgn avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMhtBn_n tBn lo vgp 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMhtBn_p tBn hi vgp avdd sg13_hv_pmos w=2u l=0.4u ng=1
* sah's off-state clamps on the ota_sh inputs (open while en_hv is high)
XMoff_vgp vgp lo vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_vgn vgn lo vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
* ---- wire loads on the nets in the loop (estimates: sah's drawn wiring is not in this bench)
Cw_vgp vgp 0 5f
Cw_vgn vgn 0 5f
Cw_tAp tAp 0 5f
Cw_tAn tAn 0 5f
Cw_bAp bAp 0 5f
Cw_bAn bAn 0 5f
Cw_ytp ytp 0 5f
Cw_ytn ytn 0 5f
Cw_outp outp 0 5f
Cw_outn outn 0 5f

* ---- loads: Rfb1||Rfb2, Ro and the ADC
XRfbp ytp vcm 0 rppd w=0.5u l=196.8u b=0
XRfbn ytn vcm 0 rppd w=0.5u l=196.8u b=0
XRop ytp outp 0 rppd w=1u l=30.9u b=0
XRon ytn outn 0 rppd w=1u l=30.9u b=0
Cadp outp 0 2p
Cadn outn 0 2p

* ---- operating point only: DC feedback for the hold loop and the CMFB node
Egp gpdc 0 vol='v(vcm)-0.5*(v(ytp)-v(ytn))'
Egn gndc 0 vol='v(vcm)+0.5*(v(ytp)-v(ytn))'
Rgp gpdc vgp 1e9 noisy=0
Rgn gndc vgn 1e9 noisy=0
Ecm cmdc 0 vol='v(ibn)+0.5*(v(ytp)+v(ytn))-v(vcm)'
Rcm cmdc xota.cmfb 1e9 noisy=0
* 1e12 ohm from every node to ground, and 300 Newton iterations for the operating point and for
* each gmin step (ngspice's 100 and 50): with 1e13 ohm or fewer iterations gmin stepping fails
* at some crossings (sf, AVDD 3.6 V, -40 C, DVDD 1.32 V), and with 1e15 ohm at fs there; 1e12
* and 1e13 read the same margins within 0.01 deg. Nodesets on ota_sh's inputs and outputs held
* its loop open while ngspice started, so gmin stepping failed too.
.options rshunt=1e12 itl1=300 itl2=300

* ---- CM probe at the CMFB control node; grounding caps for the admittance run
Icm 0 xota.cmfb dc 0 ac 0
Cg1 ytpo 0 1e-24
Cg2 ytno 0 1e-24
Cg3 xota.md 0 1e-24
Cg4 xota.cbtp 0 1e-24
Cg5 xota.cbtn 0 1e-24
Cg6 ibn 0 1e-24
Cg7 xota.cbbp 0 1e-24
Cg8 xota.cbbn 0 1e-24

.control
set num_threads=1
* no transient fallback: an operating point that ngspice cannot solve is an error
optran 1 1 1 0 1u 0
op
let ibn_ua = 1e6*i(vib)
print ibn_ua
let vv = v(avdd)
set vdd_v = "$&vv"
* operating point: vcm at AVDD/2, the output common mode at vcm
let vcm_v = v(vcm)
let yt_cm_v = 0.5*(v(ytp)+v(ytn))
echo "vcm_v = $&vcm_v"
echo "yt_cm_v = $&yt_cm_v"
let vcm_off = abs(vcm_v/(vv/2) - 1)
let cm_off_mv = 1e3*abs(yt_cm_v - vcm_v)
if vcm_off > 0.01
  echo "Error: operating point off design: vcm $&vcm_v V, not AVDD/2 within 1%"
  quit 1
end
if cm_off_mv > 50
  echo "Error: operating point off design: ota_sh's output common mode $&yt_cm_v V, $&cm_off_mv mV off vcm"
  quit 1
end
set pmw = 1000
set cmw = 1000
set gbww = 0
foreach ph 1
  if $ph = 2
    alter Vp1 dc=0
    alter Vp1b dc=$vdd_v
    alter Vp2 dc=$vdd_v
    alter Vp2b dc=0
  end
* differential, voltage run
  alter @Vip[acmag]=0.5
  alter @Vin[acmag]=0.5
  alter @Vin[acphase]=180
  alter @Iip[acmag]=0
  alter @Iin[acmag]=0
  ac dec 40 1k 2g
  let tv = -(v(ytpo)-v(ytno))/(v(ytp)-v(ytn))
  let tvp = tv
  set pv = $curplot
* differential, current run
  alter @Vip[acmag]=0
  alter @Vin[acmag]=0
  alter @Vin[acphase]=0
  alter @Iip[acmag]=0.5
  alter @Iin[acmag]=0.5
  alter @Iin[acphase]=180
  ac dec 40 1k 2g
  let iout = 0.5*(-i(vip)+i(vin))
  let ti = -iout/(iout+0.5)
  let tvv = {$pv}.tv
  let t = (tvv*ti-1)/(tvv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*ph(t)
  meas ac f_dm when tdb=0 fall=1
  meas ac p_dm find tph when tdb=0 fall=1
  let pm_dm = 180+p_dm
  echo "phase p$ph: differential unity-loop-gain $&f_dm Hz, margin $&pm_dm deg"
  if pm_dm < $pmw
    set pmw = "$&pm_dm"
    set gbww = "$&f_dm"
  end
  alter @Iip[acmag]=0
  alter @Iin[acmag]=0
  alter @Iin[acphase]=0
* common mode: current into cmfb, loop closed
  alter @Icm[acmag]=1
  ac dec 40 1k 2g
  let vn3 = v(xota.cmfb)
  set pc = $curplot
* common mode: every neighbour of cmfb grounded, admittance of the node
  alter Cg1 c=1
  alter Cg2 c=1
  alter Cg3 c=1
  alter Cg6 c=1
  if $ph = 1
    alter Cg4 c=1
    alter Cg5 c=1
  else
    alter Cg7 c=1
    alter Cg8 c=1
  end
  ac dec 40 1k 2g
  let vn4 = v(xota.cmfb)
  let tc = vn4/{$pc}.vn3 - 1
  let tcdb = db(tc)
  let tcph = 180/pi*ph(tc)
  meas ac f_cm when tcdb=0 fall=1
  meas ac p_cm find tcph when tcdb=0 fall=1
  let pm_cm = 180+p_cm
  echo "phase p$ph: common-mode unity-loop-gain $&f_cm Hz, margin $&pm_cm deg"
  if pm_cm < $cmw
    set cmw = "$&pm_cm"
  end
  alter Cg1 c=1e-24
  alter Cg2 c=1e-24
  alter Cg3 c=1e-24
  alter Cg4 c=1e-24
  alter Cg5 c=1e-24
  alter Cg6 c=1e-24
  alter Cg7 c=1e-24
  alter Cg8 c=1e-24
  alter @Icm[acmag]=0
end
let gbw_mhz = $gbww/1e6
echo "pm_deg = $pmw"
echo "cm_pm_deg = $cmw"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
