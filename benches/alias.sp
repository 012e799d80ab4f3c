selaaf alias bench -- alias rejection: 2.54 MHz against the same tone at 1 kHz
* Serves the row alias_rejection (alias.rejection_db); DR-3 (aimed at 80 dB), DR-11 (the
*   1 kHz reference by a fit at known frequency and phase; its residual is printed).
* Conditions: whole circuit on transistors, AVDD = {vdd}, DVDD = {dvdd}; EN rises at 2.5 us;
*   0.5 Vpp differential (0.125 V peak per side) about AVDD/2 through 1 kohm per side; CLK
*   2.56 MHz; ADC model on OUTP/OUTN; reltol 1e-4 (signoff/selaaf.toml [spice]).
* Window: one 20 kHz alias period (128 held samples) from 40 us after READY; no value without
*   READY (design/measure.py alias). The numerical floor is the same run with the 2.54 MHz
*   tone off (bench alias_floor, make alias-floor).
* Run: two transients of 130 us.
.param ahi=0.125 aref=0.125
.include benches/alias_runs.inc
.end
