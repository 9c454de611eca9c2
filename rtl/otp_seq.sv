// Read and program sequencer of the hulotp antifuse OTP macro.
module otp_seq (
  input  wire CLK,
  input  wire RSTB,
  input  wire READ,
  input  wire PGM,
  input  wire VPP_LO,
  input  wire VPP_HI,
  output wire BUSY,
  output wire RD,
  output wire BLPRE,
  output wire DLPREB,
  output wire ISO,
  output wire WLSEL,
  output wire ALLWL,
  output wire LOADB,
  output wire SAENB,
  output wire PGMEN,
  output wire INHEN,
  output wire LVI,
  output wire SLHI,
  output wire SLLO,
  output wire BLFLT,
  output wire SINK
);

  // PROGRAM PHASES
  // Gray code, so a phase change flips one bit and the decoded controls cannot glitch.
  localparam logic [2:0] PHASE_REST = 3'b000;
  localparam logic [2:0] PHASE_P0   = 3'b001;
  localparam logic [2:0] PHASE_P1   = 3'b011;
  localparam logic [2:0] PHASE_MAIN = 3'b010;  // P2 and the four sub-pulses
  localparam logic [2:0] PHASE_P3A  = 3'b110;
  localparam logic [2:0] PHASE_P3B  = 3'b111;
  localparam logic [2:0] PHASE_P4   = 3'b101;
  localparam logic [2:0] PHASE_P5   = 3'b100;

  // SUB-PULSE STEPS
  // Johnson code, one bit per step. S6 shares the all-zero code with P2 and idle.
  localparam logic [3:0] STEP_S6  = 4'b0000;
  localparam logic [3:0] STEP_S1  = 4'b0001;
  localparam logic [3:0] STEP_S4  = 4'b1111;
  localparam logic [3:0] STEP_S5C = 4'b1000;

  // READ EDGES
  // The read runs a three-bit Johnson ring on the low step bits.
  localparam logic [2:0] READ_E4 = 3'b110;
  localparam logic [2:0] READ_E5 = 3'b100;

  logic       clock_gated;
  logic       clock_enable;
  logic [1:0] sync;
  logic       ready;                    // BUSY low
  logic       read_on;
  logic       precharge;
  logic [2:0] phase;
  logic [3:0] step;
  logic [5:0] count;                    // cycles in [3:0], sub-pulses in [5:4]

  logic vpp_select_high;
  logic vpp_status;
  logic vpp_ok;
  logic rest;
  logic accept_read;
  logic accept_program;
  logic hold_done;
  logic last_pulse;

  // CLOCK GATE
  assign clock_enable = ~ready | read_on | READ | PGM;

  sg13g2_lgcp_1 u_clock_gate (.GCLK(clock_gated), .CLK(CLK), .GATE(clock_enable));

  // VPP STATUS SYNCHRONISER
  // One synchroniser serves both flags. It follows VPP_HI from the edge that accepts
  // PGM until P4 and VPP_LO otherwise, so its output is two edges old at every switch.
  assign vpp_select_high = accept_program | phase[1] | (phase[0] & ~phase[2]);
  assign vpp_status      = vpp_select_high ? VPP_HI : VPP_LO;
  assign vpp_ok          = sync[1];

  always_ff @(posedge clock_gated or negedge RSTB)
    if (!RSTB) sync <= 2'b00;
    else       sync <= {sync[0], vpp_status};

  // REQUESTS
  assign rest           = (phase == PHASE_REST) && !read_on;
  assign accept_read    = ready && READ && vpp_ok;
  assign accept_program = ready && PGM && !READ;

  always_ff @(posedge clock_gated or negedge RSTB)
    if (!RSTB)
      ready <= 1'b0;
    else if (accept_read || accept_program)
      ready <= 1'b0;
    else if (rest || (read_on && step[2:0] == READ_E4))
      ready <= vpp_ok;

  // READ
  always_ff @(posedge clock_gated or negedge RSTB)
    if (!RSTB) begin
      read_on   <= 1'b0;
      precharge <= 1'b0;
    end else begin
      precharge <= accept_read;
      if (accept_read)
        read_on <= 1'b1;
      else if (step[2:0] == READ_E5)
        read_on <= 1'b0;
    end

  // PROGRAM PHASE
  assign hold_done  = (count[1:0] == 2'b11);
  assign last_pulse = count[2] && (count[5:4] == 2'b00);

  always_ff @(posedge clock_gated or negedge RSTB)
    if (!RSTB)
      phase <= PHASE_REST;
    else
      case (phase)
        PHASE_REST: if (accept_program) phase <= PHASE_P0;
        PHASE_P0:   phase <= PHASE_P1;
        PHASE_P1:   if (vpp_ok) phase <= PHASE_MAIN;
        PHASE_MAIN: if (step == STEP_S6 && hold_done && last_pulse) phase <= PHASE_P3A;
        PHASE_P3A:  phase <= PHASE_P3B;
        PHASE_P3B:  phase <= PHASE_P4;
        PHASE_P4:   phase <= PHASE_P5;
        default:    phase <= PHASE_REST;
      endcase

  // STEP RING
  always_ff @(posedge clock_gated or negedge RSTB)
    if (!RSTB)
      step <= STEP_S6;
    else if (read_on)
      step <= {1'b0, step[1:0], ~step[2]};
    else if (phase == PHASE_MAIN) begin
      if (step == STEP_S6) begin
        if (hold_done && !last_pulse) step <= STEP_S1;
      end else if (step == STEP_S4) begin
        if (count[3:0] == 4'hf) step <= {step[2:0], ~step[3]};
      end else
        step <= {step[2:0], ~step[3]};
    end

  // HOLD COUNTER
  // P2 counts 0 to 3 and S6 counts 6 to 7, so both end on hold_done and count[2]
  // tells the last S6 from P2. The carry out of S4 counts the sub-pulses.
  always_ff @(posedge clock_gated or negedge RSTB)
    if (!RSTB)
      count <= 6'd0;
    else if (phase != PHASE_MAIN)
      count <= 6'd0;
    else if (step == STEP_S4 || (step == STEP_S6 && !hold_done))
      count <= count + 6'd1;
    else if (step == STEP_S6)
      count[3:0] <= 4'd0;
    else if (step == STEP_S5C)
      count[3:0] <= 4'b0110;

  // OUTPUT DECODE
  // Each decoded control is built from kit cells so that synthesis cannot restructure
  // it. At most one state bit of a cone moves on a clock edge, and each cone is
  // read-once except WLSEL, whose phase[1] only moves while both of its paths are off.
  // Controls that could pulse active while the flops clear together are also gated by
  // the reset input, which reaches them before any flop output changes.
  wire reset;
  wire phase1_n;
  wire dline_idle;
  wire wl_read_off;
  wire wl_read;
  wire wl_program;
  wire step_rest;
  wire sense_ready;
  wire inhibit_keep;
  wire low_ready;

  sg13g2_inv_1   u_reset       (.Y(reset),    .A(RSTB));
  sg13g2_inv_1   u_phase1_n    (.Y(phase1_n), .A(phase[1]));

  // status and read
  sg13g2_inv_1   u_busy        (.Y(BUSY),  .A(ready));
  sg13g2_buf_2   u_rd          (.X(RD),    .A(read_on));
  sg13g2_buf_2   u_iso         (.X(ISO),   .A(read_on));
  sg13g2_buf_1   u_blpre       (.X(BLPRE), .A(precharge));

  sg13g2_nor2_1  u_dline_idle  (.Y(dline_idle), .A(step[0]), .B(step[2]));
  sg13g2_nor3_1  u_dlpreb      (.Y(DLPREB), .A(dline_idle), .B(phase[1]), .C(reset));

  sg13g2_o21ai_1 u_loadb       (.Y(LOADB), .A1(step[0]), .A2(step[2]), .B1(read_on));

  sg13g2_nor3_1  u_sense_ready (.Y(sense_ready), .A(step[0]), .B(phase[1]), .C(reset));
  sg13g2_nand2_1 u_saenb       (.Y(SAENB), .A(step[1]), .B(sense_ready));

  // word lines
  sg13g2_nor2_1  u_wl_read_off (.Y(wl_read_off), .A(step[0]), .B(step[1]));
  sg13g2_nor3_1  u_wl_read     (.Y(wl_read), .A(wl_read_off), .B(phase[1]), .C(reset));
  sg13g2_nor4_1  u_wl_program  (.Y(wl_program), .A(phase1_n), .B(phase[0]), .C(phase[2]), .D(reset));
  sg13g2_or2_1   u_wlsel       (.X(WLSEL), .A(wl_read), .B(wl_program));

  sg13g2_nor2_1  u_step_rest   (.Y(step_rest), .A(step[0]), .B(step[3]));
  sg13g2_and2_1  u_allwl       (.X(ALLWL), .A(wl_program), .B(step_rest));

  // program supplies
  sg13g2_a21o_1  u_pgmen       (.X(PGMEN), .A1(phase[2]), .A2(phase[0]), .B1(phase[1]));

  sg13g2_nand2b_1 u_inhibit_keep (.Y(inhibit_keep), .A_N(phase[2]), .B(phase[0]));
  sg13g2_and3_1  u_inhen       (.X(INHEN), .A(phase[1]), .B(inhibit_keep), .C(RSTB));

  sg13g2_nor3_1  u_lvi         (.Y(LVI), .A(phase1_n), .B(phase[0]), .C(reset));

  // program columns
  // The BL passes turn on with the SL's return to VI in S5, so the selected node rises
  // with its SL and the SLs of the other two fuses cannot couple above it.
  sg13g2_and2_1  u_blflt       (.X(BLFLT), .A(step[1]), .B(phase[1]));

  sg13g2_and3_1  u_slhi        (.X(SLHI), .A(step[0]), .B(step[2]), .C(phase[1]));

  // The sinks stay on through the first cycle of S5, so each selected node is held at VSS
  // while its SL falls. A floating node would be pulled below VSS by the fuse gate.
  sg13g2_and2_1  u_sink        (.X(SINK), .A(step[1]), .B(step[3]));

  sg13g2_nor3_1  u_low_ready   (.Y(low_ready), .A(step[0]), .B(phase1_n), .C(reset));
  sg13g2_and2_1  u_sllo        (.X(SLLO), .A(step[1]), .B(low_ready));

endmodule
