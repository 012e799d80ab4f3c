* frame.inc -- whole-circuit bench frame
.include benches/frame_dut.inc

* sequencer inputs, bias_ok from the bias cell
Aseq_in [CLK EN seq_bias_ok] [d_clk d_en d_bias_ok] to_logic
