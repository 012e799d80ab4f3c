loop_int2 -- int2 OTA loop gain
* 1e12 ohm from every node to ground and gmin 1e-10: without them the operating point failed at
* -40 C and at ss with bcs passives once the bias cell held the AVDD-good detector's pnpMPA
* devices (doc/failures.md); the margins read the same to five digits with them. The nodeset
* starts the detector in its AVDD-good state, which it holds at every AVDD of the corners.
.options rshunt=1e12 gmin=1e-10
.nodeset v(xbias.n2)={vdd} v(xbias.det)=0 v(xbias.good)={vdd} v(xbias.done)={vdd}
VDD AVDD 0 {vdd}
VSS VSS 0 0
Vdvdd DVDD 0 {dvdd}
Vcm vcm 0 {vdd/2}
Vu1 u1 0 {vdd/2}
Vyy yy 0 {vdd/2}
Ven en_hv 0 dc {vdd} pwl(0 0 10n 0 10.5n {vdd})
Vrst rst_hv 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
Vrstb rst_hvb 0 dc {vdd} pwl(0 0 10n 0 10.5n {vdd})
* CMFB phases, 2.56 MHz, non-overlapping, 0.5 ns edges (DC values: phase p1)
Vp1  p1  0 dc {vdd} pulse(0 {vdd} 2n 0.5n 0.5n 180n 390.625n)
Vp1b p1b 0 dc 0 pulse({vdd} 0 2n 0.5n 0.5n 180n 390.625n)
Vp2  p2  0 dc 0 pulse(0 {vdd} 197n 0.5n 0.5n 180n 390.625n)
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 197n 0.5n 0.5n 180n 390.625n)

.include cells/int2.spice

* bias cell at the corner: one output through an ammeter into the OTA, two into diode loads
Xbias AVDD DVDD VSS en_hv ib1 ibo ib3 vcmb bias_ok bias
Vib ibo ibn 0
XLb1 ib1 ib1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XLb3 ib3 ib3 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XDUT AVDD VSS u1p u1n yp yn up un vcm ibn p1 p1b p2 p2b rst_hv rst_hvb en_hv int2

* sources: ideal stand-ins for int1's and the S/H OTA's outputs
Vu1p u1p u1 0
Vu1n u1n u1 0
Vyp yp yy 0
Vyn yn yy 0
* loads: the S/H set tracking (its heavier state), and wire
Rswp up shp 1k
Rswn un shn 1k
XCshp vsh shp cap_cmim w=25.8u l=25.8u
XCshn vsh shn cap_cmim w=25.8u l=25.8u
Vvsh vsh 0 {vdd/2}
Cwup up 0 20f
Cwun un 0 20f

