// ------------------------------------------------------------------
// bhanu_coefficients.svh    Window coefficient table
// ------------------------------------------------------------------
// Generated file, do not edit.
// Command: python3 logic/gen_coefficients.py logic/gm_code_typical.csv logic/bhanu_coefficients.svh
// Source:  logic/gm_code_typical.csv

function automatic logic [4:0] coefficient(input logic [4:0] index);
  case (index)
    5'd0 : coefficient = 5'd2 ;  // target 0.5254 mS, gm 0.5214 mS
    5'd1 : coefficient = 5'd3 ;  // target 0.5355 mS, gm 0.5459 mS
    5'd2 : coefficient = 5'd3 ;  // target 0.5551 mS, gm 0.5459 mS
    5'd3 : coefficient = 5'd5 ;  // target 0.5837 mS, gm 0.5927 mS
    5'd4 : coefficient = 5'd6 ;  // target 0.6200 mS, gm 0.6152 mS
    5'd5 : coefficient = 5'd8 ;  // target 0.6627 mS, gm 0.6584 mS
    5'd6 : coefficient = 5'd11;  // target 0.7102 mS, gm 0.7194 mS
    5'd7 : coefficient = 5'd13;  // target 0.7606 mS, gm 0.7579 mS
    5'd8 : coefficient = 5'd16;  // target 0.8120 mS, gm 0.8126 mS
    5'd9 : coefficient = 5'd19;  // target 0.8624 mS, gm 0.8644 mS
    5'd10: coefficient = 5'd22;  // target 0.9098 mS, gm 0.9134 mS
    5'd11: coefficient = 5'd25;  // target 0.9525 mS, gm 0.9600 mS
    5'd12: coefficient = 5'd27;  // target 0.9889 mS, gm 0.9899 mS
    5'd13: coefficient = 5'd29;  // target 1.0174 mS, gm 1.0189 mS
    5'd14: coefficient = 5'd30;  // target 1.0371 mS, gm 1.0331 mS
    5'd15: coefficient = 5'd31;  // target 1.0471 mS, gm 1.0471 mS
    5'd16: coefficient = 5'd31;  // target 1.0471 mS, gm 1.0471 mS
    5'd17: coefficient = 5'd30;  // target 1.0371 mS, gm 1.0331 mS
    5'd18: coefficient = 5'd29;  // target 1.0174 mS, gm 1.0189 mS
    5'd19: coefficient = 5'd27;  // target 0.9889 mS, gm 0.9899 mS
    5'd20: coefficient = 5'd25;  // target 0.9525 mS, gm 0.9600 mS
    5'd21: coefficient = 5'd22;  // target 0.9098 mS, gm 0.9134 mS
    5'd22: coefficient = 5'd19;  // target 0.8624 mS, gm 0.8644 mS
    5'd23: coefficient = 5'd16;  // target 0.8120 mS, gm 0.8126 mS
    5'd24: coefficient = 5'd13;  // target 0.7606 mS, gm 0.7579 mS
    5'd25: coefficient = 5'd11;  // target 0.7102 mS, gm 0.7194 mS
    5'd26: coefficient = 5'd8 ;  // target 0.6627 mS, gm 0.6584 mS
    5'd27: coefficient = 5'd6 ;  // target 0.6200 mS, gm 0.6152 mS
    5'd28: coefficient = 5'd5 ;  // target 0.5837 mS, gm 0.5927 mS
    5'd29: coefficient = 5'd3 ;  // target 0.5551 mS, gm 0.5459 mS
    5'd30: coefficient = 5'd3 ;  // target 0.5355 mS, gm 0.5459 mS
    5'd31: coefficient = 5'd2 ;  // target 0.5254 mS, gm 0.5214 mS
    default: coefficient = 5'd0;
  endcase
endfunction
