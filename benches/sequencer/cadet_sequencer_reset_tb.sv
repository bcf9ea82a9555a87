`timescale 1ns / 1ps

module cadet_sequencer_reset_tb;

    localparam real PERIOD = 10.0;
    localparam real LAUNCH = 0.2;
    localparam real SAMPLE = 0.1;

    // no register is initialised, and RST_N holds 0 from time zero, so the reset never sees a falling edge
    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic PD = 1'bx;
    logic [1:0] HDR_N;
    logic CLAMP, ISO, PRE_HOLD, READY;
    logic [5:0] outputs;

    assign outputs = {HDR_N, CLAMP, ISO, PRE_HOLD, READY};

    cadet_sequencer sequencer (
        .CLK(CLK), .RST_N(RST_N), .PD(PD),
        .HDR_N(HDR_N), .CLAMP(CLAMP), .ISO(ISO), .PRE_HOLD(PRE_HOLD), .READY(READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    logic [5:0] unknown = 6'b0;
    int known_before_clock = 0;
    bit watching = 0;

    task automatic sample();
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown[bit_index]) $display("UNKNOWN %0.2f ns: output bit %0d is %b", $realtime, bit_index, outputs[bit_index]);
                unknown[bit_index] = 1'b1;
            end
    endtask

    // every change after the first edge, and a sample in each half cycle
    always @(outputs) if (watching) sample();
    always @(CLK) if (watching) begin
        #SAMPLE;
        sample();
    end

    task automatic launch();
        @(posedge CLK);
        #LAUNCH;
    endtask

    initial begin
        // outputs known before any clock edge would mean that the test did not start from unknown state
        #(PERIOD / 4);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] === 1'b0 || outputs[bit_index] === 1'b1) known_before_clock++;

        @(posedge CLK);
        #SAMPLE;
        watching = 1;
        sample();

        // PD unknown for part of the reset
        launch();
        launch();
        PD = 1'b1;
        launch();
        PD = 1'b0;
        launch();
        RST_N = 1'b1;

        // release, wake and one power-down
        repeat (8) launch();
        PD = 1'b1;
        repeat (6) launch();
        PD = 1'b0;
        repeat (4) launch();

        $display("known_before_clock = %0d", known_before_clock);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
