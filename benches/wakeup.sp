selaaf wakeup bench -- EN rising to held samples within 0.1% of final, DC input at 3/4 FS
* Serves the row wakeup (wakeup.t_us, at AVDD 3.0 and 3.6 V at every corner); DR-4, DR-9.
* Conditions: whole circuit on transistors, AVDD = {vdd}, DVDD = {dvdd}; INP - INN = 0.6 V
*   (3/4 FS) about AVDD/2 from t = 0 through 1 kohm per side; EN rises at 2.5 us (0.5 ns edge);
*   CLK 2.56 MHz; ADC model on OUTP/OUTN.
* Final value: mean of the held samples over the last 50 us of the run; no value if they drift
*   by more than 0.02% there (the means of its two 25 us halves), so a run too short to settle
*   cannot pass (second review, case 1: a 100 us run could not report a miss). A 1% error that
*   decays with 100 us, the review's example, drifts by 0.04% over the last 50 us of this
*   200 us run and gives no value (tests/test_measure.py). t_us counts from EN rising to the
*   first held sample after which all stay within 0.1% of final (design/measure.py wakeup).
* Run: 200 us of transient at reltol 1e-3, 5 ns maximum step (the CI budget: six runs a
*   sign-off).
Vavdd AVDD 0 pwl(0 0 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 2.5u 0 2.5005u {dvdd})
Vsrcp srcp 0 {vdd/2+0.3}
Vsrcn srcn 0 {vdd/2-0.3}
.include benches/frame.inc
.control
set filetype=binary
set xtrtol=7
option reltol=1e-3
save v(clk) v(ready) v(dvdd) v(en) v(adcp) v(adcn) v(outp) v(outn)
tran 5n 200u
write wakeup.raw v(clk) v(ready) v(dvdd) v(en) v(adcp) v(adcn) v(outp) v(outn)
.endc
.end
