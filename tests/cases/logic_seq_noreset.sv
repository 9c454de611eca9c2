// Stand-in whose BLPRE flip-flop has no reset, for the known answer of the reset test.
module otp_seq (
  input  wire CLK,
  input  wire RSTB,
  input  wire READ,
  input  wire PGM,
  input  wire VPP_LO,
  input  wire VPP_HI,
  output wire BUSY,
  output wire RD,
  output logic BLPRE,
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

  assign {BUSY, RD, DLPREB, ISO, WLSEL, ALLWL, PGMEN, INHEN, LVI, SLHI, SLLO, BLFLT, SINK} = 13'd0;
  assign {LOADB, SAENB} = 2'b11;

  always_ff @(posedge CLK)
    BLPRE <= 1'b0;

endmodule
