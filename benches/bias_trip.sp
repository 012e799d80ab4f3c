bias_trip -- AVDD-good trip points
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tslow=3.5m
VD DVDD 0 {dvdd}
* AVDD: start-up at the corner's supply, then 0.04 mV/us down through the falling trip and
* up through the rising one, fast between
VA AVDD 0 PWL(0 {vdd} 20u {vdd} 30u 2.93 {30u+tslow} 2.79 {40u+tslow} 2.84 {40u+2*tslow} 2.98)
* EN rising at 1 us; its shifter on a steady supply, outside the ramp
VAL AVDDL 0 {vdd}
VEN ens 0 PWL(0 0 1u 0 1.0005u {dvdd})
XDRV en ens DVDD 0 sg13g2_buf_1
XLS AVDDL DVDD 0 en en_hv en_hvb lvlshift
XB AVDD DVDD 0 en_hv i1 i2 ish vcm ok bias
* diode loads
XL1 i1 i1 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL2 i2 i2 0 0 sg13_hv_nmos w=2u l=2u ng=1
XL3 ish ish 0 0 sg13_hv_nmos w=2u l=2u ng=1
.control
save v(AVDD) v(ok) v(DVDD)
tran 0.1u 7.04m 0 2u
let dh = v(DVDD)[0]/2
* preset: a failed meas keeps the old value
let tok = -1
let tup = -1
let tdn = -1
let tup2 = -1
let tdn2 = -1
meas tran tok when v(ok)=$&dh rise=1
meas tran tdn when v(ok)=$&dh fall=1
meas tran tup when v(ok)=$&dh rise=2
meas tran tup2 when v(ok)=$&dh rise=3
meas tran tdn2 when v(ok)=$&dh fall=2
meas tran ok_start find v(ok) at=1.5u
if (tok gt 1u) and (tok lt 20u)
  let t_ok_us = (tok - 1u)*1e6
  echo "t_ok_us = $&t_ok_us"
else
  echo "bias_trip: no value for t_ok_us: bias_ok did not rise at the corner's AVDD"
end
if (tdn gt 20u) and (tok gt 0)
  meas tran td_m find v(AVDD) at=tdn
  echo "trip_dn_v = $&td_m"
else
  echo "bias_trip: no value for trip_dn_v: bias_ok did not fall on the AVDD ramp"
end
if (tup gt tdn) and (tdn gt 20u)
  meas tran tu_m find v(AVDD) at=tup
  echo "trip_up_v = $&tu_m"
  let hyst_mv = (tu_m - td_m)*1e3
  echo "hyst_mv = $&hyst_mv"
else
  echo "bias_trip: no value for trip_up_v or hyst_mv: bias_ok did not rise again after it fell"
end
* chatter: an edge more than start-up, fall and rise, or bias_ok high before start-up is done
let chatter = 0
if (tup2 gt 0) or (tdn2 gt 0)
  let chatter = 1
end
if ok_start gt dh
  let chatter = 1
end
echo "ok_edges_extra = $&chatter"
.endc
.end
