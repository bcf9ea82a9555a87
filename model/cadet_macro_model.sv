`timescale 1ns/1ps

module cadet_macro_model (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [2:0]  A,
    input  logic [7:0]  D,
    input  logic [31:0] TRIM,
    output logic [7:0]  Q,
    input  logic [1:0]  HDR_N,
    input  logic        CLAMP,
    input  logic        ISO,
    input  logic        PRE_HOLD,
    output real         VDDP,
    output real         SPLIT_MV
);

  localparam int COLUMNS = 8;
  localparam int WORDS = 8;
  localparam real UP_SHARE = 0.9;

  // figures
  real vdd_v;
  real clk_to_wl_ns;
  real clk_to_sae_ns;
  real read_wl_end_ns;
  real write_wl_end_ns;
  real split_rate_mv_per_ns;
  real rail_rise_ns;
  real rail_fall_ns;
  real offset_mv [COLUMNS];
  real weight_mv [COLUMNS][2][3];
  real access_ns [COLUMNS];
  real wake_ns [COLUMNS];

  // state
  logic [7:0] memory [WORDS];
  logic [7:0] latch;
  logic [7:0] column_up;
  logic       header_on;
  int         rail_generation;
  realtime    rail_start;
  realtime    fall_start;
  realtime    cut_from;
  realtime    cut_until;
  int         cut_word;
  logic       cut_write;
  int         cut_serial;
  int         access_serial;
  logic       ready = 1'b0;

  // weights are positive when the trim works the right way, so a negative code adds its bits to the offset
  function automatic real trim_shift(input int column);
    logic [3:0] code;
    real shift;
    code = TRIM[4*column +: 4];
    shift = 0.0;
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (code[bit_index]) shift += weight_mv[column][code[3]][bit_index];
    return code[3] ? -shift : shift;
  endfunction

  function automatic real vddp_now();
    real level;
    if (header_on) level = UP_SHARE * vdd_v * ($realtime - rail_start) / rail_rise_ns;
    else level = vdd_v - UP_SHARE * vdd_v * ($realtime - fall_start) / rail_fall_ns;
    if (level > vdd_v) level = vdd_v;
    if (level < 0.0) level = 0.0;
    return level;
  endfunction

  task automatic corrupt_array(input string reason);
    for (int word = 0; word < WORDS; word++) memory[word] = 'x;
    $display("cadet_macro_model: %0.3f ns: %s, every word is lost", $realtime, reason);
  endtask

  task automatic set_figure(input string name, input real value, output logic known);
    known = 1'b1;
    if (name == "vdd_v") vdd_v = value;
    else if (name == "clk_to_wl_ns") clk_to_wl_ns = value;
    else if (name == "clk_to_sae_ns") clk_to_sae_ns = value;
    else if (name == "read_wl_end_ns") read_wl_end_ns = value;
    else if (name == "write_wl_end_ns") write_wl_end_ns = value;
    else if (name == "split_rate_mv_per_ns") split_rate_mv_per_ns = value;
    else if (name == "rail_rise_ns") rail_rise_ns = value;
    else if (name == "rail_fall_ns") rail_fall_ns = value;
    else begin
      known = 1'b0;
      for (int column = 0; column < COLUMNS; column++) begin
        if (name == $sformatf("offset_mv_%0d", column)) begin offset_mv[column] = value; known = 1'b1; end
        for (int sign = 0; sign < 2; sign++)
          for (int bit_index = 0; bit_index < 3; bit_index++)
            if (name == $sformatf("weight_%s%0d_mv_%0d", sign ? "m" : "p", 1 << bit_index, column)) begin
              weight_mv[column][sign][bit_index] = value;
              known = 1'b1;
            end
        if (name == $sformatf("access_ns_%0d", column)) begin access_ns[column] = value; known = 1'b1; end
        if (name == $sformatf("wake_ns_%0d", column)) begin wake_ns[column] = value; known = 1'b1; end
      end
    end
  endtask

  task automatic read_figures(input string path);
    int handle, given;
    string line, name, extra;
    real value;
    logic known;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cadet_macro_model: cannot open %s", path);
    given = 0;
    while ($fgets(line, handle) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f %s", name, value, extra) != 2) $fatal(1, "cadet_macro_model: garbled line in %s: %s", path, line);
      set_figure(name, value, known);
      if (!known) $fatal(1, "cadet_macro_model: unknown figure %s in %s", name, path);
      given++;
    end
    $fclose(handle);
    if (given != 8 + 9 * COLUMNS) $fatal(1, "cadet_macro_model: %s gives %0d figures, %0d expected", path, given, 8 + 9 * COLUMNS);
  endtask

  task automatic check_figures();
    if (!(vdd_v > 0.0 && clk_to_wl_ns > 0.0 && clk_to_sae_ns > clk_to_wl_ns && read_wl_end_ns > clk_to_wl_ns &&
          write_wl_end_ns > clk_to_wl_ns && split_rate_mv_per_ns > 0.0 && rail_rise_ns > 0.0 && rail_fall_ns > 0.0))
      $fatal(1, "cadet_macro_model: timing figures out of order or not positive");
    for (int column = 0; column < COLUMNS; column++) begin
      if (!(access_ns[column] > clk_to_sae_ns && wake_ns[column] > 0.0))
        $fatal(1, "cadet_macro_model: figures of column %0d out of range", column);
      for (int sign = 0; sign < 2; sign++)
        for (int bit_index = 0; bit_index < 3; bit_index++)
          if (!(weight_mv[column][sign][bit_index] > 0.0))
            $fatal(1, "cadet_macro_model: trim weights of column %0d out of range", column);
    end
  endtask

  initial begin
    string path;

    // without +params the model runs on the plan's budgets (architecture, Budgets, Trim and Power-mode
    // sequence): 1.0 ns to the wordline, 0.4 ns to SAE for 75 mV, 0.8 ns from SAE to Q, binary trim weights
    // of a 3.25 mV step (the middle of 2.5 to 4 mV), a write wordline of 2 ns, and a rail that is up when READY
    // rises one cycle after HDR_N[0]
    vdd_v = 1.2;
    clk_to_wl_ns = 1.0;
    clk_to_sae_ns = 1.4;
    read_wl_end_ns = 1.4;
    write_wl_end_ns = 3.0;
    split_rate_mv_per_ns = 75.0 / 0.4;
    rail_rise_ns = 10.0;
    rail_fall_ns = 200.0;
    for (int column = 0; column < COLUMNS; column++) begin
      offset_mv[column] = 0.0;
      for (int sign = 0; sign < 2; sign++)
        for (int bit_index = 0; bit_index < 3; bit_index++) weight_mv[column][sign][bit_index] = 3.25 * (1 << bit_index);
      access_ns[column] = 2.2;
      wake_ns[column] = 10.0;
    end
    if ($value$plusargs("params=%s", path)) read_figures(path);
    check_figures();

    for (int word = 0; word < WORDS; word++) memory[word] = 'x;
    latch = 'x;
    column_up = '0;
    header_on = 1'b0;
    rail_generation = 0;
    rail_start = 0.0;
    fall_start = -1.0e9;
    cut_from = -1.0;
    cut_until = -1.0;
    cut_word = 0;
    cut_write = 1'b0;
    cut_serial = 0;
    access_serial = 0;
    VDDP = 0.0;
    SPLIT_MV = 0.0;
    ready = 1'b1;
    header_change();
  end

  // periphery rail
  event rail_on;

  task automatic follow_rail(input int generation);
    while (generation == rail_generation) begin
      VDDP = vddp_now();
      if ((header_on && VDDP >= vdd_v) || (!header_on && VDDP <= 0.0)) break;
      #0.1;
    end
  endtask

  task automatic header_change();
    logic turned_on;
    real level;
    turned_on = HDR_N[0] === 1'b0 || HDR_N[1] === 1'b0;
    if (!ready) begin
    end else if (turned_on && !header_on) begin
      level = vddp_now();
      rail_generation++;
      header_on = 1'b1;
      rail_start = $realtime - level / (UP_SHARE * vdd_v) * rail_rise_ns;
      // drivers that ramp up unclamped can raise any wordline
      if (CLAMP !== 1'b1) corrupt_array("header turned on with the wordlines unclamped");
      -> rail_on;
      fork
        follow_rail(rail_generation);
      join_none
    end else if (!turned_on && header_on) begin
      level = vddp_now();
      rail_generation++;
      header_on = 1'b0;
      fall_start = $realtime - (vdd_v - level) / (UP_SHARE * vdd_v) * rail_fall_ns;
      column_up = '0;
      latch = 'x;
      if (CLAMP !== 1'b1) corrupt_array("header turned off with the wordlines unclamped");
      fork
        follow_rail(rail_generation);
      join_none
    end
  endtask

  always @(HDR_N) header_change();

  // clamps rising into a wordline pulse
  always @(posedge CLAMP) begin
    if ($realtime >= cut_from && $realtime < cut_until) begin
      cut_serial = access_serial;
      if (cut_write) begin
        memory[cut_word] = 'x;
        $display("cadet_macro_model: %0.3f ns: CLAMP rose in the write of word %0d", $realtime, cut_word);
      end else begin
        $display("cadet_macro_model: %0.3f ns: CLAMP rose in the read of word %0d", $realtime, cut_word);
      end
    end
  end

  // output latch, cleared while isolated on a live rail
  always @(ISO or column_up) begin
    if (ISO === 1'b1)
      for (int column = 0; column < COLUMNS; column++) if (column_up[column]) latch[column] = 1'b0;
  end

  always_comb begin
    for (int column = 0; column < COLUMNS; column++) begin
      if (ISO === 1'b1) Q[column] = 1'b0;
      else if (ISO === 1'b0 && column_up[column]) Q[column] = latch[column];
      else Q[column] = 1'bx;
    end
  end

  // accesses
  event write_start;
  event read_start;
  int access_word;
  logic [7:0] access_data;
  logic [7:0] access_live;

  always @(posedge CLK) begin
    logic accept;
    accept = EN & ~PRE_HOLD;
    if (ready && accept !== 1'b0) begin
      if (accept !== 1'b1 || $isunknown(WE) || $isunknown(A)) begin
        corrupt_array("access with unknown EN, WE, A or PRE_HOLD");
        latch = 'x;
      end else begin
        access_serial++;
        access_word = A;
        access_data = D;
        access_live = CLAMP === 1'b0 ? column_up : '0;
        if (access_live != '1)
          $display("cadet_macro_model: %0.3f ns: access to word %0d with the rail down or clamped (columns %b up)",
                   $realtime, access_word, access_live);
        cut_from = $realtime;
        cut_until = $realtime + (WE ? write_wl_end_ns : read_wl_end_ns);
        cut_word = access_word;
        cut_write = WE;
        if (WE) -> write_start;
        else -> read_start;
      end
    end
  end

  always @(write_start) begin
    int serial, word;
    logic [7:0] data, live;
    serial = access_serial;
    word = access_word;
    data = access_data;
    live = access_live;
    #(write_wl_end_ns);
    if (cut_serial != serial)
      for (int column = 0; column < COLUMNS; column++) memory[word][column] = live[column] ? data[column] : 1'bx;
  end

  for (genvar column = 0; column < COLUMNS; column++) begin : columns
    always @(rail_on) begin
      int generation;
      realtime target;
      while (header_on && !column_up[column]) begin
        generation = rail_generation;
        target = rail_start + wake_ns[column];
        if (target > $realtime) #(target - $realtime);
        if (generation == rail_generation && header_on) column_up[column] = 1'b1;
      end
    end

    always @(read_start) begin
      int serial, word;
      logic live, stored, decision, trim_known;
      real split, offset;
      serial = access_serial;
      word = access_word;
      live = access_live[column];
      #(clk_to_sae_ns);
      stored = memory[word][column];
      trim_known = !$isunknown(TRIM[4*column +: 4]);
      split = split_rate_mv_per_ns * (clk_to_sae_ns - clk_to_wl_ns);
      SPLIT_MV = split;
      offset = trim_known ? offset_mv[column] - trim_shift(column) : 0.0;
      if (!live || $isunknown(stored) || !trim_known) decision = 1'bx;
      else decision = ((stored ? split : -split) > offset) ? 1'b1 : 1'b0;
      #(access_ns[column] - clk_to_sae_ns);
      if (cut_serial == serial || !column_up[column]) decision = 1'bx;
      latch[column] = decision;
    end
  end

endmodule
