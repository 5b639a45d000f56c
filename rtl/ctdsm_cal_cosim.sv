// Calibration logic with vector ports, for d_cosim.
`timescale 1ns / 1ps

module ctdsm_cal_cosim (
    input  logic [4:0]  inputs,    // clk4x rst_n cnt0 cnt1 dec
    output logic [17:0] codes,     // code1 half1 code2 half2
    output logic [15:0] controls   // off to cal_err
);

  // d_cosim maps each vector most significant bit first, so the node lists
  // of the instance read in the port order of ctdsm_cal. The outputs are
  // split in two because the Icarus shim carries one 32-bit word per port,
  // and a wider port hangs ngspice at the first time step.
  //
  // d_cosim holds every output at 0 in the operating point and applies the
  // reset only after t = 0. The outputs that reset high therefore leave here
  // inverted, to a bridge of inverted levels, so that the operating point
  // already has the reset levels and nothing steps at t = 0.
  logic [7:0] code1, code2;
  logic       rst1, cal1, rst2, park2, refen, refsel, cal;

  ctdsm_cal logic_core (
      .clk4x   (inputs[4]),
      .rst_n   (inputs[3]),
      .cnt0    (inputs[2]),
      .cnt1    (inputs[1]),
      .dec     (inputs[0]),
      .code1   (code1),
      .half1   (codes[9]),
      .code2   (code2),
      .half2   (codes[0]),
      .off     (controls[15]),
      .rst1    (rst1),
      .cal1    (cal1),
      .park1   (controls[12]),
      .rst2    (rst2),
      .cal2    (controls[10]),
      .park2   (park2),
      .aux     (controls[8]),
      .refen   (refen),
      .refsel  (refsel),
      .cal     (cal),
      .pulse   (controls[4]),
      .store_en(controls[3]),
      .integ_en(controls[2]),
      .cal_done(controls[1]),
      .cal_err (controls[0])
  );

  // RESET-HIGH OUTPUTS, INVERTED
  assign codes[17:10] = {~code1[7], code1[6:0]};
  assign codes[8:1]   = {~code2[7], code2[6:0]};
  assign controls[14] = ~rst1;
  assign controls[13] = ~cal1;
  assign controls[11] = ~rst2;
  assign controls[9]  = ~park2;
  assign controls[7]  = ~refen;
  assign controls[6]  = ~refsel;
  assign controls[5]  = ~cal;

endmodule
