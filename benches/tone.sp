selaaf tone bench -- 10 kHz at full scale: held-sample gain, THD, SINAD and kick area
* Serves the rows function_typ, function (tone.gain_db), thd, thd_stretch (tone.thd_db); DR-1
*   (kick area), DR-4 (READY time).
* Conditions: whole circuit on transistors (every analog block as kit devices, the sequencer's
*   logic in Icarus), AVDD = {vdd}, DVDD = {dvdd}; EN rises at 2.5 us; INP/INN = AVDD/2 +- 0.4 V
*   at 10 kHz (1.6 Vpp differential, FS), from t = 0, through 1 kohm per side; CLK 2.56 MHz with
*   0.5 ns edges; OUTP/OUTN loaded by the ADC model (benches/frame.inc).
* Window: 256 held samples (one 10 kHz period) from 40 us after READY rises; a run whose READY
*   has not risen gives no value (design/measure.py tone).
* Run: 170 us of transient at reltol 1e-3 (xtrtol 7: ngspice would cut trtol to 1 for the
*   sequencer's XSPICE devices); 5 ns maximum step.
.param famp=0.4 ftone=10k
Vavdd AVDD 0 pwl(0 0 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 2.5u 0 2.5005u {dvdd})
Vsrcp srcp 0 sin({vdd/2} {famp} {ftone} 0 0 0)
Vsrcn srcn 0 sin({vdd/2} {-famp} {ftone} 0 0 0)
.include benches/frame.inc
.control
set filetype=binary
set xtrtol=7
option reltol=1e-3
save v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
tran 5n 170u
write tone.raw v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(outp) v(outn) v(xdut.ytp) v(xdut.ytn)
.endc
.end
