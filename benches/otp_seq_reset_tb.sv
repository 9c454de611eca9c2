`timescale 1ns/1ps

module otp_seq_reset_tb;

  logic CLK = 1'b0;
  logic RSTB = 1'b1;
  logic READ = 1'b0;
  logic PGM = 1'b0;
  logic VPP_LO = 1'b1;
  logic VPP_HI = 1'b0;

  wire [15:0] outputs;

  otp_seq dut (
    .CLK(CLK), .RSTB(RSTB), .READ(READ), .PGM(PGM), .VPP_LO(VPP_LO), .VPP_HI(VPP_HI),
    .BUSY(outputs[15]), .RD(outputs[14]), .BLPRE(outputs[13]), .DLPREB(outputs[12]),
    .ISO(outputs[11]), .WLSEL(outputs[10]), .ALLWL(outputs[9]), .LOADB(outputs[8]),
    .SAENB(outputs[7]), .PGMEN(outputs[6]), .INHEN(outputs[5]), .LVI(outputs[4]),
    .SLHI(outputs[3]), .SLLO(outputs[2]), .BLFLT(outputs[1]), .SINK(outputs[0])
  );

  always #2.5 CLK = ~CLK;

  int unknowns = 0;
  int checks = 0;

  function automatic string output_name(int index);
    case (index)
      15: return "BUSY";
      14: return "RD";
      13: return "BLPRE";
      12: return "DLPREB";
      11: return "ISO";
      10: return "WLSEL";
      9:  return "ALLWL";
      8:  return "LOADB";
      7:  return "SAENB";
      6:  return "PGMEN";
      5:  return "INHEN";
      4:  return "LVI";
      3:  return "SLHI";
      2:  return "SLLO";
      1:  return "BLFLT";
      default: return "SINK";
    endcase
  endfunction

  task automatic check(string point);
    for (int index = 15; index >= 0; index--) begin
      checks++;
      if ($isunknown(outputs[index])) begin
        unknowns++;
        $display("UNKNOWN %0.3f %s: %s is %b", $realtime, point, output_name(index), outputs[index]);
      end
    end
  endtask

  // No output may be unknown once RSTB has fallen. The flip-flops start unknown, and RSTB
  // falls before the first clock edge and again in a read.
  initial begin
    #1.2;
    RSTB = 1'b0;
    #0.1;
    check("rstb_fell");
    repeat (3) @(posedge CLK);
    #1.0;
    check("rstb_held");
    RSTB = 1'b1;
    #0.1;
    check("rstb_rose");
    repeat (4) @(posedge CLK);
    #1.0;
    check("idle");
    READ = 1'b1;
    @(posedge CLK);
    #1.0;
    READ = 1'b0;
    @(posedge CLK);
    #0.7;
    RSTB = 1'b0;
    #0.1;
    check("rstb_fell_in_read");
    #3.0;
    RSTB = 1'b1;
    #0.1;
    check("rstb_rose_after_read");
    $display("RESULT reset_unknowns=%0d checks=%0d", unknowns, checks);
    $finish(0);
  end

endmodule
