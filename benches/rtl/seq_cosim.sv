// seq_cosim -- bench wrapper that lets ngspice's d_cosim (Icarus) run rtl/seq.sv.
// Not part of the product. When ngspice rejects a time step just after a clock edge it
// hands the same edge to d_cosim again, and Icarus cannot step back, so the sequencer
// would count that edge twice (seen in a bench run: count 5 -> 6 -> 7 at one time stamp).
// This wrapper passes one rising edge of clk per 100 ns (the clock period is 390.6 ns).
`timescale 1ns / 1ps

module seq_cosim (
    input  wire clk,
    input  wire en,
    input  wire bias_ok,
    output wire int_rst,
    output wire ready
);
    reg clk_once = 1'b0;
    realtime last_rise = -1.0e9;

    always @(clk) begin
        if (clk === 1'b1 && !clk_once && ($realtime - last_rise) > 100.0) begin
            clk_once = 1'b1;
            last_rise = $realtime;
        end else if (clk !== 1'b1) begin
            clk_once = 1'b0;
        end
    end

    seq dut (.clk(clk_once), .en(en), .bias_ok(bias_ok), .int_rst(int_rst), .ready(ready));
endmodule
