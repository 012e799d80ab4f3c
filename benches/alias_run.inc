* alias_run -- one transient of the alias benches
* ahi is the tone's amplitude per side (alias.sp 0.125 V, alias_floor.sp 0). The 1 kHz
* reference of the same amplitude runs in the same transient, because d_cosim cannot restart
* for a second one. design/measure.py separates the two by a least-squares fit at their known
* frequencies: the 20 kHz alias of the tone, and the reference at its known phase.
* fhi and tcap are CI's 2.54 MHz and 5 ns; `make alias-ladder` and `make alias-bands` set them
* with --at to converge the figure by halving the cap.
.param t_en=2.5u aref=0.125 tzero=78u fhi=2.54e6 tcap=5n
.csparam tzero={tzero}
.csparam tone_v={2*ahi}
.csparam tone_hz={fhi}
.csparam tcap={tcap}
* one 20 kHz period (128 samples) from 40 us after the latest READY
.csparam tstop={t_en+ready_max+40u+130*ts}
Vavdd AVDD 0 pwl(0 1m 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {dvdd})

* each side: AVDD/2, the tone, the 1 kHz reference rising through zero at tzero
Vhip srcp hip sin(0 {ahi} {fhi} 0 0 0)
Vrefp hip cmp sin(0 {aref} 1e3 0 0 {-360*1e3*tzero})
Vcmp cmp 0 {vdd/2}
Vhin srcn hin sin(0 {-ahi} {fhi} 0 0 0)
Vrefn hin cmn sin(0 {-aref} 1e3 0 0 {-360*1e3*tzero})
Vcmn cmn 0 {vdd/2}

.control
set filetype=binary
set xtrtol=7
option reltol=1e-3 method=trap
save v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(inp) v(inn)
tran $&tcap $&tstop
write alias.raw v(clk) v(ready) v(dvdd) v(adcp) v(adcn) v(inp) v(inn)
let sim_us = 1e6*time[length(time)-1]
echo "sim_us = $&sim_us" > alias.cpu
shell python3 $ROOT/design/runtime.py cpu alias.cpu
echo "tzero = $&tzero" > alias.side
echo "tone_v = $&tone_v" >> alias.side
echo "tone_hz = $&tone_hz" >> alias.side
echo "tcap_s = $&tcap" >> alias.side
.endc
