`timescale 1ns/1ps

module cadet_model_read_tb;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        we = 1'b0;
  logic [2:0]  address = '0;
  logic [7:0]  data = '0;
  logic [31:0] trim = '0;
  logic [7:0]  q;
  logic [1:0]  header_n = 2'b00;
  logic        hold = 1'b1;
  real         vddp;
  real         split_mv;

  cadet_macro_model model (
      .CLK(clk), .EN(en), .WE(we), .A(address), .D(data), .TRIM(trim), .Q(q),
      .HDR_N(header_n), .CLAMP(hold), .ISO(hold), .PRE_HOLD(hold), .VDDP(vddp), .SPLIT_MV(split_mv)
  );

  // the schedule of the transistor read in model_read.sp
  initial begin
    #5.0 clk = 1'b1;
    forever #5.0 clk = ~clk;
  end

  task automatic launch(input logic enable, input logic write, input logic [2:0] word, input logic [7:0] value);
    @(posedge clk);
    #0.2;
    en = enable;
    we = write;
    address = word;
    data = value;
  endtask

  always @(q) $display("q %0.4f %b", $realtime, q);

  initial begin
    #10.1 hold = 1'b0;
  end

  initial if (!$value$plusargs("trim=%h", trim)) trim = '0;

  initial begin
    launch(1'b1, 1'b1, 3'd2, 8'h55);
    launch(1'b1, 1'b1, 3'd5, 8'haa);
    launch(1'b1, 1'b0, 3'd2, 8'h00);
    launch(1'b1, 1'b0, 3'd5, 8'h00);
    #14.0;
    $display("split_mv %0.4f", split_mv);
    $finish;
  end

endmodule
