`timescale 1ns/1ps

module otp_seq_tb;
  import otp_model_pkg::*;

  localparam real READ_HALF = 2.5;      // 200 MHz
  localparam real PROGRAM_HALF = 50.0;  // 10 MHz
  localparam int  EDGE_LIMIT = 40000;
  localparam int  WAIT_LIMIT = 200;

  logic        CLK = 1'b0;
  logic        RSTB = 1'b1;
  logic        READ = 1'b0;
  logic        PGM = 1'b0;
  logic [4:0]  A = 5'd0;
  logic [15:0] DIN = 16'hffff;

  wire VPP_LO, VPP_HI;
  wire BUSY, RD, BLPRE, DLPREB, ISO, WLSEL, ALLWL, LOADB, SAENB;
  wire PGMEN, INHEN, LVI, SLHI, SLLO, BLFLT, SINK;
  wire [7:0] DOUT;

  otp_seq dut (
    .CLK(CLK), .RSTB(RSTB), .READ(READ), .PGM(PGM), .VPP_LO(VPP_LO), .VPP_HI(VPP_HI),
    .BUSY(BUSY), .RD(RD), .BLPRE(BLPRE), .DLPREB(DLPREB), .ISO(ISO), .WLSEL(WLSEL),
    .ALLWL(ALLWL), .LOADB(LOADB), .SAENB(SAENB), .PGMEN(PGMEN), .INHEN(INHEN), .LVI(LVI),
    .SLHI(SLHI), .SLLO(SLLO), .BLFLT(BLFLT), .SINK(SINK)
  );

  otp_array_model array (
    .CLK(CLK), .RSTB(RSTB), .RD(RD), .BLPRE(BLPRE), .DLPREB(DLPREB), .ISO(ISO), .WLSEL(WLSEL),
    .ALLWL(ALLWL), .LOADB(LOADB), .SAENB(SAENB), .PGMEN(PGMEN), .INHEN(INHEN), .LVI(LVI),
    .SLHI(SLHI), .SLLO(SLLO), .BLFLT(BLFLT), .SINK(SINK), .A(A), .DIN(DIN),
    .VPP_LO(VPP_LO), .VPP_HI(VPP_HI), .DOUT(DOUT)
  );

  // CLOCK AND EDGES
  real half = READ_HALF;
  int  edges = 0;
  real edge_time = 0.0;
  real hi_rise = -1.0;
  real lo_rise = -1.0;
  real reset_rise = -1.0;

  always #(half) CLK = ~CLK;

  always @(posedge CLK) begin
    edges++;
    edge_time = $realtime;
    if (edges > EDGE_LIMIT) begin
      $display("FAIL %0.3f watchdog: no end after %0d clock edges", $realtime, EDGE_LIMIT);
      $finish(0);
    end
  end

  always @(posedge VPP_HI) hi_rise = $realtime;
  always @(posedge VPP_LO) lo_rise = $realtime;
  always @(posedge RSTB) reset_rise = $realtime;

  // FAILURES
  int failures = 0;
  int checks = 0;
  int seed = 7321;

  task automatic fail(string check, string text);
    failures++;
    $display("FAIL %0.3f %s: %s", $realtime, check, text);
  endtask

  task automatic expect_bits(string check, logic [31:0] got, logic [31:0] want, string what);
    checks++;
    if (got !== want)
      fail(check, $sformatf("%s is %h, expected %h", what, got, want));
  endtask

  // CONTROLS
  // The read controls, then the program controls, most significant first.
  localparam logic [15:0] IDLE = 16'b0_0_0_0_0_1_1_0_0_0_0_0_0_0_0_0;
  localparam logic [15:0] HELD = 16'b1_0_0_0_0_1_1_0_0_0_0_0_0_0_0_0;  // in reset

  function automatic logic [15:0] controls();
    return {BUSY, RD, BLPRE, DLPREB, ISO, LOADB, SAENB,
            PGMEN, INHEN, LVI, WLSEL, ALLWL, SLHI, SLLO, BLFLT, SINK};
  endfunction

  function automatic string control_name(int bit_index);
    case (bit_index)
      15: return "BUSY";
      14: return "RD";
      13: return "BLPRE";
      12: return "DLPREB";
      11: return "ISO";
      10: return "LOADB";
      9:  return "SAENB";
      8:  return "PGMEN";
      7:  return "INHEN";
      6:  return "LVI";
      5:  return "WLSEL";
      4:  return "ALLWL";
      3:  return "SLHI";
      2:  return "SLLO";
      1:  return "BLFLT";
      default: return "SINK";
    endcase
  endfunction

  // Each differing control as NAME=got(expected).
  function automatic string differ(logic [15:0] got, logic [15:0] want);
    string text;
    text = "";
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      if (got[bit_index] !== want[bit_index])
        text = {text, $sformatf(" %s=%b(%b)", control_name(bit_index), got[bit_index], want[bit_index])};
    return text;
  endfunction

  task automatic expect_controls(string check, logic [15:0] want, string where);
    logic [15:0] got;
    got = controls();
    checks++;
    if (got !== want)
      fail(check, {where, differ(got, want)});
  endtask

  // Wait for the next rising edge and let the logic and the model settle.
  task automatic next_edge();
    @(posedge CLK);
    #0.2;
  endtask

  task automatic wait_idle(string check);
    int count;
    count = 0;
    while (BUSY !== 1'b0 && count < WAIT_LIMIT) begin
      next_edge();
      count++;
    end
    if (BUSY !== 1'b0)
      fail(check, $sformatf("BUSY still high after %0d edges", WAIT_LIMIT));
  endtask

  task automatic set_half(real value);
    @(negedge CLK);
    half = value;
    next_edge();
  endtask

  // PATTERN
  // Rows 0 to 13 are those of the read pattern, rows 14 and 15 are blank.
  logic [15:0] pattern_rows [16] = '{
    16'b00_00_00_00_00_00_00_00, 16'b11_11_11_11_11_11_11_11,
    16'b01_10_11_00_01_10_11_01, 16'b10_11_00_01_10_11_00_00,
    16'b11_00_01_10_11_00_01_01, 16'b00_01_10_11_00_01_10_00,
    16'b01_01_10_10_11_11_00_01, 16'b10_10_11_11_00_00_01_00,
    16'b11_11_00_00_01_01_10_01, 16'b00_00_01_01_10_10_11_00,
    16'b01_10_01_10_01_10_01_01, 16'b10_01_10_01_10_01_10_00,
    16'b11_00_11_00_11_00_11_01, 16'b00_11_00_11_00_11_00_00,
    16'b11_11_11_11_11_11_11_11, 16'b11_11_11_11_11_11_11_11};

  function automatic logic [7:0] word(int row, logic a0);
    logic [7:0] bits;
    for (int column = 0; column < 8; column++)
      bits[column] = array.fuse[row][column][a0];
    return bits;
  endfunction

  // Program data of a row as DIN: DIN[c] is the bit at A0=0 and DIN[c+8] the bit at A0=1.
  function automatic logic [15:0] din_of(logic [15:0] codes);
    logic [15:0] din;
    for (int column = 0; column < 8; column++) begin
      din[column] = codes[2 * (7 - column)];
      din[column + 8] = codes[2 * (7 - column) + 1];
    end
    return din;
  endfunction

  // READ
  // Expected controls after each edge, counted from the edge that samples READ.
  function automatic logic [15:0] read_edge(int edge_index);
    case (edge_index)
      0:       return 16'b1_1_1_0_1_1_1_0_0_0_0_0_0_0_0_0;  // precharge, SL bias, isolation on
      1, 2, 3: return 16'b1_1_0_1_1_0_1_0_0_0_1_0_0_0_0_0;  // WL and load on, precharges off
      4:       return 16'b1_1_0_1_1_0_0_0_0_0_1_0_0_0_0_0;  // SAENB low
      5:       return 16'b0_1_0_1_1_0_1_0_0_0_0_0_0_0_0_0;  // latch holds, WL off, BUSY low
      default: return IDLE;                                 // load off, DLINE precharge back
    endcase
  endfunction

  // Edge of READ_EDGES at which to pull RSTB, or -1.
  task automatic read_word(int row, logic a0, int hold_edges = 1, logic with_pgm = 1'b0,
                           int pgm_edge = -1, int reset_edge = -1);
    logic [7:0] previous, want;
    string where;
    previous = DOUT;
    want = word(row, a0);
    A = {row[3:0], a0};
    READ = 1'b1;
    PGM = with_pgm;
    for (int edge_index = 0; edge_index < 9; edge_index++) begin
      next_edge();
      where = $sformatf("read of row %0d A0 %0d, edge %0d", row, a0, edge_index);
      if (edge_index + 1 >= hold_edges) READ = 1'b0;
      if (edge_index == 0) PGM = 1'b0;
      if (edge_index == pgm_edge) PGM = 1'b1;
      if (edge_index == pgm_edge + 2) PGM = 1'b0;
      if (edge_index == reset_edge) begin
        reset_now(where);
        return;
      end
      expect_controls("read_edges", read_edge(edge_index), {where, ":"});
      checks++;
      for (int other = 0; other < 16; other++)
        if ((edge_index >= 1 && edge_index <= 4 && other == row) != (array.wl[other] == LV_VDD))
          fail("read_edges", $sformatf("%s: WL%0d is %s", where, other, level_name(array.wl[other])));
      if (edge_index < 4)
        expect_bits("dout", DOUT, previous, {where, ": DOUT before SAENB"});
      else
        expect_bits("dout", DOUT, want, {where, ": DOUT"});
    end
  endtask

  // PROGRAM STEPS
  // Each step is a run of edges with one pattern of the program controls, and S5 runs on
  // into the pattern of S1. A count of 0 is a wait on a VPP flag.
  localparam int PATTERN_IDLE    = 0;
  localparam int PATTERN_QUIET   = 1;
  localparam int PATTERN_PGMEN   = 2;
  localparam int PATTERN_ALL     = 3;
  localparam int PATTERN_SEL     = 4;
  localparam int PATTERN_FLOAT   = 5;
  localparam int PATTERN_HIGH    = 6;
  localparam int PATTERN_SINK    = 7;
  localparam int PATTERN_LOW     = 8;
  localparam int PATTERN_HOLDVI  = 9;
  localparam int PATTERN_INHIBIT = 10;
  localparam int PATTERN_OTHER   = 11;

  function automatic int pattern_of(logic [15:0] got);
    if (got === IDLE) return PATTERN_IDLE;
    if (got[15:9] !== 7'b1_0_0_0_0_1_1) return PATTERN_OTHER;
    case (got[8:0])
      9'b0_0_0_0_0_0_0_0_0: return PATTERN_QUIET;
      9'b1_0_0_0_0_0_0_0_0: return PATTERN_PGMEN;
      9'b1_1_1_1_1_0_0_0_0: return PATTERN_ALL;
      9'b1_1_1_1_0_0_0_0_0: return PATTERN_SEL;
      9'b1_1_1_1_0_0_0_1_0: return PATTERN_FLOAT;
      9'b1_1_1_1_0_1_0_1_0: return PATTERN_HIGH;
      9'b1_1_1_1_0_1_0_1_1: return PATTERN_SINK;
      9'b1_1_1_1_0_0_1_1_1: return PATTERN_LOW;
      9'b1_1_1_0_0_0_0_0_0: return PATTERN_HOLDVI;
      9'b1_1_0_0_0_0_0_0_0: return PATTERN_INHIBIT;
      default:              return PATTERN_OTHER;
    endcase
  endfunction

  string step_name [40];
  int    step_pattern [40];
  int    step_count [40];
  int    steps = 0;

  task automatic add_step(string name, int pattern, int count);
    step_name[steps] = name;
    step_pattern[steps] = pattern;
    step_count[steps] = count;
    steps++;
  endtask

  initial begin
    add_step("P0", PATTERN_QUIET, 1);
    add_step("P1", PATTERN_PGMEN, 0);
    add_step("P2", PATTERN_ALL, 4);
    for (int pulse = 0; pulse < 4; pulse++) begin
      add_step("S1", PATTERN_SEL, 1);
      add_step("S2", PATTERN_FLOAT, 1);
      add_step("S3", PATTERN_HIGH, 1);
      add_step("S4", PATTERN_SINK, 16);
      add_step("S5", PATTERN_LOW, 1);
      add_step("S5", PATTERN_SEL, 2);
      add_step("S6", PATTERN_ALL, 2);
    end
    add_step("P3", PATTERN_HOLDVI, 1);
    add_step("P3", PATTERN_INHIBIT, 1);
    add_step("P4", PATTERN_PGMEN, 1);
    add_step("P5", PATTERN_QUIET, 0);
    add_step("idle", PATTERN_IDLE, 0);
  end

  // Rising edges after time since, up to and including the last one.
  function automatic int edges_since(real since, real period);
    return int'($floor((edge_time - since) / period)) + 1;
  endfunction

  // Program a row and follow its steps. A request or a reset can be placed at a step and
  // an edge within it.
  task automatic program_row(int row, logic [15:0] codes, string check = "program",
                             string request_step = "", int request_offset = 0, logic request_read = 1'b0,
                             string reset_step = "", int reset_offset = 0, int reset_occurrence = 0);
    int step_index, offset, pattern, occurrence, count;
    logic broken;
    string where;
    A = {row[3:0], 1'b0};
    DIN = din_of(codes);
    PGM = 1'b1;
    step_index = 0;
    offset = 0;
    occurrence = (reset_step == "P0") ? 1 : 0;
    broken = 1'b0;
    count = 0;
    hi_rise = -1.0;
    lo_rise = -1.0;
    do begin
      next_edge();
      PGM = 1'b0;
      READ = 1'b0;
      count++;
      pattern = pattern_of(controls());
      if (!broken) begin
        if (pattern == step_pattern[step_index] && (step_count[step_index] == 0 || offset < step_count[step_index]))
          offset++;
        else if ((step_count[step_index] == 0 || offset == step_count[step_index])
                 && step_index + 1 < steps && pattern == step_pattern[step_index + 1]) begin
          step_index++;
          offset = 1;
          where = $sformatf("program of row %0d, %s", row, step_name[step_index]);

          // waits on the VPP flags
          if (step_name[step_index] == "P2" && step_name[step_index - 1] == "P1") begin
            checks++;
            if (hi_rise < 0.0)
              fail(check, {where, " started without VPP_HI"});
            else if (edges_since(hi_rise, 2.0 * half) != 3)
              fail(check, $sformatf("%s started %0d edges after VPP_HI rose, expected 3", where,
                                    edges_since(hi_rise, 2.0 * half)));
          end
          if (step_name[step_index] == "idle") begin
            checks++;
            if (lo_rise < 0.0)
              fail(check, {where, " BUSY fell without VPP_LO"});
            else if (edges_since(lo_rise, 2.0 * half) != 3)
              fail(check, $sformatf("%s BUSY fell %0d edges after VPP_LO rose, expected 3", where,
                                    edges_since(lo_rise, 2.0 * half)));
          end
          if (step_name[step_index] == reset_step && step_index > 0 && step_name[step_index - 1] != reset_step)
            occurrence++;
        end else begin
          broken = 1'b1;
          fail(check, $sformatf("program of row %0d: after %0d edges of %s (step %0d) the controls are%s",
                                row, offset, step_name[step_index], step_index,
                                differ(controls(), IDLE)));
        end
        checks++;
      end

      // requests while BUSY is high
      if (!broken && request_step != "" && step_name[step_index] == request_step && offset == request_offset) begin
        if (request_read) READ = 1'b1;
        else PGM = 1'b1;
      end

      // reset inside a step
      if (!broken && reset_step != "" && step_name[step_index] == reset_step
          && offset == reset_offset && occurrence == reset_occurrence) begin
        reset_now($sformatf("reset in %s, edge %0d of it", reset_step, offset));
        return;
      end
    end while (pattern != PATTERN_IDLE && count < WAIT_LIMIT + 200);

    checks++;
    if (pattern != PATTERN_IDLE)
      fail(check, $sformatf("program of row %0d did not end", row));
    else if (!broken && step_name[step_index] != "idle")
      fail(check, $sformatf("program of row %0d ended in %s", row, step_name[step_index]));
  endtask

  // RESET
  // RSTB falls at a random phase after the current edge, which must return every control
  // to idle at once. BUSY then stays high until VPP_LO has been seen for two edges.
  task automatic reset_now(string where);
    real phase;
    phase = 0.3 + real'($unsigned($random(seed)) % 1000) / 1000.0 * (2.0 * half - 0.8);
    #(phase);
    RSTB = 1'b0;
    READ = 1'b0;
    PGM = 1'b0;
    #0.1;
    expect_controls("reset", HELD, {where, ", RSTB low:"});
    next_edge();
    expect_controls("reset", HELD, {where, ", RSTB held:"});
    #(half);
    RSTB = 1'b1;
    wait_idle("reset");
    checks++;
    if (VPP_LO !== 1'b1)
      fail("reset", {where, ": BUSY fell with VPP_LO low"});
    else if (edges_since(lo_rise > reset_rise ? lo_rise : reset_rise, 2.0 * half) != 3)
      fail("reset", $sformatf("%s: BUSY fell %0d edges after RSTB and VPP_LO were both high, expected 3",
                              where, edges_since(lo_rise > reset_rise ? lo_rise : reset_rise, 2.0 * half)));
    expect_controls("reset", IDLE, {where, ", idle after reset:"});
  endtask

  // FUSES
  logic [1:0] fuses_before [16][8];

  task automatic keep_fuses();
    for (int row = 0; row < 16; row++)
      for (int column = 0; column < 8; column++)
        fuses_before[row][column] = array.fuse[row][column];
  endtask

  task automatic expect_fuses(int row, logic [15:0] codes);
    logic [1:0] want;
    for (int other = 0; other < 16; other++)
      for (int column = 0; column < 8; column++) begin
        want = fuses_before[other][column];
        if (other == row && codes[2 * (7 - column) +: 2] != CELL_BLANK)
          want = codes[2 * (7 - column) +: 2];
        checks++;
        if (array.fuse[other][column] !== want)
          fail("fuses", $sformatf("row %0d column %0d is %b after programming row %0d, expected %b",
                                  other, column, array.fuse[other][column], row, want));
      end
  endtask

  // TESTS
  localparam logic [15:0] DATA_14 = 16'b00_01_10_11_00_10_01_11;
  localparam logic [15:0] DATA_15 = 16'b01_00_11_10_10_01_00_11;

  // Step, edge within it and sub-pulse of each reset.
  task automatic reset_in(int index, output string step, output int offset, output int occurrence);
    case (index)
      0:  begin step = "P0"; offset = 1; occurrence = 1; end
      1:  begin step = "P1"; offset = 1; occurrence = 1; end
      2:  begin step = "P2"; offset = 2; occurrence = 1; end
      3:  begin step = "S1"; offset = 1; occurrence = 2; end
      4:  begin step = "S2"; offset = 1; occurrence = 2; end
      5:  begin step = "S3"; offset = 1; occurrence = 2; end
      6:  begin step = "S4"; offset = 9; occurrence = 2; end
      7:  begin step = "S5"; offset = 1; occurrence = 2; end
      8:  begin step = "S6"; offset = 1; occurrence = 3; end
      9:  begin step = "P3"; offset = 1; occurrence = 1; end
      10: begin step = "P4"; offset = 1; occurrence = 1; end
      default: begin step = "P5"; offset = 1; occurrence = 1; end
    endcase
  endtask

  initial begin
    for (int row = 0; row < 16; row++)
      for (int column = 0; column < 8; column++)
        array.fuse[row][column] = pattern_rows[row][2 * (7 - column) +: 2];

    // power-up reset
    #1.0;
    RSTB = 1'b0;
    repeat (3) next_edge();
    RSTB = 1'b1;
    reset_rise = $realtime;
    wait_idle("reset");
    expect_controls("reset", IDLE, "idle after power-up reset:");

    // every word
    for (int row = 0; row < 16; row++)
      for (int a0 = 0; a0 < 2; a0++)
        read_word(row, a0[0]);

    // READ held for three edges, READ with PGM, PGM during a read
    read_word(2, 1'b1, 3);
    read_word(3, 1'b0, 1, 1'b1);
    read_word(5, 1'b1, 1, 1'b0, 2);

    // program, read back, and again with the same data
    set_half(PROGRAM_HALF);
    keep_fuses();
    program_row(14, DATA_14);
    expect_fuses(14, DATA_14);
    set_half(READ_HALF);
    read_word(14, 1'b0);
    read_word(14, 1'b1);

    set_half(PROGRAM_HALF);
    keep_fuses();
    program_row(14, DATA_14, "program", "S4", 5, 1'b1);
    expect_fuses(14, DATA_14);
    keep_fuses();
    program_row(15, DATA_15, "program", "P2", 2, 1'b0);
    expect_fuses(15, DATA_15);
    keep_fuses();
    program_row(15, DATA_15, "program", "P1", 1, 1'b1);
    expect_fuses(15, DATA_15);
    keep_fuses();
    program_row(15, DATA_15, "program", "P5", 1, 1'b1);
    expect_fuses(15, DATA_15);
    set_half(READ_HALF);
    read_word(15, 1'b0);
    read_word(15, 1'b1);

    // reset in every program step, each followed by a read
    for (int index = 0; index < 12; index++) begin
      string step;
      int offset, occurrence;
      reset_in(index, step, offset, occurrence);
      set_half(PROGRAM_HALF);
      program_row(15, DATA_15, "program", "", 0, 1'b0, step, offset, occurrence);
      set_half(READ_HALF);
      read_word(index, index[0]);
    end

    // reset at every read edge
    for (int edge_index = 0; edge_index < 7; edge_index++) begin
      read_word(6, 1'b0, 1, 1'b0, -1, edge_index);
      read_word(7, 1'b1);
    end

    $display("RESULT failures=%0d checks=%0d model_failures=%0d model_checks=%0d",
             failures + array.failures, checks, array.failures, array.checks);
    $finish(0);
  end

endmodule
