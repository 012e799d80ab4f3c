bias -- bias cell bench
* 1e12 ohm from every node to ground: without it the operating point at ss with bcs passives
* failed on a singular matrix in the off vcm divider (doc/failures.md). It adds up to about
* 0.1 nA to the off currents below.
.options rshunt=1e12
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
VD DVDD 0 {dvdd}
* lvlshift supply, outside the AVDD currents
VAL AVDDL 0 {vdd}
* (a) active
VA AVDD 0 {vdd}
VEN ens 0 PWL(0 0 1u 0 1.0005u {dvdd})
XDRV en ens DVDD 0 sg13g2_buf_1
XLS AVDDL DVDD 0 en en_hv en_hvb lvlshift
XB AVDD DVDD 0 en_hv i1 i2 ish vcm ok bias
* diode loads through ammeters
VM1 i1 i1l 0
XL1 i1l i1l 0 0 sg13_hv_nmos w=2u l=2u ng=1
VM2 i2 i2l 0
XL2 i2l i2l 0 0 sg13_hv_nmos w=2u l=2u ng=1
VM3 ish ishl 0
XL3 ishl ishl 0 0 sg13_hv_nmos w=2u l=2u ng=1
* (b) EN low
VAO AVDDO 0 {vdd}
XBO AVDDO DVDD 0 en_hvo i1o i2o isho vcmo oko bias
XLSO AVDDL DVDD 0 0 en_hvo en_hvbo lvlshift
XL1O i1o i1o 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL2O i2o i2o 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL3O isho isho 0 0 sg13_hv_nmos w=2u l=2u ng=1
* (c) DVDD absent
VAN AVDDN 0 {vdd}
XLSN AVDDL 0 0 0 en_hvn en_hvbn lvlshift
XBN AVDDN 0 0 en_hvn i1n i2n ishn vcmn okn bias
XL1N i1n i1n 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL2N i2n i2n 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL3N ishn ishn 0 0 sg13_hv_nmos w=2u l=2u ng=1
* (d) AVDD triangle, 14 mV/us, EN high
VAT AVDDT 0 PWL(0 {vdd-1.2} 10u {vdd-1.2} 110u {vdd+0.2} 210u {vdd-1.2})
VENT enst 0 {dvdd}
XDRVT ent enst DVDD 0 sg13g2_buf_1
XLST AVDDT DVDD 0 ent en_hvt en_hvbt lvlshift
XBT AVDDT DVDD 0 en_hvt i1t i2t isht vcmt okt bias
XL1T i1t i1t 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL2T i2t i2t 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL3T isht isht 0 0 sg13_hv_nmos w=2u l=2u ng=1
.control
save i(VA) i(VM1) i(VM2) i(VM3) v(vcm) v(ok) i(VAO) i(VAN) v(okt) v(AVDDT) v(DVDD) v(oko) v(okn)
tran 50n 210u
let dh = v(DVDD)[0]/2
meas tran ia find i(VA) at=40u
meas tran ii1 find i(VM1) at=40u
meas tran ii2 find i(VM2) at=40u
meas tran ii3 find i(VM3) at=40u
meas tran vcm_m find v(vcm) at=40u
meas tran ok_m find v(ok) at=40u
meas tran ioffen avg i(VAO) from=150u to=200u
meas tran ioffnd avg i(VAN) from=150u to=200u
meas tran okoff_v find v(oko) at=200u
meas tran oknd_v find v(okn) at=200u
* preset: a failed meas keeps the old value, so -1 marks a crossing that did not happen
let tup = -1
let tdn = -1
meas tran tup when v(okt)=$&dh rise=1
meas tran tdn when v(okt)=$&dh fall=1
let ibn_ua = ii3*1e6
let ibn_i1_ua = ii1*1e6
let ibn_i2_ua = ii2*1e6
let iavdd_ua = (-ia - ii1 - ii2 - ii3)*1e6
let off_en_na = -ioffen*1e9
let off_nodvdd_na = -ioffnd*1e9
let off_na = off_en_na
if off_nodvdd_na gt off_en_na
  let off_na = off_nodvdd_na
end
echo "ibn_ua = $&ibn_ua"
echo "ibn_i1_ua = $&ibn_i1_ua"
echo "ibn_i2_ua = $&ibn_i2_ua"
echo "vcm_v = $&vcm_m"
echo "bias_ok_v = $&ok_m"
* the fast triangle only shows that bias_ok follows AVDD both ways; bias_trip reads the trips
if tup gt 0
  meas tran tu_m find v(AVDDT) at=tup
  echo "tri_up_v = $&tu_m"
else
  echo "bias: no value for tri_up_v: bias_ok did not rise on the AVDD triangle"
end
if tdn gt 0
  meas tran td_m find v(AVDDT) at=tdn
  echo "tri_dn_v = $&td_m"
else
  echo "bias: no value for tri_dn_v: bias_ok did not fall on the AVDD triangle"
end
echo "iavdd_ua = $&iavdd_ua"
echo "off_en_na = $&off_en_na"
echo "off_nodvdd_na = $&off_nodvdd_na"
echo "off_na = $&off_na"
echo "bias_ok_off_v = $&okoff_v"
echo "bias_ok_nodvdd_v = $&oknd_v"
.endc
.end
