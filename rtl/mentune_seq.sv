// =================================================================================================
// mentune_seq.sv: wake-up sequencer of the filter macro
// =================================================================================================
// rst_n asserts asynchronously and is released on the second clock edge; en is asynchronous and
// passes a two-flop synchroniser.

`timescale 1ns/1ps

module mentune_seq #(
    parameter int N_BIAS = 16,  // cycles from bias_en rising to cm_hold falling (0.8 us)
    parameter int N_CM   = 11,  // cycles from cm_hold falling to ready rising (0.55 us): ready about
                                // 1.48 us after en, 1.2 times the slowest settling of VTUNE to 1 mV
                                // over the corners and crossings (1.21 us at ff_highrc_lv, wakeup)
    parameter int N_OFF  = 4    // minimum cycles that bias_en stays low
) (
    input  logic clk,
    input  logic rst_n,         // asynchronous, active low
    input  logic en,            // asynchronous enable
    output logic bias_en,
    output logic cm_hold,
    output logic ready
);

    // Counter wide enough for the largest count.
    localparam int N_MAX = (N_BIAS > N_CM) ? ((N_BIAS > N_OFF) ? N_BIAS : N_OFF)
                                           : ((N_CM > N_OFF) ? N_CM : N_OFF);
    localparam int CW = (N_MAX < 2) ? 1 : $clog2(N_MAX);

    // States: off (counting the off time, then waiting for en), bias settling, CM settling, ready.
    localparam logic [1:0] S_OFF = 2'd0, S_BIAS = 2'd1, S_CM = 2'd2, S_READY = 2'd3;

    // Reset synchroniser: asserts at once, releases on the second clock edge.
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_q = rst_sync[1];

    // Enable synchroniser: two flops.
    logic [1:0] en_sync;
    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q) en_sync <= 2'b00;
        else        en_sync <= {en_sync[0], en};
    end
    wire en_s = en_sync[1];

    // State, cycle counter of the state, and the registered outputs.
    logic [1:0]    state;
    logic [CW-1:0] cnt;

    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q) begin
            state   <= S_OFF;
            cnt     <= '0;
            bias_en <= 1'b0;
            cm_hold <= 1'b1;
            ready   <= 1'b0;
        end else if (state != S_OFF && !en_s) begin
            // Enable fell: everything off at once; the off time starts.
            state   <= S_OFF;
            cnt     <= '0;
            bias_en <= 1'b0;
            cm_hold <= 1'b1;
            ready   <= 1'b0;
        end else begin
            case (state)
                S_OFF: begin
                    // cnt holds the off cycles seen so far, saturating at N_OFF-1.
                    if (en_s && cnt == CW'(N_OFF - 1)) begin
                        state   <= S_BIAS;
                        cnt     <= '0;
                        bias_en <= 1'b1;
                    end else if (cnt != CW'(N_OFF - 1)) begin
                        cnt <= cnt + 1'b1;
                    end
                end
                S_BIAS: begin
                    if (cnt == CW'(N_BIAS - 1)) begin
                        state   <= S_CM;
                        cnt     <= '0;
                        cm_hold <= 1'b0;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                S_CM: begin
                    if (cnt == CW'(N_CM - 1)) begin
                        state <= S_READY;
                        cnt   <= '0;
                        ready <= 1'b1;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                default: ;  // S_READY: hold until the enable falls.
            endcase
        end
    end

endmodule
