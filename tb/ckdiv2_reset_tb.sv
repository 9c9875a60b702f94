// =============================================================================
// ckdiv2_reset_tb.sv - unknown outputs after reset release
// =============================================================================
`timescale 1ps / 1fs

module ckdiv2_reset_tb;

    localparam real HALF_PERIOD = 277.8;
    localparam int  MIN_SAMPLES = 200;

    logic ck      = 1'b0;
    logic rstb    = 1'b0;
    bit   running = 1'b1;
    logic q;

    ckdiv2 dut (.ck(ck), .rstb(rstb), .q(q));

    always begin
        #(HALF_PERIOD);
        if (running)
            ck = ~ck;
    end

    // -------------------------------------------------------------------------
    // Samples after release
    // -------------------------------------------------------------------------
    int  unknowns = 0;
    int  samples  = 0;
    bit  released = 1'b0;

    task automatic sample(string where);
        samples++;
        if ($isunknown(q)) begin
            unknowns++;
            if (unknowns <= 10)
                $display("ckdiv2_reset_tb: %0t ps %s: q = %b", $time, where, q);
        end
    endtask

    always @(posedge ck or negedge ck)
        if (released) begin
            #1;
            sample("clock edge");
        end

    always @(q)
        if (released)
            sample("output change");

    // -------------------------------------------------------------------------
    // Reset sequences
    // -------------------------------------------------------------------------
    initial begin
        // clock running through reset
        repeat (3) @(posedge ck);
        @(negedge ck);
        #(HALF_PERIOD / 2);
        rstb     = 1'b1;
        released = 1'b1;
        sample("first release");
        repeat (100) @(posedge ck);

        // clock stopped during reset
        @(negedge ck);
        running = 1'b0;
        rstb    = 1'b0;
        #(5 * HALF_PERIOD);
        rstb = 1'b1;
        sample("release without clock");
        #(3 * HALF_PERIOD);
        running = 1'b1;
        repeat (100) @(posedge ck);

        // short pulse while the clock is high
        @(posedge ck);
        #(HALF_PERIOD / 2);
        rstb = 1'b0;
        #20;
        rstb = 1'b1;
        sample("short pulse");
        repeat (100) @(posedge ck);

        if (samples < MIN_SAMPLES)
            $fatal(1, "ckdiv2_reset_tb: only %0d samples, at least %0d expected", samples, MIN_SAMPLES);
        $display("ckdiv2_reset_tb: %0d samples, %0d unknown", samples, unknowns);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
