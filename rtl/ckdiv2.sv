// =============================================================================
// ckdiv2.sv - divide-by-two toggle flip-flop
// =============================================================================

module ckdiv2 (
    input  logic ck,
    input  logic rstb,
    output logic q
);

    always_ff @(posedge ck or negedge rstb) begin
        if (!rstb)
            q <= 1'b0;
        else
            q <= ~q;
    end

endmodule
