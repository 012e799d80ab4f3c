selaaf supply bench -- AVDD current: powered down, and active
.param t_en=38u
.csparam t_en={t_en}
* 32 periods from 10 us after the latest READY
.csparam tstop={t_en+ready_max+10u+34*ts}

* AVDD up throughout; DVDD absent from 21 to 35 us; EN rises at 38 us
Vavdd AVDD 0 pwl(0 1m 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd} 20u {dvdd} 21u 0 35u 0 36u {dvdd})
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {dvdd})

* +1/2 FS DC, so a loop that does not follow its input is seen
.param vin=0.4
.csparam vin={vin}
Vsrcp srcp 0 {vdd/2+vin/2}
Vsrcn srcn 0 {vdd/2-vin/2}
.include benches/frame.inc
.control
set filetype=binary
set xtrtol=7
option reltol=1e-3 method=trap
save v(clk) v(ready) v(dvdd) v(adcp) v(adcn) i(vavdd)
tran 5n $&tstop
write supply.raw v(clk) v(ready) v(dvdd) v(adcp) v(adcn) i(vavdd)
let sim_us = 1e6*time[length(time)-1]
echo "sim_us = $&sim_us" > supply.cpu
shell python3 $ROOT/design/runtime.py cpu supply.cpu
echo "off_en_end=20e-6 off_dvdd_end=35e-6 en_rise=$&t_en vin=$&vin" > supply.times
.endc
.end
