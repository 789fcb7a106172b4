`timescale 1ns / 1ps

module allodet_soc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       trip,
    input  logic       trip_b,
    input  logic       window,  // the control's window input, tied by the deck
    input  logic       stored,  // high: both baselines stored at enrolment, low: enrol the first conversion
    input  logic       pair,
    output logic       wake,
    output logic       ref_on,
    output logic       clock_on,
    output logic       clock_on_b,
    output logic       phi1_on,
    output logic       phi2_on,
    output logic       latch_on,
    output logic       rst_req,
    output logic [8:0] count,
    output logic [8:0] count_b,
    output logic       valid,
    output logic       tamper,
    output logic       probe
);

    localparam logic [5:0] THRESHOLD = 6'd5;
    // stored at enrolment of a 10 pF pin at tt
    localparam logic [8:0] STORED_BASELINE = 9'd160;

    logic [8:0] first_count;
    logic [8:0] first_count_b;
    logic [8:0] baseline;
    logic [8:0] baseline_b;
    logic       enrolled;
    logic       run;

    // first_count resets to all ones, so the enrolment conversion can flag only an overflow
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_count   <= '1;
            first_count_b <= '1;
            enrolled      <= 1'b0;
        end else if (valid && !enrolled) begin
            first_count   <= count;
            first_count_b <= count_b;
            enrolled      <= 1'b1;
        end
    end

    assign baseline   = stored ? STORED_BASELINE : first_count;
    assign baseline_b = stored ? STORED_BASELINE : first_count_b;

    // the bench attaches its probe for every conversion after the second
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) probe <= 1'b0;
        else if (valid && enrolled) probe <= 1'b1;
    end

    allodet_control control (
        .clk,
        .rst_n,
        .enable,
        .baseline,
        .threshold(THRESHOLD),
        .window,
        .pair,
        .baseline_b,
        .trip,
        .trip_b,
        .wake,
        .ref_on,
        .run,
        .rst_req,
        .clock_on,
        .clock_on_b,
        .phi1_on,
        .phi2_on,
        .latch_on,
        .count,
        .count_b,
        .valid,
        .tamper
    );

endmodule
