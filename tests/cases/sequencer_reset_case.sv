`timescale 1ns / 1ps

// test case for the reset test: HDR_N[1] and CLAMP keep no reset value, so exactly two outputs stay unknown in reset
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

    logic segment_1;
    logic clamp;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            HDR_N[0] <= 1'b1;
            ISO      <= 1'b1;
            PRE_HOLD <= 1'b1;
            READY    <= 1'b0;
        end else begin
            HDR_N[0] <= PD;
            ISO      <= PD;
            PRE_HOLD <= PD;
            READY    <= !PD;
            segment_1 <= PD;
            clamp     <= PD;
        end

    assign HDR_N[1] = segment_1;
    assign CLAMP = clamp;

endmodule
