* frame.inc -- the frame shared by selaaf's whole-circuit benches (included by each deck).
* The deck defines the supplies Vavdd (AVDD) and Vdvdd (DVDD), the EN source en_src and the
* signal sources srcp/srcn (open-circuit voltages of the instrumentation amplifier). Decks raise
* AVDD and DVDD from 0 in 2 us at t = 0 (power-up; EN rises at 2.5 us): with the supplies
* already up the operating point did not converge at fast, and a 0.5 us ramp stopped runs with
* 'timestep too small' (doc/failures.md).
* This frame adds:
*  - the source's 1 kohm per side;
*  - CLK (2.56 MHz, 50% duty, first rising edge at 100 ns) from a DVDD-level source with 0.5 ns
*    edges through 100 ohm, and EN from a DVDD-level source through a kit standard cell on DVDD;
*  - the ADC's sampling capacitor, 2 pF per side, connected to OUTP/OUTN while CLK is low and
*    reset to AVDD/2 while CLK is high, break before make: the track switch opens as CLK rises
*    through 35% of DVDD, the reset switch closes above 65% (the ADC is outside the macro: its
*    switches are behavioural conductances, 100 ohm on, 1e12 ohm off, each changing over about
*    0.2 V of CLK; sharper ones stopped runs with 'timestep too small' during power-up, and
*    overlapping ones pulled OUTP toward AVDD/2 at the sampling instant: doc/failures.md);
*  - the wake-up sequencer rtl/seq.sv in Icarus through d_cosim (built by `make rtl` into
*    build/rtl/seq_cosim.vvp), its inputs and outputs at DVDD level through bridges;
*  - selaaf itself.
.include cells/clkgen.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/sah.spice
.include cells/selaaf.spice

.param ts=390.625n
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
Vadc_cm adc_cm 0 {vdd/2}
Badc_tp OUTP adcp I = (V(OUTP)-V(adcp)) * (1e-12 + 1e-2/(1 + exp((V(CLK)-0.35*V(DVDD))/0.04)))
Badc_tn OUTN adcn I = (V(OUTN)-V(adcn)) * (1e-12 + 1e-2/(1 + exp((V(CLK)-0.35*V(DVDD))/0.04)))
Badc_rp adcp adc_cm I = (V(adcp)-V(adc_cm)) * (1e-12 + 1e-2/(1 + exp(-(V(CLK)-0.65*V(DVDD))/0.04)))
Badc_rn adcn adc_cm I = (V(adcn)-V(adc_cm)) * (1e-12 + 1e-2/(1 + exp(-(V(CLK)-0.65*V(DVDD))/0.04)))
Cadc_p adcp 0 2p
Cadc_n adcn 0 2p

* wake-up sequencer (logic in Icarus; its output drivers are inside selaaf)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
.model to_logic adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)
Aseq_in [CLK EN seq_bias_ok] [d_clk d_en d_bias_ok] to_logic
Aseq [d_clk d_en d_bias_ok] [d_int_rst d_ready] seq_logic
Aseq_out [d_int_rst d_ready] [seq_int_rst seq_ready] to_level

Xdut AVDD DVDD 0 INP INN OUTP OUTN CLK EN READY seq_bias_ok seq_int_rst seq_ready selaaf
