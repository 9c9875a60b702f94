// =============================================================================
// dff_map.v - flip-flops mapped through their Q_N output
// =============================================================================
// Names stay unescaped, because the flow finds the mapped cell types by a
// pattern that misses escaped names.

module $_DFF_PN0_ (input D, input C, input R, output Q);
    wire QN;
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(), .Q_N(QN));
    $_NOT_ inverter (.A(QN), .Y(Q));
endmodule
