startup -- bias cell start-up
* 1e12 ohm from every node to ground: without it the run at sf, -40 C, AVDD 3.0 V stopped with
* 'timestep too small' at a pnpMPA device near the AVDD-good trip (doc/failures.md).
.options rshunt=1e12
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
VD DVDD 0 {dvdd}
* (a) EN rising, AVDD steady
VA AVDD 0 {vdd}
VEN ens 0 PWL(0 0 2u 0 2.0005u {dvdd})
XDRV en ens DVDD 0 sg13g2_buf_1
XLS AVDD DVDD 0 en en_hv en_hvb lvlshift
XB AVDD DVDD 0 en_hv i1 i2 ish vcm ok bias
* diode loads as in the OTAs
XL1 i1 i1 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL2 i2 i2 0 0 sg13_hv_nmos w=2u l=2u ng=1
VM ish ishl 0
XL3 ishl ishl 0 0 sg13_hv_nmos w=2u l=2u ng=1
* (b) AVDD ramp with EN high
* The ramp starts at 1 mV: from exactly 0 V the operating point gives NaN at -40 C with the
* AVDD-good detector's pnpMPA devices at zero bias.
VAR AVDDR 0 PWL(0 1m 1m {vdd})
VENR ensr 0 {dvdd}
XDRVR enr ensr DVDD 0 sg13g2_buf_1
XLSR AVDDR DVDD 0 enr en_hvr en_hvbr lvlshift
XBR AVDDR DVDD 0 en_hvr i1r i2r ishr vcmr okr bias
XL1R i1r i1r 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL2R i2r i2r 0 0 sg13_hv_nmos w=2u l=2u ng=1
VMR ishr ishlr 0
XL3R ishlr ishlr 0 0 sg13_hv_nmos w=2u l=2u ng=1
.control
save i(VM) i(VMR) v(en) v(ok) v(vcm) v(AVDD) v(DVDD) v(AVDDR)
tran 50n 1.03m
let vdd_v = v(AVDD)[0]
let dh = v(DVDD)[0]/2
* preset: a failed meas keeps the old value
let t_ok0 = -1
meas tran t_en0 when v(en)=$&dh rise=1
meas tran ifin find i(VM) at=100u
meas tran vcmfin find v(vcm) at=100u
meas tran ifinr find i(VMR) at=1.03m
* last time outside the +-1% band after the reference instant
let outa = (abs(i(VM)-ifin) gt 0.01*abs(ifin)) * (time gt t_en0) * (time lt 100u)
let t_en_s = vecmax(time*outa) - t_en0
* reference instant: AVDD at 3.0 V, or the ramp's end below it
let vthr = 3.0
if vdd_v lt 3.0
  let vthr = vdd_v
end
let t_cr = 1m*vthr/vdd_v
let outb = (abs(i(VMR)-ifinr) gt 0.01*abs(ifinr)) * (time ge t_cr)
let t_ramp_s = vecmax(time*outb) - t_cr
if t_ramp_s lt 0
  let t_ramp_s = 0
end
let outv = (abs(v(vcm)-vcmfin) gt 0.001*vcmfin) * (time gt t_en0) * (time lt 100u)
let t_vcm_s = vecmax(time*outv) - t_en0
meas tran t_ok0 when v(ok)=$&dh rise=1
let ibn_ua = ifin*1e6
let ibn_ramp_ua = ifinr*1e6
let t_en_us = t_en_s*1e6
let t_ramp_us = t_ramp_s*1e6
let t_vcm_us = t_vcm_s*1e6
let vcm_v = vcmfin
echo "ibn_ua = $&ibn_ua"
echo "vcm_v = $&vcm_v"
echo "t_vcm_us = $&t_vcm_us"
if t_ok0 gt 0
  let t_ok_us = (t_ok0 - t_en0)*1e6
  echo "t_ok_us = $&t_ok_us"
else
  echo "startup: no value for t_ok_us: bias_ok did not rise after EN"
end
if ifin gt 1u
  echo "t_en_us = $&t_en_us"
else
  echo "startup: no value for t_en_us: the bias stayed at zero after EN (ibn_sh $&ibn_ua uA)"
end
if ifinr gt 1u
  echo "t_ramp_us = $&t_ramp_us"
else
  echo "startup: no value for t_ramp_us: the bias stayed at zero on the AVDD ramp"
end
if (ifin gt 1u) and (ifinr gt 1u)
  let t_us = t_en_us
  if t_ramp_us gt t_en_us
    let t_us = t_ramp_us
  end
  echo "t_us = $&t_us"
else
  echo "startup: no value for t_us (see above)"
end
.endc
.end
