// seq -- wake-up sequencer of selaaf (core domain, DVDD, sg13g2 standard cells).
// Holds the integrators in reset while EN is low or bias_ok is low, then for N_RST cycles
// after both are up, waits M_SETTLE cycles for the loop to settle, then raises ready.
// Any later drop of EN or bias_ok restarts it (DR-10). EN resets asynchronously and is
// released through two flops; bias_ok is synchronised by two flops (it comes from the
// analog domain through the bias block's down-shift).
// M_SETTLE: the loop's NTF poles at 0.55 settle a step to 0.1% in about 15 samples after
// release (design/coeffs.py); 16 cycles (6.25 us) cover it, and every window opens 40 us
// after ready in any case (DR-4).
`default_nettype none
`timescale 1ns / 1ps

module seq #(
    parameter int N_RST    = 32,  // cycles of int_rst after bias_ok (architecture: 12.5 us)
    parameter int M_SETTLE = 16   // cycles from release to ready
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    output logic int_rst,
    output logic ready
);
    localparam int COUNT_W = $clog2(N_RST + M_SETTLE + 1);
    localparam logic [COUNT_W-1:0] RELEASE_AT = COUNT_W'(N_RST);
    localparam logic [COUNT_W-1:0] READY_AT   = COUNT_W'(N_RST + M_SETTLE);

    logic en_meta, en_sync;      // asynchronous assert, synchronous release of EN
    logic ok_meta, ok_sync;      // bias_ok synchroniser
    logic [COUNT_W-1:0] count;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            ok_meta <= 1'b0;
            ok_sync <= 1'b0;
        end else begin
            ok_meta <= bias_ok;
            ok_sync <= ok_meta;
        end
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count   <= '0;
            int_rst <= 1'b1;
            ready   <= 1'b0;
        end else if (!en_sync || !ok_sync) begin
            count   <= '0;
            int_rst <= 1'b1;
            ready   <= 1'b0;
        end else begin
            if (count != READY_AT) count <= count + 1'b1;
            int_rst <= (count < RELEASE_AT);
            ready   <= (count == READY_AT);
        end
    end
endmodule
`default_nettype wire
