// seq_cosim -- d_cosim wrapper of seq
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

    // ngspice hands d_cosim an edge again after a rejected time step, and Icarus cannot step
    // back: pass one rising edge per 100 ns, well inside the 390.6 ns clock period.
    always @(clk) begin
        if (clk === 1'b1 && !clk_once && ($realtime - last_rise) > 100.0) begin
            clk_once = 1'b1;
            last_rise = $realtime;
        end else if (clk !== 1'b1) begin
            clk_once = 1'b0;
        end
    end

    // report simulated time every 5 us, for the log of a long run
    realtime next_report = 5000.0;
    always @(posedge clk_once) begin
        if ($realtime >= next_report) begin
            $display("progress: %0.1f us simulated", $realtime / 1000.0);
            $fflush;
            next_report = next_report + 5000.0;
        end
    end

    seq dut (.clk(clk_once), .en(en), .bias_ok(bias_ok), .int_rst(int_rst), .ready(ready));
endmodule
