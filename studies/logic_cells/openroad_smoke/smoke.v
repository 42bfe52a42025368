module smoke (input CLK, input A, input B, input C, input RB, input EN, output Q, output G, output Y1, output Y2);
  wire n1, n2, n3, n4, n5, n6, n7;
  lvt_inverter_1 u1 (.A(A), .Y(n1));
  lvt_nand2 u2 (.A(n1), .B(B), .Y(n2));
  lvt_nor2 u3 (.A(n2), .B(C), .Y(n3));
  lvt_mux2 u4 (.A0(n3), .A1(n1), .S(B), .Y(n4));
  lvt_flop u5 (.CLK(CLK), .D(n4), .RESET_B(RB), .Q(n5));
  lvt_clock_gate u6 (.CLK(CLK), .EN(EN), .GCLK(n6));
  lvt_flop u7 (.CLK(n6), .D(n5), .RESET_B(RB), .Q(Q));
  lvt_isolate_low u8 (.A(n5), .EN(EN), .Y(Y1));
  lvt_isolate_high u9 (.A(n4), .EN(EN), .Y(Y2));
  lvt_inverter_2 u10 (.A(n6), .Y(G));
endmodule
