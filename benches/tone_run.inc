* tone_run -- one transient of the tone benches
.param famp=0.4 ftone=10k
* one 10 kHz period (257 samples) from 40 us after the latest READY
.csparam tstop={t_en+ready_max+40u+258*ts}

* supplies ramp from 0; EN rises at 2.5 us
.param t_en=2.5u
Vavdd AVDD 0 pwl(0 1m 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {dvdd})

* 10 kHz at full scale
Vsrcp srcp 0 sin({vdd/2} {famp} {ftone} 0 0 0)
Vsrcn srcn 0 sin({vdd/2} {-famp} {ftone} 0 0 0)
.control
set filetype=binary
set xtrtol=7
option reltol=1e-3 method=trap
save v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
tran 5n $&tstop
write tone.raw v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
let sim_us = 1e6*time[length(time)-1]
echo "sim_us = $&sim_us" > tone.cpu
shell python3 $ROOT/design/runtime.py cpu tone.cpu
.endc
