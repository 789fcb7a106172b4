`timescale 1ns / 1ps

module allodet_frontend #(
    parameter real CP1       = 50e-15,
    parameter real CP2       = 500e-15,
    parameter real CPAD      = 0.1e-12,
    parameter real REF_RATIO = 0.5,
    parameter real OFFSET    = 0.0
) (
    input  real  vdd,
    input  logic clk,
    input  logic clock_on,
    input  logic phi1_on,
    input  logic phi2_on,
    input  logic latch_on,
    input  logic ref_on,
    input  logic wake,
    input  real  cpin,
    output logic trip,
    output real  vpin
);

    // each phase acts this long after its clock edge, as the non-overlap delays make it, so
    // the gate latches and rst have settled when it does
    localparam realtime GAP = 4.0;

    logic clock;
    logic phi1_gate;
    logic phi2_gate;
    logic latch_gate;
    logic rst;
    logic phi1;
    logic phi2;
    logic latch;

    // voltages on cp1 and cp2
    real v1 = 0.0;
    real v2 = 0.0;
    real vref;

    initial vpin = 0.0;

    assign clock = clk && clock_on;
    assign vref  = ref_on ? REF_RATIO * vdd : 0.0;

    // gate latches, unknown until the clock runs
    // each latch passes its gate in the half cycle in which the gate changes, so the phases
    // follow the requests by the control's PHASE_DELAY of one cycle and add no latency
    always_latch begin
        if (!clock) phi1_gate = phi1_on;
    end

    always_latch begin
        if (clock) begin
            phi2_gate  = phi2_on;
            latch_gate = latch_on;
        end
    end

    // phases
    assign rst = !phi2_gate;

    assign #(GAP) phi1  = clock && phi1_gate;
    assign #(GAP) phi2  = !clock && phi2_gate;
    assign #(GAP) latch = !clock && latch_gate;

    // reset switches on the pin and cp2, and the comparator's clear
    // the clear follows rst after the rising edge, so the logic samples the old trip
    always @(posedge rst) begin
        vpin = 0.0;
        v2   = 0.0;
        trip <= 1'b0;
    end

    // phi1: cp1 to vdd, and cp2 shares with the pin unless rst holds both
    always @(posedge phi1) begin
        v1 = vdd;
        if (!rst) begin
            vpin = (CP2 * v2 + (cpin + CPAD) * vpin) / (CP2 + cpin + CPAD);
            v2   = vpin;
        end
    end

    // phi2: cp1 shares with cp2
    always @(posedge phi2) begin
        v2 = (CP1 * v1 + CP2 * v2) / (CP1 + CP2);
        v1 = v2;
    end

    // latch: the comparator's decision on the isolated pin
    always @(posedge latch) begin
        if (!rst) trip <= (vpin > vref + OFFSET);
    end

endmodule
