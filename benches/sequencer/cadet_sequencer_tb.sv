`timescale 1ns / 1ps

module cadet_sequencer_tb;

    localparam real PERIOD = 10.0;
    localparam real LAUNCH = 0.2;
    localparam real SETTLE = 0.1;
    localparam real SETUP = 0.2;
    localparam int REQUEST_LIMIT = 64;
    localparam int EDGE_LIMIT = 2000;
    localparam int RANDOM_CYCLES = 400;

    // output bits {HDR_N[1], HDR_N[0], CLAMP, ISO, PRE_HOLD, READY}
    localparam logic [5:0] OFF_OUTPUTS = 6'b11_1110;
    localparam logic [5:0] RISE_AT_FALLING = 6'b00_1010;
    localparam logic [5:0] FALL_AT_FALLING = 6'b10_0000;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic PD = 1'b1;
    logic EN = 1'b0;
    logic WE = 1'b0;
    logic [2:0] A = 3'd0;
    logic [7:0] D = 8'h00;
    logic [31:0] TRIM = 32'h0;
    logic [7:0] Q;
    logic [1:0] HDR_N;
    logic CLAMP, ISO, PRE_HOLD, READY;
    logic [5:0] outputs;

    assign outputs = {HDR_N, CLAMP, ISO, PRE_HOLD, READY};

    cadet_sequencer sequencer (
        .CLK(CLK), .RST_N(RST_N), .PD(PD),
        .HDR_N(HDR_N), .CLAMP(CLAMP), .ISO(ISO), .PRE_HOLD(PRE_HOLD), .READY(READY)
    );

    cadet_macro_model macro (
        .CLK(CLK), .EN(EN), .WE(WE), .A(A), .D(D), .TRIM(TRIM), .Q(Q),
        .HDR_N(HDR_N), .CLAMP(CLAMP), .ISO(ISO), .PRE_HOLD(PRE_HOLD)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %0.2f ns: %s", $realtime, what);
        end
    endtask

    // reference sequence
    typedef enum { OFF, WAKING, ON, ENTERING, DRAINING } phase_t;
    phase_t phase = OFF;
    int released_edges = 0;
    int wake_edge = -1;
    int entry_edge = -1;

    function automatic logic [5:0] expected_outputs(phase_t state, logic clock_high);
        case (state)
            OFF:      return OFF_OUTPUTS;
            WAKING:   return clock_high ? 6'b10_1110 : 6'b00_1110;
            ON:       return 6'b00_0001;
            ENTERING: return clock_high ? 6'b00_0000 : 6'b00_1010;
            default:  return 6'b00_1110;
        endcase
    endfunction

    // system side and the reference memory
    logic [7:0] reference [8];
    logic [7:0] q_expected = 8'h00;
    bit request = 0;
    bit stray = 0;
    int request_refusals = 0;
    int edge_index = 0;
    int accepted = 0;
    realtime rise_time = -1.0;
    realtime fall_time = -1.0;
    realtime reset_time = -1.0;
    realtime accept_time = -100.0;

    // cases that the run must reach
    int entry_writes = 0;
    int entry_reads = 0;
    int held_wakes = 0;
    int wake_pd_high = 0;
    int entry_pd_low = 0;
    int refused_writes = 0;
    int refused_reads = 0;
    int off_resets = 0;
    int drain_resets = 0;

    // one process per rising edge, so that acceptance and the reference see the values before the edge
    always @(posedge CLK) begin
        edge_index++;
        rise_time = $realtime;

        if (edge_index > 1)
            check(READY === !PRE_HOLD, $sformatf("READY %b with PRE_HOLD %b before edge %0d", READY, PRE_HOLD, edge_index));

        if (EN === 1'b1 && READY === 1'b1) begin
            accepted++;
            accept_time = $realtime;
            if (phase == ON && PD === 1'b1) begin
                if (WE) entry_writes++;
                else entry_reads++;
            end
            if (request && request_refusals > 0 && edge_index == wake_edge + 2)
                held_wakes++;
            if (WE) reference[A] = D;
            else q_expected = reference[A];
            check(!stray, $sformatf("stray access accepted at edge %0d", edge_index));
            request = 0;
        end else if (EN === 1'b1) begin
            if (WE) refused_writes++;
            else refused_reads++;
            if (request) request_refusals++;
        end

        if (!RST_N) begin
            phase = OFF;
            released_edges = 0;
        end else begin
            if (phase == WAKING && PD === 1'b1) wake_pd_high++;
            if ((phase == ENTERING || phase == DRAINING) && PD === 1'b0) entry_pd_low++;
            case (phase)
                OFF: if (released_edges == 2 && PD === 1'b0) begin
                    phase = WAKING;
                    wake_edge = edge_index;
                end
                WAKING: phase = ON;
                ON: if (PD === 1'b1) begin
                    phase = ENTERING;
                    entry_edge = edge_index;
                end
                ENTERING: phase = DRAINING;
                DRAINING: phase = OFF;
            endcase
            // the release passes a two-stage synchroniser, so the third rising edge with RST_N high is the first that can wake
            if (released_edges < 2) released_edges++;
        end
    end

    always @(negedge CLK) fall_time = $realtime;

    always @(negedge RST_N) begin
        reset_time = $realtime;
        phase = OFF;
        released_edges = 0;
        if (outputs === OFF_OUTPUTS) off_resets++;
        else if (HDR_N === 2'b00 && CLAMP === 1'b1 && ISO === 1'b1) drain_resets++;
    end

    // sequence table, half cycle by half cycle
    logic [5:0] previous = OFF_OUTPUTS;

    task automatic check_sample(input string where);
        logic [5:0] expected;
        expected = expected_outputs(phase, CLK);
        check(outputs === expected, $sformatf("%s: outputs %b, expected %b in %s", where, outputs, expected, phase.name()));
        check(!(READY === 1'b1) || outputs === 6'b00_0001, $sformatf("%s: READY high before release (%b)", where, outputs));
        check(HDR_N !== 2'b01, $sformatf("%s: segment 1 on without segment 0", where));
        if (HDR_N !== previous[5:4])
            check(previous[3] === 1'b1 && CLAMP === 1'b1 && previous[2] === 1'b1 && ISO === 1'b1
                  && previous[1] === 1'b1 && PRE_HOLD === 1'b1,
                  $sformatf("%s: header moved from %b to %b without clamps, isolation and hold", where, previous[5:4], HDR_N));
        previous = outputs;
    endtask

    always @(CLK) begin
        #SETTLE;
        if (edge_index > 0 && CLK) check_sample($sformatf("edge %0d high", edge_index));
        else if (edge_index > 0) check_sample($sformatf("edge %0d low", edge_index));
    end

    always @(negedge RST_N) begin
        #SETTLE;
        if (edge_index > 0) check_sample("reset");
    end

    // each output bit changes once, on its own clock edge
    bit watching = 0;
    realtime last_change [6];
    logic [5:0] last_value;

    initial begin
        for (int bit_index = 0; bit_index < 6; bit_index++) last_change[bit_index] = -1.0;
        @(posedge CLK);
        #SETTLE;
        last_value = outputs;
        watching = 1;
    end

    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : watch
        always @(outputs[bit_index]) if (watching) begin
            logic value;
            bit at_falling;
            value = outputs[bit_index];
            at_falling = value ? RISE_AT_FALLING[bit_index] : FALL_AT_FALLING[bit_index];
            check(value !== 1'bx && value !== 1'bz, $sformatf("output bit %0d unknown", bit_index));
            // a pulse that ends in the same time step wakes this block once, after the bit has returned
            check($realtime != last_change[bit_index] && value !== last_value[bit_index],
                  $sformatf("output bit %0d glitched", bit_index));
            if ($realtime == reset_time)
                check(value === OFF_OUTPUTS[bit_index], $sformatf("output bit %0d left the off state at reset", bit_index));
            else if (at_falling)
                check($realtime == fall_time, $sformatf("output bit %0d changed to %b away from a falling edge", bit_index, value));
            else
                check($realtime == rise_time, $sformatf("output bit %0d changed to %b away from a rising edge", bit_index, value));
            last_change[bit_index] = $realtime;
            last_value[bit_index] = value;
        end
    end

    // no clamp, hold or isolation while an accepted access is in flight
    always @(posedge CLAMP or posedge PRE_HOLD) if (watching && $realtime != reset_time)
        check($realtime - accept_time >= PERIOD / 2, $sformatf("clamp or hold rose %0.2f ns after an accepted access", $realtime - accept_time));

    always @(posedge ISO) if (watching && $realtime != reset_time)
        check($realtime - accept_time >= PERIOD, $sformatf("ISO rose %0.2f ns after an accepted access", $realtime - accept_time));

    // Q as the system takes it, a setup time before each rising edge
    always @(posedge CLK) begin
        #(PERIOD - SETUP);
        if (edge_index > 0) begin
            if (ISO !== 1'b0) q_expected = 8'h00;
            check(Q === q_expected, $sformatf("Q %h before edge %0d, expected %h", Q, edge_index + 1, q_expected));
        end
    end

    // stimulus
    task automatic launch();
        @(posedge CLK);
        #LAUNCH;
    endtask

    task automatic cycles(input int count);
        repeat (count) launch();
    endtask

    task automatic idle();
        EN = 1'b0;
        stray = 0;
    endtask

    task automatic present(input logic write, input logic [2:0] address, input logic [7:0] data);
        EN = 1'b1;
        WE = write;
        A = address;
        D = write ? data : 8'h00;
    endtask

    // a request is held until it is accepted at a rising edge with READY high
    task automatic access(input logic write, input logic [2:0] address, input logic [7:0] data);
        int waited;
        present(write, address, data);
        request = 1;
        request_refusals = 0;
        stray = 0;
        waited = 0;
        while (request && waited < REQUEST_LIMIT) begin
            launch();
            waited++;
        end
        check(!request, $sformatf("request to word %0d never accepted", address));
        request = 0;
        idle();
    endtask

    task automatic write_word(input logic [2:0] address, input logic [7:0] data);
        access(1'b1, address, data);
    endtask

    task automatic read_word(input logic [2:0] address);
        access(1'b0, address, 8'h00);
    endtask

    task automatic read_all();
        for (int word = 0; word < 8; word++) read_word(word);
        launch();
    endtask

    // an access presented for one edge with READY low, which the macro must refuse
    task automatic refused(input logic write, input logic [2:0] address, input logic [7:0] data);
        check(READY === 1'b0, "refused access presented with READY high");
        present(write, address, data);
        stray = 1;
        launch();
        idle();
    endtask

    task automatic power_down(input int off_cycles);
        PD = 1'b1;
        launch();
        idle();
        cycles(off_cycles);
    endtask

    task automatic finish_run();
        $display("checks = %0d", checks);
        $display("accepted = %0d", accepted);
        $display("failures = %0d", failures);
        $finish;
    endtask

    int seed = 20251;

    initial begin
        for (int word = 0; word < 8; word++) reference[word] = 8'hxx;

        // power-up in reset with PD high
        cycles(3);
        RST_N = 1'b1;
        cycles(6);

        // first wake with a write waiting, then checkerboard and inverse
        PD = 1'b0;
        write_word(0, 8'h55);
        for (int word = 1; word < 8; word++) write_word(word, word % 2 ? 8'hAA : 8'h55);
        read_all();
        for (int word = 0; word < 8; word++) write_word(word, word % 2 ? 8'h55 : 8'hAA);
        read_all();

        // write accepted at the edge that samples PD, refused accesses through 200 ns of power-down
        present(1'b1, 3, 8'h3C);
        request = 1;
        stray = 0;
        PD = 1'b1;
        launch();
        check(!request && entry_edge == edge_index, "write with PD not accepted at the entry edge");
        idle();
        refused(1'b1, 3, 8'hC3);
        refused(1'b0, 2, 8'h00);
        for (int step = 0; step < 9; step++) begin
            refused(1'b1, step % 8, 8'hFF);
            launch();
        end

        // wake with a read held from before the fall of PD
        present(1'b0, 3, 8'h00);
        request = 1;
        request_refusals = 0;
        launch();
        PD = 1'b0;
        access(1'b0, 3, 8'h00);
        check(accept_time == rise_time && edge_index == wake_edge + 2, "held read not accepted at the second edge after wake");
        read_all();

        // read accepted at the edge that samples PD
        present(1'b0, 5, 8'h00);
        request = 1;
        stray = 0;
        PD = 1'b1;
        launch();
        check(!request && entry_edge == edge_index, "read with PD not accepted at the entry edge");
        idle();
        refused(1'b0, 6, 8'h00);
        cycles(4);
        PD = 1'b0;
        read_all();

        // PD raised again during wake, with a write held until the entry edge
        power_down(4);
        PD = 1'b0;
        launch();
        PD = 1'b1;
        write_word(6, 8'h96);
        check(entry_edge == edge_index, "held write not accepted at the entry edge after a short wake");

        // PD low again during entry
        PD = 1'b0;
        read_all();
        check(reference[6] === 8'h96, "held write during wake lost from the reference");

        // reset during power-down, with PD low so that only the reset keeps the macro off
        power_down(4);
        RST_N = 1'b0;
        PD = 1'b0;
        cycles(3);
        RST_N = 1'b1;
        read_all();

        // reset in the drain cycle, after the clamps and isolation
        PD = 1'b1;
        cycles(2);
        RST_N = 1'b0;
        cycles(2);
        PD = 1'b0;
        RST_N = 1'b1;
        read_all();

        // random power-mode changes and accesses
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            int draw;
            draw = $unsigned($random(seed)) % 64;
            if (draw < 8) PD = ~PD;
            if (!request) begin
                stray = 0;
                EN = 1'b0;
                draw = $unsigned($random(seed)) % 8;
                if (draw < 4) begin
                    present(draw < 2, $unsigned($random(seed)) % 8, $random(seed));
                    request = 1;
                    request_refusals = 0;
                end else if (draw < 6 && READY === 1'b0) begin
                    present(draw < 5, $unsigned($random(seed)) % 8, $random(seed));
                    stray = 1;
                end
            end
            launch();
        end
        idle();
        request = 0;
        PD = 1'b0;
        read_all();

        check(entry_writes > 0 && entry_reads > 0, $sformatf("entries with a write %0d, with a read %0d", entry_writes, entry_reads));
        check(held_wakes > 0, "no request held through a wake");
        check(wake_pd_high > 0 && entry_pd_low > 0, $sformatf("PD changed in wake %0d, in entry %0d", wake_pd_high, entry_pd_low));
        check(refused_writes > 0 && refused_reads > 0, $sformatf("refused writes %0d, reads %0d", refused_writes, refused_reads));
        check(off_resets > 0 && drain_resets > 0, $sformatf("resets off %0d, in drain %0d", off_resets, drain_resets));
        finish_run();
    end

    initial begin
        repeat (EDGE_LIMIT) @(posedge CLK);
        check(0, "bench did not finish");
        finish_run();
    end

endmodule
