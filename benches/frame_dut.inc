* frame_dut.inc -- whole-circuit bench frame without the sequencer's inputs
* Decks define Vavdd, Vdvdd, en_src and the open-circuit sources srcp/srcn, and raise AVDD from
* 1 mV and DVDD from 0 in 2 us (with the supplies already up the operating point did not
* converge at fast; a 0.5 us ramp stopped runs; from exactly 0 V the operating point at -40 C
* can give NaN with the bias cell's pnpMPA devices: doc/failures.md). sah comes from signoff's
* netlist.
.include cells/clkgen.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/selaaf.spice

.param ts=390.625n
* READY at most this long after EN (the project's row ready_after_en); every run's length
* follows from it, so a late READY fails that row and not the windows of five others
.param ready_max=25u
* 1e12 ohm from every node to ground: without it, runs stopped with 'timestep too small' during
* the power-up ramp (at 0.12-0.17 us) and once at 18.7 us (doc/failures.md). It adds under
* 2 nA to the AVDD current (about 500 nodes at <= 3.6 V).
.options rshunt=1e12

* signal source impedance (instrumentation amplifier output, per side)
Rsrcp srcp INP 1k
Rsrcn srcn INN 1k

* CLK and EN from the core domain
Vclk_src clk_src 0 pulse(0 {dvdd} 99.75n 0.5n 0.5n {ts/2-0.5n} {ts})
Rclk_src clk_src CLK 100
Xdrv_en EN en_src DVDD 0 sg13g2_buf_2
Cw_clk CLK 0 30f
Cw_en EN 0 20f
Cw_ready READY 0 20f

* ADC sampling capacitors
* 2 pF per side; track switch open from CLK rising, reset switch closed from 1 ns after it
* until CLK falls, track switch closed again 1 ns after CLK falls. Each switch changes over
* 0.5 ns (100 ohm on, 1e12 ohm off), so the capacitors hold for 0.5 ns between the two.
Vadc_cm adc_cm 0 {vdd/2}
Vadc_trk adc_trk 0 pulse(1 0 99.75n 0.5n 0.5n {ts/2+0.5n} {ts})
Vadc_rst adc_rst 0 pulse(0 1 100.75n 0.5n 0.5n {ts/2-1.5n} {ts})
Badc_tp OUTP adcp I = (V(OUTP)-V(adcp)) * (1e-12 + 1e-2*max(V(adc_trk), 0))
Badc_tn OUTN adcn I = (V(OUTN)-V(adcn)) * (1e-12 + 1e-2*max(V(adc_trk), 0))
Badc_rp adcp adc_cm I = (V(adcp)-V(adc_cm)) * (1e-12 + 1e-2*max(V(adc_rst), 0))
Badc_rn adcn adc_cm I = (V(adcn)-V(adc_cm)) * (1e-12 + 1e-2*max(V(adc_rst), 0))
Cadc_p adcp 0 2p
Cadc_n adcn 0 2p

* wake-up sequencer (logic in Icarus; its output drivers are inside selaaf)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
.model to_logic adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)
Aseq [d_clk d_en d_bias_ok] [d_int_rst d_ready] seq_logic
Aseq_out [d_int_rst d_ready] [seq_int_rst seq_ready] to_level

Xdut AVDD DVDD 0 INP INN OUTP OUTN CLK EN READY seq_bias_ok seq_int_rst seq_ready selaaf
