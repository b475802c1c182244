//------------------------------------------------------------------------------
// robrail_seq.sv  update, sleep and test-mode sequencer
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module robrail_seq #(
    parameter int RESET_CYCLES = 2,
    parameter int TRACK_DELAY  = 10,   // code to TRK rise, update
    parameter int WAKE_DELAY   = 25,   // PD fall to TRK rise, wake
    parameter int TRACK_CYCLES = 10    // TRK high time
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       en,
    input  logic [7:0] d,
    input  logic       load,
    input  logic       tm,
    input  logic       tck,
    input  logic       tdir,
    input  logic [1:0] tsel,
    output logic [7:0] b,
    output logic       rst_n,
    output logic       trk,
    output logic       fn,
    output logic       fp,
    output logic       pd_n
);

    // reset synchroniser
    logic rs1, reset_n;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) {reset_n, rs1} <= 2'b00;
        else       {reset_n, rs1} <= {rs1, 1'b1};

    // LOAD domain: capture D on the edge, toggle a request flag
    logic [7:0] d_held;
    logic       load_toggle;
    always_ff @(posedge load or negedge rstn)
        if (!rstn) begin
            d_held      <= 8'd0;
            load_toggle <= 1'b0;
        end else begin
            d_held      <= d;
            load_toggle <= ~load_toggle;
        end

    // TCK domain: step counter, preset from D with TM low
    logic [7:0] count;
    logic       step_toggle;
    always_ff @(posedge tck or negedge rstn)
        if (!rstn) begin
            count       <= 8'd0;
            step_toggle <= 1'b0;
        end else if (!tm) begin
            count <= d;
        end else begin
            if (tdir && count != 8'd255)      count <= count + 8'd1;
            else if (!tdir && count != 8'd0)  count <= count - 8'd1;
            step_toggle <= ~step_toggle;
        end

    // request synchronisers
    logic [2:0] load_sync, step_sync;
    logic [1:0] tm_sync;
    logic [3:0] tsel_sync;
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            load_sync <= 3'b000;
            step_sync <= 3'b000;
            tm_sync   <= 2'b00;
            tsel_sync <= 4'b0000;
        end else begin
            load_sync <= {load_sync[1:0], load_toggle};
            step_sync <= {step_sync[1:0], step_toggle};
            tm_sync   <= {tm_sync[0], tm};
            tsel_sync <= {tsel_sync[1:0], tsel};
        end

    wire load_request = load_sync[2] ^ load_sync[1];
    wire step_request = step_sync[2] ^ step_sync[1];
    wire request      = load_request | step_request;

    // newest code, kept through sleep
    logic [7:0] code;
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)          code <= 8'd0;
        else if (step_request) code <= count;
        else if (load_request) code <= d_held;

    // Sleep flop: EN low sets it at once, with or without CLK, and it is
    // released two CLK edges after EN returns, so every sleep ends in a wake.
    wire  awake_n = en & reset_n;
    logic sleep, wake_pipe;
    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) {sleep, wake_pipe} <= 2'b10;
        else          {sleep, wake_pipe} <= {~wake_pipe, 1'b1};

    // update state machine
    typedef enum logic [2:0] {ASLEEP, RESET, IDLE, SETTLE, TRACK, HOLD} state_t;
    state_t     state;
    logic [4:0] timer;
    logic       waking;

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            state  <= ASLEEP;
            timer  <= 5'd0;
            waking <= 1'b0;
            fn     <= 1'b0;
            fp     <= 1'b0;
        end else if (sleep) begin
            state  <= ASLEEP;
            timer  <= 5'd0;
            waking <= 1'b0;
        end else if (state == ASLEEP || request) begin
            state  <= RESET;
            timer  <= 5'(RESET_CYCLES - 1);
            waking <= (state == ASLEEP);
            fn     <= tm_sync[1] && tsel_sync[3:2] == 2'b10;
            fp     <= tm_sync[1] && tsel_sync[3:2] == 2'b01;
        end else if (timer != 5'd0) begin
            timer <= timer - 5'd1;
        end else begin
            case (state)
                RESET: begin
                    state <= IDLE;
                    timer <= 5'd0;
                end
                IDLE: begin
                    state <= SETTLE;
                    // wake: TRK counts from PD's fall, RESET_CYCLES + 2 edges earlier
                    timer <= waking ? 5'(WAKE_DELAY - RESET_CYCLES - 3) : 5'(TRACK_DELAY - 1);
                end
                SETTLE: begin
                    state <= TRACK;
                    timer <= 5'(TRACK_CYCLES - 1);
                end
                TRACK: state <= HOLD;
                default: ;
            endcase
        end

    // outputs
    always_comb begin
        pd_n  = ~sleep;
        rst_n = !(sleep || state == ASLEEP || state == RESET);
        trk   = (state == TRACK) && !sleep;
        b     = (state == SETTLE || state == TRACK || state == HOLD) && !sleep ? code : 8'd0;
    end

endmodule
