`timescale 1ns / 1ps

module cadet_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    output logic [1:0] HDR_N,
    output logic       CLAMP,
    output logic       ISO,
    output logic       PRE_HOLD,
    output logic       READY
);

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        WAKE   = 3'd1,
        ACTIVE = 3'd2,
        ENTRY  = 3'd3,
        DRAIN  = 3'd4
    } state_t;

    state_t state, state_next;
    logic reset_sync_1, reset_sync_n;
    logic hold_rise, hold_fall;
    logic segment_1_fall;

    // reset synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_sync_1 <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_sync_1 <= 1'b1;
            reset_sync_n <= reset_sync_1;
        end
    end

    // state transitions
    always_comb begin
        state_next = state;
        case (state)
            OFF:     if (!PD) state_next = WAKE;
            WAKE:    state_next = ACTIVE;
            ACTIVE:  if (PD) state_next = ENTRY;
            ENTRY:   state_next = DRAIN;
            DRAIN:   state_next = OFF;
            default: state_next = OFF;
        endcase
    end

    always_ff @(posedge CLK or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state     <= OFF;
            HDR_N[0]  <= 1'b1;
            ISO       <= 1'b1;
            READY     <= 1'b0;
            hold_rise <= 1'b1;
        end else begin
            state     <= state_next;
            HDR_N[0]  <= state_next == OFF;
            ISO       <= state_next == OFF || state_next == WAKE || state_next == DRAIN;
            READY     <= state_next == ACTIVE;
            hold_rise <= state_next != ACTIVE;
        end
    end

    // falling-edge half: segment 1 on and clamps up half a cycle after the rising edge
    always_ff @(negedge CLK or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            hold_fall      <= 1'b1;
            segment_1_fall <= 1'b1;
        end else begin
            hold_fall      <= state != ACTIVE;
            segment_1_fall <= state == OFF;
        end
    end

    // each output changes on one edge only, so the gates below cannot glitch
    assign CLAMP    = hold_rise & hold_fall;
    assign PRE_HOLD = hold_rise & hold_fall;
    assign HDR_N[1] = HDR_N[0] | segment_1_fall;

endmodule
