`timescale 1ns/1ps

package otp_model_pkg;

  typedef enum logic [2:0] {LV_VSS, LV_VDD, LV_VI, LV_VPPE, LV_FLOAT, LV_SHORT, LV_X} level_t;

  typedef enum logic [2:0] {BL_FLOAT, BL_PRECHARGE, BL_VI, BL_SINK, BL_HOLD, BL_SHORT, BL_X} bitline_t;

  typedef enum logic [1:0] {VPP_AT_VDD, VPP_RISING, VPP_AT_VPPE, VPP_FALLING} vpp_t;

  // Cell codes are the bits at A0=1 and A0=0, as in the pattern files.
  localparam logic [1:0] CELL_G     = 2'b00;  // blown on SLG
  localparam logic [1:0] CELL_B     = 2'b01;  // blown on SLB
  localparam logic [1:0] CELL_A     = 2'b10;  // blown on SLA
  localparam logic [1:0] CELL_BLANK = 2'b11;

  function automatic string level_name(level_t level);
    case (level)
      LV_VSS:   return "VSS";
      LV_VDD:   return "VDD";
      LV_VI:    return "VI";
      LV_VPPE:  return "VPPE";
      LV_FLOAT: return "float";
      LV_SHORT: return "short";
      default:  return "x";
    endcase
  endfunction

  function automatic string bitline_name(bitline_t state);
    case (state)
      BL_FLOAT:     return "float";
      BL_PRECHARGE: return "precharge";
      BL_VI:        return "VI";
      BL_SINK:      return "sink";
      BL_HOLD:      return "hold";
      BL_SHORT:     return "short";
      default:      return "x";
    endcase
  endfunction

endpackage

module otp_array_model
  import otp_model_pkg::*;
#(
  parameter int SEED = 20261
) (
  input  wire       CLK,
  input  wire       RSTB,
  input  wire       RD,
  input  wire       BLPRE,
  input  wire       DLPREB,
  input  wire       ISO,
  input  wire       WLSEL,
  input  wire       ALLWL,
  input  wire       LOADB,
  input  wire       SAENB,
  input  wire       PGMEN,
  input  wire       INHEN,
  input  wire       LVI,
  input  wire       SLHI,
  input  wire       SLLO,
  input  wire       BLFLT,
  input  wire       SINK,
  input  wire [4:0] A,
  input  wire [15:0] DIN,
  output logic      VPP_LO,
  output logic      VPP_HI,
  output logic [7:0] DOUT
);

  // STATE
  logic [1:0] fuse [16][8];             // fuse pattern, updated as fuses blow
  vpp_t       vpp;
  level_t     wl [16];
  level_t     slg [8];
  level_t     slb [8];
  level_t     sla [8];
  bitline_t   bl [8];
  logic       vi_on;
  logic       rdm;                      // VDD leg of the VPP switch closed

  level_t     wl_last [16];
  level_t     slg_last [8];
  level_t     slb_last [8];
  level_t     sla_last [8];
  bitline_t   bl_last [8];
  logic       precharged [8];
  logic       sampled;
  logic       armed = 1'b0;

  int failures;
  int checks;

  initial begin
    failures = 0;
    checks = 0;
    sampled = 0;
    vpp = VPP_AT_VDD;
    VPP_LO = 1'b1;
    VPP_HI = 1'b0;
    DOUT = 8'hxx;
    for (int row = 0; row < 16; row++)
      for (int column = 0; column < 8; column++)
        fuse[row][column] = CELL_BLANK;
    for (int column = 0; column < 8; column++)
      precharged[column] = 1'b0;
  end

  task automatic fail(string check, string text);
    failures++;
    $display("FAIL %0.3f %s: %s", $realtime, check, text);
  endtask

  // VPP SWITCH
  // The flags come from the VPPE domain, so their delays are drawn in picoseconds from a
  // seeded generator and land at any phase of the clock.
  int   seed = SEED;
  int   generation = 0;
  logic vpp_enable;

  assign vpp_enable = PGMEN & RSTB;

  function automatic real draw_ns(real low, real high);
    int unsigned span;
    span = int'((high - low) * 1000.0);
    return low + real'($unsigned($random(seed)) % span) / 1000.0;
  endfunction

  task automatic vpp_up(int id);
    if (vpp == VPP_AT_VPPE) return;
    #(draw_ns(3.0, 15.0));
    if (id != generation) return;
    vpp = VPP_RISING;
    VPP_LO = 1'b0;
    #(draw_ns(180.0, 420.0));
    if (id != generation) return;
    vpp = VPP_AT_VPPE;
    VPP_HI = 1'b1;
  endtask

  task automatic vpp_down(int id);
    if (vpp == VPP_AT_VDD) return;
    #(draw_ns(2.0, 10.0));
    if (id != generation) return;
    vpp = VPP_FALLING;
    VPP_HI = 1'b0;
    #(draw_ns(180.0, 420.0));
    if (id != generation) return;
    vpp = VPP_AT_VDD;
    VPP_LO = 1'b1;
  endtask

  always @(vpp_enable) begin
    generation = generation + 1;
    if (vpp_enable === 1'b1)
      fork vpp_up(generation); join_none
    else
      fork vpp_down(generation); join_none
  end

  // DECODE
  // Levels as the column controls, column drivers, row decoder, word-line drivers and
  // supplies set them. A line with two drivers on is a short, with none it floats.
  function automatic level_t vpp_level();
    if (vpp == VPP_AT_VDD) return LV_VDD;
    return LV_VPPE;
  endfunction

  function automatic level_t drive(logic to_vpp, logic to_vi, logic to_vss);
    if ($isunknown({to_vpp, to_vi, to_vss})) return LV_X;
    case ({to_vpp, to_vi, to_vss})
      3'b000:  return LV_FLOAT;
      3'b100:  return vpp_level();
      3'b010:  return LV_VI;
      3'b001:  return LV_VSS;
      default: return LV_SHORT;
    endcase
  endfunction

  function automatic void decode();
    logic d0, d1;
    logic pda, pdb, pdg, visel, lvi_data, read_a, read_b, pass, sink_on, hold, precharge;

    vi_on = INHEN;
    rdm = (vpp == VPP_AT_VDD);

    // word lines
    for (int row = 0; row < 16; row++) begin
      logic enable;
      enable = (WLSEL & (A[4:1] == row)) | ALLWL;
      if ($isunknown(enable) || $isunknown(A[4:1])) wl[row] = LV_X;
      else if (enable) wl[row] = vpp_level();
      else wl[row] = LV_VSS;
    end

    // column controls
    pdg = ~LVI;
    pda = ~LVI & ~(RD & A[0]);
    pdb = ~LVI & ~(RD & ~A[0]);
    visel = LVI & ~SLHI & ~SLLO;
    read_a = rdm & RD & A[0];
    read_b = rdm & RD & ~A[0];
    hold = ~LVI & ~RD;
    precharge = rdm & BLPRE;

    // column drivers
    for (int column = 0; column < 8; column++) begin
      d0 = DIN[column];
      d1 = DIN[column + 8];

      slg[column] = drive(SLHI & ~d0 & ~d1,
                          visel | (LVI & (d0 | d1)),
                          pdg | (SLLO & ~d0 & ~d1));
      slb[column] = drive((SLHI & d0 & ~d1) | read_b,
                          visel | (LVI & (~d0 | d1)),
                          pdb | (SLLO & d0 & ~d1));
      sla[column] = drive((SLHI & ~d0 & d1) | read_a,
                          visel | (LVI & (d0 | ~d1)),
                          pda | (SLLO & ~d0 & d1));

      pass = LVI & (~BLFLT | (d0 & d1));
      sink_on = SINK & ~(d0 & d1);
      if ($isunknown({pass, sink_on, precharge, hold}))
        bl[column] = BL_X;
      else
        case ({precharge, pass, sink_on})
          3'b000:  if (hold) bl[column] = BL_HOLD; else bl[column] = BL_FLOAT;
          3'b100:  bl[column] = BL_PRECHARGE;
          3'b010:  bl[column] = BL_VI;
          3'b001:  bl[column] = BL_SINK;
          default: bl[column] = BL_SHORT;  // the weak hold device is overridden, the others fight
        endcase
    end
  endfunction

  function automatic level_t bl_level(int column);
    case (bl[column])
      BL_PRECHARGE: return vpp_level();
      BL_VI:        return LV_VI;
      BL_SINK:      return LV_VSS;
      BL_HOLD:      return LV_VSS;
      BL_FLOAT:     return LV_FLOAT;
      BL_SHORT:     return LV_SHORT;
      default:      return LV_X;
    endcase
  endfunction

  function automatic logic [1:0] data_type(int column);
    return {DIN[column + 8], DIN[column]};
  endfunction

  function automatic level_t type_level(int column, logic [1:0] code);
    case (code)
      CELL_G:  return slg[column];
      CELL_B:  return slb[column];
      CELL_A:  return sla[column];
      default: return LV_X;
    endcase
  endfunction

  function automatic level_t type_last(int column, logic [1:0] code);
    case (code)
      CELL_G:  return slg_last[column];
      CELL_B:  return slb_last[column];
      CELL_A:  return sla_last[column];
      default: return LV_X;
    endcase
  endfunction

  function automatic logic any_wl(logic last);
    for (int row = 0; row < 16; row++)
      if ((last ? wl_last[row] : wl[row]) != LV_VSS) return 1'b1;
    return 1'b0;
  endfunction

  // BIAS RULES
  task automatic check_rules();
    logic [1:0] code;
    level_t level, previous;
    logic wl_active;
    string where;

    wl_active = any_wl(1'b0) || (sampled && any_wl(1'b1));

    for (int row = 0; row < 16; row++) begin
      checks++;
      if (wl[row] == LV_X)
        fail("unknown", $sformatf("WL%0d is unknown", row));
      else if (wl[row] == LV_VPPE && !VPP_HI)
        fail("vppe", $sformatf("WL%0d at VPP while VPP is off VDD and VPP_HI is low", row));
    end

    for (int column = 0; column < 8; column++) begin
      code = data_type(column);

      // every line of the column
      for (int line = 0; line < 4; line++) begin
        case (line)
          0: begin level = slg[column]; where = $sformatf("SLG%0d", column); end
          1: begin level = slb[column]; where = $sformatf("SLB%0d", column); end
          2: begin level = sla[column]; where = $sformatf("SLA%0d", column); end
          default: begin level = bl_level(column); where = $sformatf("BL%0d", column); end
        endcase
        checks++;
        if (level == LV_X)
          fail("unknown", {where, " is unknown"});
        else if (level == LV_SHORT)
          fail("short", {where, " is driven two ways"});
        else if (level == LV_FLOAT && line < 3)
          fail("float", {where, " floats"});
        else if (level == LV_VI && !vi_on)
          fail("vi", {where, " at VI with the inhibit off"});
        else if (level == LV_VPPE && !VPP_HI)
          fail("vppe", {where, " at VPP while VPP is off VDD and VPP_HI is low"});
      end

      // sink
      if (bl[column] == BL_SINK || bl[column] == BL_SHORT) begin
        if (SINK & ~(DIN[column] & DIN[column + 8])) begin
          checks++;
          level = type_level(column, code);
          if (bl[column] == BL_SHORT)
            fail("sink", $sformatf("sink of column %0d on with its BL pass or precharge on", column));
          else if (level != LV_VPPE && level != LV_VSS)
            fail("sink", $sformatf("sink of column %0d on with its SL at %s", column, level_name(level)));
        end
      end

      // driven BL against another level under an active WL
      // Only the sink may hold a BL away from its SLs, against the data type at VPPE and the
      // other two types at VI.
      if (any_wl(1'b0) && bl[column] != BL_FLOAT && bl[column] != BL_SHORT && bl[column] != BL_X) begin
        for (int line = 0; line < 3; line++) begin
          case (line)
            0: begin level = slg[column]; where = $sformatf("SLG%0d", column); end
            1: begin level = slb[column]; where = $sformatf("SLB%0d", column); end
            default: begin level = sla[column]; where = $sformatf("SLA%0d", column); end
          endcase
          checks++;
          if (level != bl_level(column)
              && !(bl[column] == BL_SINK && (line == code ? level == LV_VPPE : level == LV_VI)))
            fail("bias", $sformatf("%s at %s against BL%0d %s under an active WL", where,
                                   level_name(level), column, bitline_name(bl[column])));
        end
      end

      // SL moves under an active WL
      if (sampled && wl_active) begin
        for (int line = 0; line < 3; line++) begin
          case (line)
            0: begin level = slg[column]; previous = slg_last[column]; where = $sformatf("SLG%0d", column); end
            1: begin level = slb[column]; previous = slb_last[column]; where = $sformatf("SLB%0d", column); end
            default: begin level = sla[column]; previous = sla_last[column]; where = $sformatf("SLA%0d", column); end
          endcase
          if (level != previous) begin
            checks++;
            if (!(bl[column] == BL_FLOAT && bl_last[column] == BL_FLOAT) && level != bl_level(column))
              fail("sl_move", $sformatf("%s moved from %s to %s under an active WL against BL%0d %s",
                                        where, level_name(previous), level_name(level), column,
                                        bitline_name(bl[column])));
          end
        end
      end
    end
  endtask

  // FUSES
  // A fuse sees the whole VPPE when its WL is on, its bitline is at VSS and its SL at VPPE.
  task automatic stress();
    level_t level;
    for (int row = 0; row < 16; row++) begin
      if (wl[row] == LV_VSS) continue;
      for (int column = 0; column < 8; column++) begin
        if (bl_level(column) != LV_VSS) continue;
        for (int code = 0; code < 3; code++) begin
          level = type_level(column, code[1:0]);
          if (level != LV_VPPE) continue;
          if (fuse[row][column] == CELL_BLANK) begin
            fuse[row][column] = code[1:0];
          end else if (fuse[row][column] != code[1:0])
            fail("second_fuse", $sformatf("row %0d column %0d blown as %b sees VPPE on fuse %b",
                                          row, column, fuse[row][column], code[1:0]));
        end
      end
    end
  endtask

  // SENSE AMPLIFIER
  // Each column resolves while SAENB is low and only when the read bias is complete.
  // Otherwise it resolves to x, which the latch then holds.
  function automatic logic sense(int column);
    logic [1:0] code;
    level_t level;
    if (!(ISO === 1'b1 && DLPREB === 1'b1 && LOADB === 1'b0 && vpp == VPP_AT_VDD)) return 1'bx;
    for (int row = 0; row < 16; row++)
      if ((row == A[4:1]) != (wl[row] == LV_VDD)) return 1'bx;
    if (!precharged[column] || bl[column] != BL_FLOAT) return 1'bx;
    if (slg[column] != LV_VSS) return 1'bx;
    if (A[0] ? (sla[column] != LV_VDD || slb[column] != LV_VSS)
             : (slb[column] != LV_VDD || sla[column] != LV_VSS)) return 1'bx;
    code = fuse[A[4:1]][column];
    if (code == CELL_BLANK) return 1'b1;
    level = type_level(column, code);
    return level == LV_VDD;
  endfunction

  // SAMPLING
  // Lines are sampled after every clock edge and every reset or VPP edge, once the
  // zero-delay logic has settled.
  task automatic sample();
    decode();
    if (!armed) return;
    check_rules();
    stress();
    for (int column = 0; column < 8; column++)
      if (bl[column] == BL_PRECHARGE)
        precharged[column] = 1'b1;
      else if (bl[column] != BL_FLOAT)
        precharged[column] = 1'b0;
    if (SAENB === 1'b0)
      for (int column = 0; column < 8; column++)
        DOUT[column] = sense(column);
    else if (SAENB !== 1'b1)
      DOUT = 8'hxx;
    if (sampled && any_wl(1'b1) && !any_wl(1'b0))
      for (int column = 0; column < 8; column++)
        precharged[column] = 1'b0;
    for (int row = 0; row < 16; row++)
      wl_last[row] = wl[row];
    for (int column = 0; column < 8; column++) begin
      slg_last[column] = slg[column];
      slb_last[column] = slb[column];
      sla_last[column] = sla[column];
      bl_last[column] = bl[column];
    end
    sampled = 1'b1;
  endtask

  always @(CLK) begin
    #0.1;
    sample();
  end

  // Checks start with the first reset, since the flip-flops are unknown before it.
  always @(negedge RSTB) armed = 1'b1;

  always @(RSTB or vpp) begin
    #0.05;
    sample();
  end

endmodule
