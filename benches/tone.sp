selaaf tone bench -- 10 kHz at full scale: held-sample gain, THD, SINAD and kick area
.param famp=0.4 ftone=10k

* supplies ramp from 0; EN rises at 2.5 us
Vavdd AVDD 0 pwl(0 0 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 2.5u 0 2.5005u {dvdd})

* 10 kHz at full scale
Vsrcp srcp 0 sin({vdd/2} {famp} {ftone} 0 0 0)
Vsrcn srcn 0 sin({vdd/2} {-famp} {ftone} 0 0 0)
.include benches/frame.inc
.control
set filetype=binary
set xtrtol=7
option reltol=1e-3 method=trap
save v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
tran 5n 145u
write tone.raw v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
let sim_us = 1e6*time[length(time)-1]
echo "sim_us = $&sim_us" > tone.cpu
shell python3 $ROOT/design/runtime.py cpu tone.cpu
.endc
.end
