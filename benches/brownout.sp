selaaf brown-out bench -- AVDD sags under the AVDD-good falling trip and returns, DC input at 3/4 FS

* supplies ramp from 0; EN rises at 2.5 us
* AVDD falls from 40 us over 10 us to vbo (20 mV under the falling trip), stays 5 us, returns in
* 10 us; --at vbo sets the floor at each corner
.param t_en=2.5u t_sag=40u vbo=2.836
.csparam t_sag={t_sag}
.csparam t_back={t_sag+25u}
.csparam tstop={t_sag+25u+ready_max+25u}
Vavdd AVDD 0 pwl(0 1m 2u {vdd} {t_sag} {vdd} {t_sag+10u} {vbo} {t_sag+15u} {vbo} {t_sag+25u} {vdd})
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
save v(clk) v(ready) v(dvdd) v(avdd) v(seq_bias_ok) v(seq_int_rst) v(adcp) v(adcn) v(outp) v(outn)
tran 5n $&tstop
write brownout.raw v(clk) v(ready) v(dvdd) v(avdd) v(seq_bias_ok) v(seq_int_rst) v(adcp) v(adcn) v(outp) v(outn)
echo "t_sag = $&t_sag" > brownout.times
echo "t_back = $&t_back" >> brownout.times
let sim_us = 1e6*time[length(time)-1]
echo "sim_us = $&sim_us" > brownout.cpu
shell python3 $ROOT/design/runtime.py cpu brownout.cpu
.endc
.end
