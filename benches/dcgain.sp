selaaf dcgain bench -- DC gain from +-1/2 FS against the source's open-circuit voltage
* Serves the row dc_gain (dcgain.gain_db; 5 mismatch samples a corner); DR-1 (kick area at
*   +-1/2 FS).
* Conditions: whole circuit on transistors, AVDD = {vdd}, DVDD = {dvdd}; EN rises at 2.5 us;
*   INP - INN = +0.4 V (1/2 FS) from t = 0, stepping to -0.4 V at 74 us (0.5 ns edge), common
*   mode AVDD/2, through 1 kohm per side; CLK 2.56 MHz; ADC model on OUTP/OUTN.
* Windows: 13 held samples (5 us) from 40 us after READY (+1/2 FS), and 13 from 15 us after
*   the step (-1/2 FS; the loop settles to 0.1% in a few us); gain = difference of the means
*   over 0.8 V. No value without READY, or if READY + 45 us passes the step
*   (design/measure.py dcgain).
* Run: 97 us of transient at reltol 1e-3, 5 ns maximum step.
.param tstep=74u
Vavdd AVDD 0 pwl(0 0 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 2.5u 0 2.5005u {dvdd})
Vsrcp srcp 0 pwl(0 {vdd/2+0.2} {tstep} {vdd/2+0.2} {tstep+0.5n} {vdd/2-0.2})
Vsrcn srcn 0 pwl(0 {vdd/2-0.2} {tstep} {vdd/2-0.2} {tstep+0.5n} {vdd/2+0.2})
.include benches/frame.inc
.control
set filetype=binary
set xtrtol=7
option reltol=1e-3
save v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
tran 5n 97u
write dcgain.raw v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
echo "tstep = 74e-6" > dcgain.tstep
.endc
.end
