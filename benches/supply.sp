selaaf supply bench -- AVDD current: powered down, and active
* Serves the rows iavdd_active (supply.active_ma, typ) and iavdd_off (supply.off_ua, fast
*   corner at 85 C); DR-10 (the off figure is the worst of EN low with CLK running and DVDD
*   absent).
* Conditions: whole circuit on transistors, AVDD = {vdd} throughout; inputs at AVDD/2 through
*   1 kohm per side; CLK 2.56 MHz from its DVDD-level driver throughout.
*   0-20 us: DVDD = {dvdd}, EN low: off_en_ua = mean AVDD current over the last 8 periods.
*   20-35 us: DVDD falls to 0 in 1 us and stays absent: off_nodvdd_ua over the last 8 periods.
*   35 us: DVDD returns (1 us ramp); EN rises at 38 us; active_ma = mean AVDD current over 32
*   whole clock periods from 10 us after READY. Currents are taken from the transient, after
*   settling (a failed operating point would hide a latch state).
* Run: 88 us of transient at reltol 1e-3 (design/measure.py supply).
Vavdd AVDD 0 pwl(0 0 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd} 20u {dvdd} 21u 0 35u 0 36u {dvdd})
Ven en_src 0 pwl(0 0 38u 0 38.0005u {dvdd})
Vsrcp srcp 0 {vdd/2}
Vsrcn srcn 0 {vdd/2}
.include benches/frame.inc
.control
set filetype=binary
set xtrtol=7
option reltol=1e-3
save v(clk) v(ready) v(dvdd) i(vavdd)
tran 5n 88u
write supply.raw v(clk) v(ready) v(dvdd) i(vavdd)
echo "off_en_end=20e-6 off_dvdd_end=35e-6 en_rise=38e-6" > supply.times
.endc
.end
