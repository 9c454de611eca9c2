// Sequencer with its ports in the order of the d_cosim vectors.
module otp_seq_cosim (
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

  // d_cosim takes the ports in declaration order, and the routed netlist lists them
  // alphabetically, so the connection is by name here.
  otp_seq u_seq (
    .CLK(CLK), .RSTB(RSTB), .READ(READ), .PGM(PGM), .VPP_LO(VPP_LO), .VPP_HI(VPP_HI),
    .BUSY(BUSY), .RD(RD), .BLPRE(BLPRE), .DLPREB(DLPREB), .ISO(ISO), .WLSEL(WLSEL),
    .ALLWL(ALLWL), .LOADB(LOADB), .SAENB(SAENB), .PGMEN(PGMEN), .INHEN(INHEN), .LVI(LVI),
    .SLHI(SLHI), .SLLO(SLLO), .BLFLT(BLFLT), .SINK(SINK)
  );

endmodule
