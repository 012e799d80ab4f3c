lvlshift: delays, duty error at 2.56 MHz, static current, DVDD-absent state
* What: one lvlshift driven at 2.56 MHz; delays in -> out (50% of DVDD to 50% of AVDD), the
*   change of duty cycle from in to out, the AVDD current with in held low (idle) and high,
*   and two more instances with DVDD absent: one with DVDD = 0 from the start (AVDD up at the
*   operating point, in = 0) and one whose DVDD collapses from {dvdd} to 0 at 1.0-1.5 us
*   while its in is high.
* Conditions: in from a DVDD-level pulse (0.5 ns edges) through the kit's sg13g2_buf_1 on DVDD;
*   out and outb each loaded with an hv inverter (w 2u/1u) plus 10 fF of wire.  AVDD = {vdd},
*   DVDD = {dvdd}.  Window: 0-3.5 us; edges taken in the second period; in is held high
*   1.6-2.0 us (current averaged 1.8-1.98 us) and low after (idle averaged 3.0-3.5 us).
* Serves: design bench for DR-9 and DR-10 (no locked row); run at typ, slow, fast and at
*   slow with --at vdd=3.6 (the DR-9 corner).  Runs in about 15 s.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
VA AVDD 0 {vdd}
VD DVDD 0 {dvdd}
* stimulus: 2.56 MHz clock from 0.1 us for ten periods, then in held high 4.0-5.0 us, then low
VS src 0 PWL(0 0 0.1u 0 0.1005u {dvdd} 0.29531u {dvdd} 0.29581u 0 0.49063u 0 0.49113u {dvdd}
+ 0.68594u {dvdd} 0.68644u 0 0.88125u 0 0.88175u {dvdd} 1.07656u {dvdd} 1.07706u 0
+ 1.27188u 0 1.27238u {dvdd} 1.46719u {dvdd} 1.46769u 0 1.6u 0 1.6005u {dvdd} 2.0u {dvdd} 2.0005u 0)
XDRV in src DVDD 0 sg13g2_buf_1
XDUT AVDD DVDD 0 in out outb lvlshift
XLO1 lo1 out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XLO2 lo1 out AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XLB1 lb1 outb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XLB2 lb1 outb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
Cw_out out 0 10f
Cw_outb outb 0 10f
* DVDD absent from the start: DVDD pin and in at VSS, AVDD from its own source
VA2 AVDD2 0 {vdd}
XNOD AVDD2 0 0 0 out2 outb2 lvlshift
* DVDD collapsing at 3 us with in high (in follows DVDD)
VA3 AVDD3 0 {vdd}
VD3 DVDD3 0 PWL(0 {dvdd} 1u {dvdd} 1.5u 0)
XCOL AVDD3 DVDD3 0 DVDD3 out3 outb3 lvlshift
.control
save v(in) v(out) v(outb) i(VA) i(VA2) v(out2) v(outb2) v(out3) v(AVDD) v(DVDD)
tran 0.1n 3.5u
let dh = v(DVDD)[0]/2
let ah = v(AVDD)[0]/2
meas tran tplh trig v(in) val=$&dh rise=2 targ v(out) val=$&ah rise=2
meas tran tphl trig v(in) val=$&dh fall=2 targ v(out) val=$&ah fall=2
meas tran tin_hi trig v(in) val=$&dh rise=2 targ v(in) val=$&dh fall=2
meas tran tout_hi trig v(out) val=$&ah rise=2 targ v(out) val=$&ah fall=2
meas tran iidle avg i(VA) from=3.0u to=3.5u
meas tran ihigh avg i(VA) from=1.8u to=1.98u
meas tran vnod find v(out2) at=3.45u
meas tran vnodb find v(outb2) at=3.45u
meas tran inod avg i(VA2) from=3.0u to=3.5u
meas tran vcol find v(out3) at=3.45u
let tplh_ns = tplh*1e9
let tphl_ns = tphl*1e9
let duty_err_pct = (tout_hi - tin_hi)/390.625e-9*100
let idle_na = -iidle*1e9
let ihigh_na = -ihigh*1e9
let nodvdd_na = -inod*1e9
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "duty_err_pct = $&duty_err_pct"
echo "idle_na = $&idle_na"
echo "in_high_na = $&ihigh_na"
echo "out_nodvdd_v = $&vnod"
echo "outb_nodvdd_v = $&vnodb"
echo "nodvdd_na = $&nodvdd_na"
echo "out_collapse_v = $&vcol"
.endc
.end
