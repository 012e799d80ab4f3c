// seq -- wake-up sequencer of selaaf
`default_nettype none
`timescale 1ns / 1ps

module seq #(
    // 24 cycles (9.4 us): the integrators' output common mode is within 20 mV of its final
    // value by then at typ, slow and fast; their SC CMFB settles from power-up far slower than the
    // reset switches (60 ns) or vcm
    parameter int N_RST    = 24,
    // 16 cycles (6.25 us): NTF poles at 0.55 settle a step to 0.1% in about 15 samples
    parameter int M_SETTLE = 16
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
