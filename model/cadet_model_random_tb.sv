`timescale 1ns/1ps

module cadet_model_random_tb;

  localparam real PERIOD = 10.0;
  localparam real LAUNCH = 0.2;
  localparam real SETUP = 0.2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
  logic        en = 1'b0;
  logic        we = 1'b0;
  logic [2:0]  address = '0;
  logic [7:0]  data = '0;
  logic [31:0] trim = '0;
  logic [7:0]  q;
  wire  [1:0]  header_n;
  wire         clamp, iso, pre_hold, ready;
  real         vddp;
  real         split_mv;

  cadet_sequencer sequencer (
      .CLK(clk), .RST_N(rst_n), .PD(pd), .HDR_N(header_n), .CLAMP(clamp), .ISO(iso), .PRE_HOLD(pre_hold),
      .READY(ready)
  );

  cadet_macro_model model (
      .CLK(clk), .EN(en), .WE(we), .A(address), .D(data), .TRIM(trim), .Q(q), .HDR_N(header_n), .CLAMP(clamp),
      .ISO(iso), .PRE_HOLD(pre_hold), .VDDP(vddp), .SPLIT_MV(split_mv)
  );

  initial begin
    #(PERIOD / 2) clk = 1'b1;
    forever #(PERIOD / 2) clk = ~clk;
  end

  logic [7:0] reference [8];
  logic [7:0] known;
  int accesses, reads, writes, power_downs, failures, seed, target;
  logic slip;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %0.1f ns: %s", $realtime, message);
  endtask

  // pins launched just after an edge, as from a flip-flop
  task automatic next_cycle();
    @(posedge clk);
    #(LAUNCH);
  endtask

  // +slip holds the clamps low through the first power-down, so that the header turns off under live wordlines
  task automatic power_down(input int cycles);
    pd = 1'b1;
    if (slip && power_downs == 0) force clamp = 1'b0;
    repeat (cycles) begin
      next_cycle();
      if (iso === 1'b1 && q !== 8'h00) fail($sformatf("Q is %b while isolated", q));
    end
    if (header_n !== 2'b11 || iso !== 1'b1) fail("power-down did not reach the off state");
    release clamp;
    pd = 1'b0;
    power_downs++;
  endtask

  // a read's data is taken at the next edge less a flip-flop's setup time
  task automatic check_read(input int word);
    #(PERIOD - LAUNCH - SETUP);
    if (known[word] && q !== reference[word])
      fail($sformatf("word %0d read %b, expected %b", word, q, reference[word]));
  endtask

  initial begin
    int word, choice, wait_cycles;
    logic [7:0] value;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("accesses=%d", target)) target = 10000;
    slip = $test$plusargs("slip");
    known = '0;
    accesses = 0;
    reads = 0;
    writes = 0;
    power_downs = 0;
    failures = 0;

    // reset with PD high, then wake
    repeat (3) next_cycle();
    rst_n = 1'b1;
    repeat (3) next_cycle();
    pd = 1'b0;

    while (accesses < target) begin
      next_cycle();
      en = 1'b0;
      if (!ready) continue;
      choice = $urandom(seed) % 1000;
      seed = seed + 1;
      word = $urandom(seed) % 8;
      seed = seed + 1;
      if (choice < 10) begin
        wait_cycles = 6 + $urandom(seed) % 30;
        seed = seed + 1;
        power_down(wait_cycles);
      end else if (choice < 500) begin
        value = $urandom(seed);
        seed = seed + 1;
        en = 1'b1;
        we = 1'b1;
        address = word;
        data = value;
        // READY seen here is the value that the coming edge samples
        @(posedge clk);
        reference[word] = value;
        known[word] = 1'b1;
        writes++;
        accesses++;
        #(LAUNCH);
        en = 1'b0;
        we = 1'b0;
      end else begin
        en = 1'b1;
        we = 1'b0;
        address = word;
        @(posedge clk);
        #(LAUNCH);
        en = 1'b0;
        reads++;
        accesses++;
        check_read(word);
      end
    end

    $display("accesses %0d", accesses);
    $display("writes %0d", writes);
    $display("reads %0d", reads);
    $display("power_downs %0d", power_downs);
    $display("failures %0d", failures);
    $finish;
  end

endmodule
