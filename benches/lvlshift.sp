lvlshift bench -- delays, output edges, static current, DVDD absent

* supplies
VA AVDD 0 {vdd}
VD DVDD 0 {dvdd}

* input: 2.56 MHz for five periods from 0.1 us, high 1.6-2.0 us, then low; stdcell on DVDD
VS src 0 PWL(0 0 0.1u 0 0.1005u {dvdd} 0.29531u {dvdd} 0.29581u 0 0.49063u 0 0.49113u {dvdd}
+ 0.68594u {dvdd} 0.68644u 0 0.88125u 0 0.88175u {dvdd} 1.07656u {dvdd} 1.07706u 0
+ 1.27188u 0 1.27238u {dvdd} 1.46719u {dvdd} 1.46769u 0 1.6u 0 1.6005u {dvdd} 2.0u {dvdd} 2.0005u 0)
XDRV in src DVDD 0 sg13g2_buf_1
XDUT AVDD DVDD 0 in out outb lvlshift

* loads: one clkgen gate and 3 fF of wire per output
XLO1 lo1 out 0 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
XLO2 lo1 out AVDD AVDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XLB1 lb1 outb 0 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
XLB2 lb1 outb AVDD AVDD sg13_hv_pmos w=1.6u l=0.5u ng=1
Cw_out out 0 3f
Cw_outb outb 0 3f

* DVDD absent from the start: DVDD pin and in at VSS
VA2 AVDD2 0 {vdd}
XNOD AVDD2 0 0 0 out2 outb2 lvlshift

* DVDD collapsing at 1.0-1.5 us with in high (in follows DVDD)
VA3 AVDD3 0 {vdd}
VD3 DVDD3 0 PWL(0 {dvdd} 1u {dvdd} 1.5u 0)
XCOL AVDD3 DVDD3 0 DVDD3 out3 outb3 lvlshift

.control
set num_threads=1
save v(in) v(out) v(outb) i(VA) i(VA2) v(out2) v(outb2) v(out3) v(AVDD) v(DVDD)
+ v(xdut.xa) v(xdut.xb)
echo "lvlshift: transient 3.5 us"
tran 0.05n 3.5u
define mn(x, y) x - (x - y)*(x gt y)
define mx(x, y) x + (y - x)*(y gt x)
let dh = v(DVDD)[0]/2
let ah = v(AVDD)[0]/2
let alo = 0.2*ah
let ahi = 1.8*ah

echo "lvlshift: delays in the second period"
meas tran tplh trig v(in) val=$&dh rise=2 targ v(out) val=$&ah rise=2
meas tran tphl trig v(in) val=$&dh fall=2 targ v(out) val=$&ah fall=2
meas tran tin_hi trig v(in) val=$&dh rise=2 targ v(in) val=$&dh fall=2
meas tran tout_hi trig v(out) val=$&ah rise=2 targ v(out) val=$&ah fall=2
let tplh_ns = 1e9*tplh
let tphl_ns = 1e9*tphl
let duty_err_pct = 100*(tout_hi - tin_hi)/390.625e-9

echo "lvlshift: 10-90% edges in the second period"
meas tran out_rise trig v(out) val=$&alo rise=2 targ v(out) val=$&ahi rise=2
meas tran out_fall trig v(out) val=$&ahi fall=2 targ v(out) val=$&alo fall=2
meas tran outb_rise trig v(outb) val=$&alo rise=2 targ v(outb) val=$&ahi rise=2
meas tran outb_fall trig v(outb) val=$&ahi fall=2 targ v(outb) val=$&alo fall=2
meas tran xa_rise trig v(xdut.xa) val=$&alo rise=2 targ v(xdut.xa) val=$&ahi rise=2
meas tran xa_fall trig v(xdut.xa) val=$&ahi fall=2 targ v(xdut.xa) val=$&alo fall=2
meas tran xb_rise trig v(xdut.xb) val=$&alo rise=2 targ v(xdut.xb) val=$&ahi rise=2
meas tran xb_fall trig v(xdut.xb) val=$&ahi fall=2 targ v(xdut.xb) val=$&alo fall=2
let out_rise_ns = 1e9*out_rise
let out_fall_ns = 1e9*out_fall
let outb_rise_ns = 1e9*outb_rise
let outb_fall_ns = 1e9*outb_fall
let edge_out_min_ns = 1e9*mn(mn(out_rise, out_fall), mn(outb_rise, outb_fall))
let edge_out_max_ns = 1e9*mx(mx(out_rise, out_fall), mx(outb_rise, outb_fall))
let edge_latch_min_ns = 1e9*mn(mn(xa_rise, xa_fall), mn(xb_rise, xb_fall))
let edge_latch_max_ns = 1e9*mx(mx(xa_rise, xa_fall), mx(xb_rise, xb_fall))

echo "lvlshift: currents and DVDD absent"
meas tran iidle avg i(VA) from=3.0u to=3.5u
meas tran ihigh avg i(VA) from=1.8u to=1.98u
meas tran inod avg i(VA2) from=3.0u to=3.5u
meas tran vnod find v(out2) at=3.45u
meas tran vnodb find v(outb2) at=3.45u
meas tran vcol find v(out3) at=3.45u
let idle_na = -1e9*iidle
let in_high_na = -1e9*ihigh
let nodvdd_na = -1e9*inod

echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "duty_err_pct = $&duty_err_pct"
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "edge_out_min_ns = $&edge_out_min_ns"
echo "edge_out_max_ns = $&edge_out_max_ns"
echo "edge_latch_min_ns = $&edge_latch_min_ns"
echo "edge_latch_max_ns = $&edge_latch_max_ns"
echo "idle_na = $&idle_na"
echo "in_high_na = $&in_high_na"
echo "out_nodvdd_v = $&vnod"
echo "outb_nodvdd_v = $&vnodb"
echo "nodvdd_na = $&nodvdd_na"
echo "out_collapse_v = $&vcol"
.endc
.end
