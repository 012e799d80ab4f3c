selaaf wakeup bench -- EN rising to held samples within 0.1% of final, DC input at 3/4 FS

* supplies ramp from 0; EN rises at 2.5 us
.param t_en=2.5u
Vavdd AVDD 0 pwl(0 1m 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {dvdd})

* 3/4 FS DC
Vsrcp srcp 0 {vdd/2+0.3}
Vsrcn srcn 0 {vdd/2-0.3}
.include benches/frame.inc

.control
set filetype=binary
set xtrtol=7
option reltol=1e-3 method=trap
save v(clk) v(ready) v(dvdd) v(en) v(adcp) v(adcn) v(outp) v(outn)
tran 5n 130u
write wakeup.raw v(clk) v(ready) v(dvdd) v(en) v(adcp) v(adcn) v(outp) v(outn)
let sim_us = 1e6*time[length(time)-1]
echo "sim_us = $&sim_us" > wakeup.cpu
shell python3 $ROOT/design/runtime.py cpu wakeup.cpu
.endc
.end