* Fixtures and probes below reach nets inside the cells by name: follow a rename in
* int2 or ota_int here.
* DC fixture: outputs back to their virtual grounds (offset d for the switch-leak check)
Lfbp up fbp 1e9
Vofp fbp xdut.sumn dc 0
Lfbn un fbn 1e9
Vofn fbn xdut.sump dc 0
* DC fixture of the CMFB node (follows AVDD when off, where the cell's switch holds cmc)
Bcm cmref 0 v = v(en_hv) > 1 ? v(xdut.xota.vbp) + 0.5*(v(up)+v(un)) - v(vcm) : v(AVDD)
Lcm cmref xdut.xota.cmc 1e9

* starting point for the operating point
.nodeset v(up)={vdd/2} v(un)={vdd/2} v(xdut.xota.x1p)=0.7 v(xdut.xota.x1n)=0.7 v(xdut.xota.cm1)=0.7 v(xdut.xota.tail)={vdd/2+0.7}

* Tian probes.  DM: forward node = OTA input (sump/sumn), return = C2's plate.
Vzp xdut.sump xdut.xc2n.1 dc 0 ac 0
Vzn xdut.sumn xdut.xc2p.1 dc 0 ac 0
Izp 0 xdut.sump dc 0 ac 0
Izn 0 xdut.sumn dc 0 ac 0
* CM: forward node = cmc (PMOS load gates), return = each Cs's plate.
Vzca xdut.xota.cmc xdut.xota.xcsa.1 dc 0 ac 0
Vzcb xdut.xota.cmc xdut.xota.xcsb.1 dc 0 ac 0
Izc 0 xdut.xota.cmc dc 0 ac 0

.control
set noaskquit
* open the series elements that the probes replace
alter r.xdut.xc2p.r1 resistance=1e15
alter r.xdut.xc2n.r1 resistance=1e15
alter r.xdut.xota.xcsa.r1 resistance=1e15
alter r.xdut.xota.xcsb.r1 resistance=1e15
* device currents by instance name need --schematic
save up un xdut.sump xdut.sumn xdut.xc2n.1 xdut.xota.cmc xdut.xota.xcsa.1 vzp#branch vzca#branch @n.xdut.xmrp_n.nsg13_hv_nmos[ide] @n.xdut.xmrp_p.nsg13_hv_pmos[ide] avdd vib#branch

op
let ibn_ua = 1e6*i(vib)
print ibn_ua
let vdd_v = v(avdd)
set vddv = "$&vdd_v"

* ---- DM, phase p1 ----
alter Vzp ac = 1
alter Vzn ac = -1
ac dec 40 10 1e9
set pdv = $curplot
let tv = -v(xdut.xc2n.1)/v(xdut.sump)
let ota = v(up,un)/v(xdut.sump,xdut.sumn)
let otadb = db(ota)
meas ac a0_db find otadb at=10
alter Vzp ac = 0
alter Vzn ac = 0
alter Izp ac = 1
alter Izn ac = -1
ac dec 40 10 1e9
let ir = i(Vzp)
let ti = ir/(1 - ir)
let t = ({$pdv}.tv*ti - 1)/({$pdv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc1 when tdb=0 fall=1
meas ac ph1 find tph at=fc1
let pm1 = 180 + ph1 - 360*ceil(ph1/360)
let gbw_mhz = fc1/1e6
print gbw_mhz
echo "dm p1: pm $&pm1 deg at $&gbw_mhz MHz"
set pm1v = "$&pm1"
alter Izp ac = 0
alter Izn ac = 0

* ---- CM, phase p1 ----
* In p2, Cr would be a second path around the break, so the CM loop runs in p1 only.
alter Vzca ac = 1
alter Vzcb ac = 1
ac dec 40 10 1e9
set pcv = $curplot
let tv = -v(xdut.xota.xcsa.1)/v(xdut.xota.cmc)
alter Vzca ac = 0
alter Vzcb ac = 0
alter Izc ac = 2
ac dec 40 10 1e9
let ir = i(Vzca)
let ti = ir/(1 - ir)
let t = ({$pcv}.tv*ti - 1)/({$pcv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t0db = tdb[0]
echo "cm p1: loop gain at 10 Hz $&t0db dB"
meas ac fcc when tdb=0 fall=1
meas ac phc find tph at=fcc
let cm_pm_deg = 180 + phc - 360*ceil(phc/360)
let cm_ugf_mhz = fcc/1e6
print cm_pm_deg cm_ugf_mhz
alter Izc ac = 0

* ---- DM, phase p2 ----
alter Vp1 dc = 0
alter Vp1b dc = $vddv
alter Vp2 dc = $vddv
alter Vp2b dc = 0
alter Vzp ac = 1
alter Vzn ac = -1
ac dec 40 10 1e9
set pdv2 = $curplot
let tv = -v(xdut.xc2n.1)/v(xdut.sump)
alter Vzp ac = 0
alter Vzn ac = 0
alter Izp ac = 1
alter Izn ac = -1
ac dec 40 10 1e9
let ir = i(Vzp)
let ti = ir/(1 - ir)
let t = ({$pdv2}.tv*ti - 1)/({$pdv2}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc2 when tdb=0 fall=1
meas ac ph2 find tph at=fc2
let pm2 = 180 + ph2 - 360*ceil(ph2/360)
let fc2m = fc2/1e6
echo "dm p2: pm $&pm2 deg at $&fc2m MHz"
let pm_deg = pm2
if $pm1v < pm2
  let pm_deg = $pm1v
end
print pm_deg
alter Izp ac = 0
alter Izn ac = 0

* ---- released reset switch: terminal current with 0.4 V across it ----
alter Vp1 dc = $vddv
alter Vp1b dc = 0
alter Vp2 dc = 0
alter Vp2b dc = $vddv
alter Vofp dc = -0.4
alter Vofn dc = 0.4
op
let lk1 = abs(@n.xdut.xmrp_n.nsg13_hv_nmos[ide]) + abs(@n.xdut.xmrp_p.nsg13_hv_pmos[ide])
let vsw1 = v(up) - v(xdut.sumn)
echo "switch voltage $&vsw1 V"
set lk1v = "$&lk1"
alter Vofp dc = 0.4
alter Vofn dc = -0.4
op
let lk2 = abs(@n.xdut.xmrp_n.nsg13_hv_nmos[ide]) + abs(@n.xdut.xmrp_p.nsg13_hv_pmos[ide])
let rst_leak_pa = lk2*1e12
if $lk1v > lk2
  let rst_leak_pa = $lk1v*1e12
end
print rst_leak_pa
.endc
.end
