`timescale 1ns / 1ps

// stand-in with the model's ports and parameters: its half-period in ns is C_EFF_1X in fF
// (C_EFF_4X in 4x), and it never toggles when that is zero
module ensign_therm_model #(
  parameter real C_EFF_1X = 506.5e-15,
  parameter real C_EFF_4X = 2019.0e-15,
  parameter real T_REF = 310.15,
  parameter real VPTAT_REF = 0.300,
  parameter real I_S_REF = 0.364e-9,
  parameter real B_S = 6500.0,
  parameter real M_S = 0.5,
  parameter real T_D_1X_REF = 4.0e-6,
  parameter real T_D_4X_REF = 16.0e-6,
  parameter real TEMP_C = 37.0
) (
  input  logic SPEED,
  output logic OUT
);

  real half_ns;

  initial begin
    OUT = 1'b0;
    wait (SPEED === 1'b0 || SPEED === 1'b1);
    half_ns = (SPEED ? C_EFF_4X : C_EFF_1X) * 1.0e15;
    if (half_ns > 0.0)
      forever #(half_ns) OUT = ~OUT;
  end

endmodule
