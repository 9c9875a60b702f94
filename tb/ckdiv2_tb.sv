// =============================================================================
// ckdiv2_tb.sv - self-checking divider bench on a behavioural VCO
// =============================================================================
`timescale 1ps / 1fs

module ckdiv2_tb;

    localparam int    STEPS      = 400;
    localparam int    MIN_CHECKS = 10000;
    localparam int    SEED       = 20251;
    localparam real   VCTRL_LOW  = 0.3;
    localparam real   VCTRL_HIGH = 0.8;
    localparam real   VDD        = 1.2;

    logic ck   = 1'b0;
    logic rstb = 1'b0;
    logic q;

    ckdiv2 dut (.ck(ck), .rstb(rstb), .q(q));

    // -------------------------------------------------------------------------
    // Behavioural VCO
    // -------------------------------------------------------------------------
    // The band ends are the specification's, and the clock goes 3% above the
    // top at Vctrl = VDD, as the transistor macro does.
    real vctrl = VCTRL_LOW;
    bit  rng   = 1'b0;

    function automatic real frequency_hz(real control, bit range);
        real bottom, top, slope;
        bottom = range ? 0.95e9 : 0.5e9;
        top    = range ? 1.8e9  : 1.05e9;
        slope  = (top - bottom) / (VCTRL_HIGH - VCTRL_LOW);
        if (control <= VCTRL_LOW)
            return bottom;
        if (control <= VCTRL_HIGH)
            return bottom + slope * (control - VCTRL_LOW);
        return top * (1.0 + 0.03 * (control - VCTRL_HIGH) / (VDD - VCTRL_HIGH));
    endfunction

    function automatic real half_period_ps();
        return 0.5e12 / frequency_hz(vctrl, rng);
    endfunction

    always begin
        #(half_period_ps());
        ck = ~ck;
    end

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // The model counts rising edges since the last reset, so it shares no
    // code with the flip-flop that it checks.
    int unsigned edges = 0;
    bit          armed = 1'b0;

    always @(negedge rstb)
        edges = 0;

    always @(posedge ck)
        if (rstb === 1'b1)
            edges = edges + 1;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic compare(string where);
        logic expected;
        expected = rstb ? edges[0] : 1'b0;
        checks++;
        if (q !== expected) begin
            failures++;
            if (failures <= 10)
                $display("ckdiv2_tb: %0t ps %s: q = %b, expected %b", $time, where, q, expected);
        end
    endtask

    always @(negedge ck)
        if (armed)
            compare("clock low");

    always @(rstb)
        if (armed) begin
            #1;
            compare(rstb ? "reset released" : "reset asserted");
        end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // Reset is released only in the clock's low phase, at least 10% away from
    // either edge, because a release on a rising edge is a recovery violation
    // whose outcome neither the RTL nor the model defines.
    integer seed = SEED;
    real    fraction;

    function automatic int unsigned draw(int unsigned count);
        return $unsigned($random(seed)) % count;
    endfunction

    initial begin
        repeat (5) @(posedge ck);
        @(negedge ck);
        #(0.5 * half_period_ps());
        rstb  = 1'b1;
        armed = 1'b1;

        for (int step = 0; step < STEPS; step++) begin
            rng   = draw(2);
            vctrl = VCTRL_LOW + draw(1000) / 999.0 * (VDD - VCTRL_LOW);
            repeat (5 + draw(60)) @(posedge ck);

            if (draw(4) == 0) begin
                fraction = 0.1 + 0.8 * draw(1000) / 999.0;
                #(fraction * 2.0 * half_period_ps());
                rstb = 1'b0;
                repeat (draw(4)) @(posedge ck);
                @(negedge ck);
                fraction = 0.1 + 0.8 * draw(1000) / 999.0;
                #(fraction * half_period_ps());
                rstb = 1'b1;
            end
        end

        repeat (10) @(posedge ck);
        if (checks < MIN_CHECKS) begin
            $display("ckdiv2_tb: only %0d checks, at least %0d expected", checks, MIN_CHECKS);
            failures++;
        end
        $display("ckdiv2_tb: %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
