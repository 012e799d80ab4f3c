* frame_low.inc -- whole-circuit bench frame with bias_ok forced
.include benches/frame_dut.inc

* sequencer inputs, bias_ok forced high 3 us after EN
* The bias cell's own bias_ok would hold the loop in reset under its trip; these benches measure
* the loop itself, so bias_ok rises when the cell's start-up has settled at every corner.
Vok ok_forced 0 pwl(0 0 {t_en+3u} 0 {t_en+3.0005u} {dvdd})
Aseq_in [CLK EN ok_forced] [d_clk d_en d_bias_ok] to_logic
