* alias_runs.inc -- the two runs of the alias benches (included by alias.sp and alias_floor.sp,
* which set ahi, the 2.54 MHz amplitude, and aref, the 1 kHz amplitude, V peak per side).
* Run 1: the tone at 2.54 MHz, whose alias lands at fs - 2.54 MHz = 20 kHz. Run 2: the tone at
* 1 kHz, its phase set so that its zero crossing falls at READY + 65 us, the centre of the
* 50 us window (DR-11). Each run is 120 us; the window is 128 held samples (one 20 kHz period)
* from 40 us after READY. Run 1 keeps the configuration's reltol 1e-4 (DR-3); run 2, a 0.25 V
* tone, runs at reltol 1e-3. design/measure.py alias reads alias_hi.raw, alias_ref.raw and
* alias_ref.tzero.
.param hion=1 refon=0 phdeg=0
Vavdd AVDD 0 pwl(0 0 2u {vdd})
Vdvdd DVDD 0 pwl(0 0 2u {dvdd})
Ven en_src 0 pwl(0 0 2.5u 0 2.5005u {dvdd})
* each side: AVDD/2 + the 2.54 MHz tone (run 1) + the 1 kHz tone (run 2)
Vhip srcp hip sin(0 {ahi*hion} 2.54e6 0 0 0)
Vrefp hip cmp sin(0 {aref*refon} 1e3 0 0 {phdeg})
Vcmp cmp 0 {vdd/2}
Vhin srcn hin sin(0 {-ahi*hion} 2.54e6 0 0 0)
Vrefn hin cmn sin(0 {-aref*refon} 1e3 0 0 {phdeg})
Vcmn cmn 0 {vdd/2}
.include benches/frame.inc
.control
set filetype=binary
set xtrtol=7
save v(clk) v(ready) v(dvdd) v(outp) v(outn)
tran 5n 120u
meas tran tready when v(ready)=0.5 rise=1
write alias_hi.raw v(clk) v(ready) v(dvdd) v(outp) v(outn)
let tz = tready + 65e-6
let ph = -360 * 1e3 * tz
echo "tzero = $&tz" > alias_ref.tzero
alterparam hion=0
alterparam refon=1
alterparam phdeg=$&ph
reset
option reltol=1e-3
tran 5n 120u
write alias_ref.raw v(clk) v(ready) v(dvdd) v(outp) v(outn)
.endc
