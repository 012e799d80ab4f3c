ota_int_ol -- ota_int open loop
VDD AVDD 0 {vdd}
VSS VSS 0 0
* ibn stand-in on its own supply, outside iavdd; set ibias with --at
Vbsup bsup 0 {vdd}
.param ibias=5u
Iref bsup ibn {ibias}
Vcm vcm 0 {vdd/2}
Ven en_hv 0 {vdd}
* CMFB phases, 2.56 MHz, non-overlapping, 0.5 ns edges (DC values: phase p1)
Vp1  p1  0 dc {vdd} pulse(0 {vdd} 2n 0.5n 0.5n 180n 390.625n)
Vp1b p1b 0 dc 0 pulse({vdd} 0 2n 0.5n 0.5n 180n 390.625n)
Vp2  p2  0 dc 0 pulse(0 {vdd} 197n 0.5n 0.5n 180n 390.625n)
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 197n 0.5n 0.5n 180n 390.625n)

XOTA AVDD VSS inp inn outp outn vcm ibn p1 p1b p2 p2b en_hv ota_int

* DM DC fixture: the output difference returns, inverted, to the inputs about vcm through
* 1 GH; d (Vdp) is a DC offset for the swing sweep (out_d follows d).  Only the difference
* is fed back, so the fixture makes no common-mode loop of its own.
Bfbp fbp0 0 v = v(vcm) - 0.5*v(outp,outn)
Bfbn fbn0 0 v = v(vcm) + 0.5*v(outp,outn)
Vdp fbp0 fbp dc 0
Lfbp fbp inp 1e9
Lfbn fbn0 inn 1e9
Cinp inp acp 1
Cinn inn acn 1
Vacp acp 0 dc 0 ac 1
Vacn acn 0 dc 0 ac 0
* CM DC fixture into the CMFB node
* (off: follows AVDD, where the cell's own switch holds cmc)
Bcm cmref 0 v = v(en_hv) > 1 ? v(xota.vbp) + 0.5*(v(outp)+v(outn)) - v(vcm) : v(AVDD)
Lcm cmref xota.cmc 1e9
* starting point for the operating point (the fixture also has a dead state)
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xota.x1p)=0.7 v(xota.x1n)=0.7 v(xota.cm1)=0.7 v(xota.tail)={vdd/2+0.7}
* rppd noise check: 200 kohm from rchk to a 0 V input source (no current flows)
XRchk rchk rchkb VSS rppd w=2u l=1547.4u b=0
Vrchk rchkb 0 dc 0 ac 1
* load: int2's S/H set and C2's share, rounded up
CLp outp 0 2p
CLn outn 0 2p

.control
set noaskquit
op
let vocm = 0.5*(v(outp)+v(outn))
echo "op: out_cm $&vocm"
ac dec 20 1 1e9
let ad = v(outp,outn)/v(inp,inn)
let adb = db(ad)
let aph = 180/pi*cph(ad)
meas ac a0_db find adb at=10
meas ac gbw when adb=0
meas ac ph_u find aph when adb=0
let gbw_mhz = gbw/1e6
let pm_ol_deg = 180 + ph_u
print a0_db gbw_mhz pm_ol_deg
* noise, input-referred, 20 Hz..20 kHz
noise v(outp,outn) Vacp dec 20 20 20k
setplot noise2
let nz = inoise_total*1e6
set nzv = "$&nz"
setplot noise1
let nd20k = inoise_spectrum[60]*1e9
echo "noise density at 20 kHz (nV/rtHz): $&nd20k"
* check that the kit's rppd makes thermal noise here: the 200 kohm check resistor's output
* noise against sqrt(4kTR) (ratio ~1 expected)
noise v(rchk) Vrchk dec 10 1k 10k
setplot noise4
let rratio = sqrt(onoise_total^2/9e3)/sqrt(4*1.380649e-23*(273.15 + $temp)*2e5)
echo "rppd check: measured/expected thermal noise $&rratio"
if $nzv > 0
  let noise_uvrms = $nzv
  print noise_uvrms
else
  echo "noise_uvrms not printed: .noise gave a non-positive total"
end
* swing: sweep the offset d outward from 0 in each direction (out_d follows -d); the edge
* of each side is the last point whose incremental gain is within 6 dB of the gain at d = 0
dc Vdp 0 1.8 0.01
let od = v(outp,outn)
let gi = deriv(od)/deriv(v(inp,inn))
let gidb = db(abs(gi))
let g0 = gidb[1]
echo "dc: gain at 0 $&g0 dB"
set g0v = "$&g0"
let k = 1
let edge1 = 0
while k < 180
  if gidb[k] > $g0v - 6
    let edge1 = abs(od[k])
  else
    break
  end
  let k = k + 1
end
meas dc a06n find gidb when od=-1.2
set e1v = "$&edge1"
set a06nv = "$&a06n"
dc Vdp 0 -1.8 -0.01
let od = v(outp,outn)
let gi = deriv(od)/deriv(v(inp,inn))
let gidb = db(abs(gi))
let k = 1
let edge2 = 0
while k < 180
  if gidb[k] > $g0v - 6
    let edge2 = abs(od[k])
  else
    break
  end
  let k = k + 1
end
meas dc a06p find gidb when od=1.2
let swing_v = 0.5*edge2
if $e1v < edge2
  let swing_v = 0.5*$e1v
end
print swing_v
let a06_db = a06p
if $a06nv < a06p
  let a06_db = $a06nv
end
print a06_db
* current with the CMFB clocks running
save outp outn inp inn avdd xota.cmc vdd#branch
tran 1n 8u
meas tran iavg avg i(VDD) from=6.4375u to=8u
let iavdd_ua = -iavg*1e6
print iavdd_ua
let vocm_t = 0.5*(v(outp)+v(outn))
meas tran ocm avg vocm_t from=6.4375u to=8u
echo "tran: out_cm $&ocm"
* off: en_hv low, ibn unfed, clocks stopped low
alter Ven dc=0
alter Iref dc=0
let vdd_v = v(avdd)[0]
alter @Vp1[pulse] = [ 0 0 2n 0.5n 0.5n 180n 390.625n ]
alter @Vp2[pulse] = [ 0 0 2n 0.5n 0.5n 180n 390.625n ]
alter @Vp1b[pulse] = [ $&vdd_v $&vdd_v 2n 0.5n 0.5n 180n 390.625n ]
alter @Vp2b[pulse] = [ $&vdd_v $&vdd_v 2n 0.5n 0.5n 180n 390.625n ]
tran 10n 6u
meas tran ioff avg i(VDD) from=5u to=6u
let off_na = -ioff*1e9
print off_na
.endc
.end
