`timescale 1ns / 1ps

module allodet_count;

    parameter real    VDD         = 1.2;
    parameter real    CPIN        = 10e-12;
    parameter real    CP1         = 50e-15;
    parameter real    CP2         = 500e-15;
    parameter real    CPAD        = 0.1e-12;
    parameter real    REF_RATIO   = 0.5;
    parameter real    OFFSET      = 0.0;
    parameter integer CONVERSIONS = 1;
    // the control's static inputs: stored count, tamper margin and window mode
    parameter integer BASELINE    = 0;
    parameter integer THRESHOLD   = 5;
    parameter bit     WINDOW      = 1'b0;

    localparam real HALF_PERIOD = 125.0;

    // wake (48) and reset, then reset and a full count of 511 for each conversion, with margin
    localparam integer CYCLE_LIMIT = 64 + (4 + 520) * CONVERSIONS;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b1;
    logic       trip;
    logic       wake;
    logic       ref_on;
    logic       run;
    logic       rst_req;
    logic       clock_on;
    logic       phi1_on;
    logic       phi2_on;
    logic       latch_on;
    logic [8:0] count;
    logic       valid;
    logic       tamper;
    real        vdd = VDD;
    real        cpin = CPIN;
    real        vpin;
    integer     cycles = 0;
    integer     done = 0;

    always #(HALF_PERIOD) clk = !clk;

    allodet_control control (
        .clk,
        .rst_n,
        .enable,
        .baseline  (9'(BASELINE)),
        .threshold (6'(THRESHOLD)),
        .window    (WINDOW),
        .pair      (1'b0),
        .baseline_b(9'd0),
        .trip,
        .trip_b    (1'b0),
        .wake,
        .ref_on,
        .run,
        .rst_req,
        .clock_on,
        .clock_on_b(),
        .phi1_on,
        .phi2_on,
        .latch_on,
        .count,
        .count_b   (),
        .valid,
        .tamper
    );

    allodet_frontend #(
        .CP1      (CP1),
        .CP2      (CP2),
        .CPAD     (CPAD),
        .REF_RATIO(REF_RATIO),
        .OFFSET   (OFFSET)
    ) frontend (
        .vdd,
        .clk,
        .clock_on,
        .phi1_on,
        .phi2_on,
        .latch_on,
        .ref_on,
        .wake,
        .cpin,
        .trip,
        .vpin
    );

    initial begin
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
    end

    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (valid) begin
            $display("count = %0d", count);
            $display("tamper = %0d", tamper);
            done = done + 1;
            if (done == CONVERSIONS) $finish;
        end else if (cycles >= CYCLE_LIMIT) begin
            $display("error: %0d of %0d conversions in %0d cycles", done, CONVERSIONS, cycles);
            $fatal(1, "conversion limit reached");
        end
    end

endmodule
