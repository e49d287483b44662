`timescale 1ns / 1ps

module ensign_therm_model #(
  parameter real C_EFF_1X = 506.5e-15,  // F, a bank's charge per ramp over its swing, 1x
  parameter real C_EFF_4X = 2019.0e-15, // F, the same in 4x
  parameter real T_REF = 310.15,        // K, where the reference values are taken
  parameter real VPTAT_REF = 0.300,     // V at T_REF; VPTAT(T) = VPTAT_REF T / T_REF
  parameter real I_S_REF = 0.364e-9,    // A at T_REF; I_S(T) = I_S_REF (T/T_REF)^M_S exp(B_S (1/T_REF - 1/T))
  parameter real B_S = 6500.0,          // K
  parameter real M_S = 0.5,             // temperature exponent of I_S
  parameter real T_D_1X_REF = 4.0e-6,   // s, comparator delay at T_REF in 1x; t_d(T) = T_D_REF I_S_REF / I_S(T)
  parameter real T_D_4X_REF = 16.0e-6,  // s, the same in 4x
  parameter real TEMP_C = 37.0          // die temperature in C (the default)
) (
  input  logic SPEED,
  output logic OUT
);

  localparam real KELVIN = 273.15;

  // die temperature, which a testbench may set at run time
  real temp_c = TEMP_C;

  function automatic real vptat(input real t);
    return VPTAT_REF * t / T_REF;
  endfunction

  function automatic real i_s(input real t);
    return I_S_REF * $pow(t / T_REF, M_S) * $exp(B_S * (1.0 / T_REF - 1.0 / t));
  endfunction

  function automatic real c_eff(input logic speed);
    return speed ? C_EFF_4X : C_EFF_1X;
  endfunction

  function automatic real t_d(input real t, input logic speed);
    return (speed ? T_D_4X_REF : T_D_1X_REF) * I_S_REF / i_s(t);
  endfunction

  // one ramp and its comparator delay, in seconds
  function automatic real half_period(input real celsius, input logic speed);
    real t;
    t = celsius + KELVIN;
    return c_eff(speed) * vptat(t) / i_s(t) + t_d(t, speed);
  endfunction

  // P = 2 (C_eff VPTAT / I_S + t_d), in seconds
  function automatic real period(input real celsius, input logic speed);
    return 2.0 * half_period(celsius, speed);
  endfunction

  // oscillator
  // SPEED and temp_c are taken at the start of each half-period, as the bank
  // latches take SPEED only while a bank is held in reset
  real half_ns;

  initial begin
    OUT = 1'b0;
    wait (SPEED === 1'b0 || SPEED === 1'b1);
    forever begin
      half_ns = half_period(temp_c, SPEED) * 1.0e9;
      #(half_ns) OUT = ~OUT;
    end
  end

endmodule
