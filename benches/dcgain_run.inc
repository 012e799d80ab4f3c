* dcgain_run -- one transient of the dcgain benches
.param t_en=2.5u
* 13-sample windows from 10 us after the latest READY and after the step
.param tstep={t_en+ready_max+10u+15*ts}
.csparam tstep={tstep}
.csparam tstop={tstep+10u+15*ts}

* supplies ramp from 0; EN rises at 2.5 us
Vavdd AVDD 0 pwl(0 1m 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {dvdd})

* +1/2 FS, stepping to -1/2 FS at tstep
Vsrcp srcp 0 pwl(0 {vdd/2+0.2} {tstep} {vdd/2+0.2} {tstep+0.5n} {vdd/2-0.2})
Vsrcn srcn 0 pwl(0 {vdd/2-0.2} {tstep} {vdd/2-0.2} {tstep+0.5n} {vdd/2+0.2})

.control
set filetype=binary
set xtrtol=7
option reltol=1e-3 method=trap
save v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
tran 5n $&tstop
write dcgain.raw v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
let sim_us = 1e6*time[length(time)-1]
echo "sim_us = $&sim_us" > dcgain.cpu
shell python3 $ROOT/design/runtime.py cpu dcgain.cpu
echo "tstep = $&tstep" > dcgain.tstep
.endc
