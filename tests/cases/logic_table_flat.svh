// ------------------------------------------------------------------
// logic_table_flat.svh    Table case with no peak
// ------------------------------------------------------------------
// Every entry is 31, so the middle is not above the edge.

function automatic logic [4:0] coefficient(input logic [4:0] index);
  case (index)
    5'd0 : coefficient = 5'd31;
    5'd1 : coefficient = 5'd31;
    5'd2 : coefficient = 5'd31;
    5'd3 : coefficient = 5'd31;
    5'd4 : coefficient = 5'd31;
    5'd5 : coefficient = 5'd31;
    5'd6 : coefficient = 5'd31;
    5'd7 : coefficient = 5'd31;
    5'd8 : coefficient = 5'd31;
    5'd9 : coefficient = 5'd31;
    5'd10: coefficient = 5'd31;
    5'd11: coefficient = 5'd31;
    5'd12: coefficient = 5'd31;
    5'd13: coefficient = 5'd31;
    5'd14: coefficient = 5'd31;
    5'd15: coefficient = 5'd31;
    5'd16: coefficient = 5'd31;
    5'd17: coefficient = 5'd31;
    5'd18: coefficient = 5'd31;
    5'd19: coefficient = 5'd31;
    5'd20: coefficient = 5'd31;
    5'd21: coefficient = 5'd31;
    5'd22: coefficient = 5'd31;
    5'd23: coefficient = 5'd31;
    5'd24: coefficient = 5'd31;
    5'd25: coefficient = 5'd31;
    5'd26: coefficient = 5'd31;
    5'd27: coefficient = 5'd31;
    5'd28: coefficient = 5'd31;
    5'd29: coefficient = 5'd31;
    5'd30: coefficient = 5'd31;
    5'd31: coefficient = 5'd31;
    default: coefficient = 5'd0;
  endcase
endfunction
