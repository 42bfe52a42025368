// One fine step of a {coarse, medium, fine} code, each bank a 4-bit thermometer
// that fills from bit 0. A full bank carries into the next coarser one and keeps
// one segment, an empty bank borrows and keeps three, so the total moves by
// exactly one fine segment. The whole code stays put at full and at empty.

function [11:0] code_up;
  input [11:0] code;
  reg [3:0] coarse_bank, medium_bank, fine_bank;
  begin
    {coarse_bank, medium_bank, fine_bank} = code;
    if (fine_bank != 4'b1111)
      fine_bank = {fine_bank[2:0], 1'b1};
    else if (medium_bank != 4'b1111) begin
      fine_bank = 4'b0001;
      medium_bank = {medium_bank[2:0], 1'b1};
    end else if (coarse_bank != 4'b1111) begin
      fine_bank = 4'b0001;
      medium_bank = 4'b0001;
      coarse_bank = {coarse_bank[2:0], 1'b1};
    end
    code_up = {coarse_bank, medium_bank, fine_bank};
  end
endfunction

function [11:0] code_down;
  input [11:0] code;
  reg [3:0] coarse_bank, medium_bank, fine_bank;
  begin
    {coarse_bank, medium_bank, fine_bank} = code;
    if (fine_bank != 4'b0000)
      fine_bank = {1'b0, fine_bank[3:1]};
    else if (medium_bank != 4'b0000) begin
      fine_bank = 4'b0111;
      medium_bank = {1'b0, medium_bank[3:1]};
    end else if (coarse_bank != 4'b0000) begin
      fine_bank = 4'b0111;
      medium_bank = 4'b0111;
      coarse_bank = {1'b0, coarse_bank[3:1]};
    end
    code_down = {coarse_bank, medium_bank, fine_bank};
  end
endfunction
