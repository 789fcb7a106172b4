`timescale 1ns / 1ps

module allodet_soc_window (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       trip,
    output logic       wake,
    output logic       ref_on,
    output logic       clock_on,
    output logic       phi1_on,
    output logic       phi2_on,
    output logic       latch_on,
    output logic       rst_req,
    output logic [8:0] count,
    output logic       valid,
    output logic       tamper
);

    // baseline stored at enrolment of a 10 pF pin at tt
    localparam logic [8:0] BASELINE  = 9'd160;
    localparam logic [5:0] THRESHOLD = 6'd5;

    logic run;

    allodet_control control (
        .baseline (BASELINE),
        .threshold(THRESHOLD),
        .window   (1'b1),
        .*
    );

endmodule
