`timescale 1ns / 1ps

module allodet_frontend #(
    parameter real CP1       = 50e-15,
    parameter real CP2       = 500e-15,
    parameter real CPAD      = 0.1e-12,
    parameter real REF_RATIO = 0.5,
    parameter real OFFSET    = 0.0
) (
    input  real        vdd,
    input  logic       clk,
    input  logic       run,
    input  logic       rst_req,
    input  logic       ref_on,
    input  logic       wake,
    input  real        cpin,
    output logic       trip,
    output real        vpin,

    // model-only faults, 0 in normal use
    input  logic [1:0] pin_fault,
    input  logic       stale_trip
);

    localparam logic [1:0] PIN_TO_VSS = 2'd1;
    localparam logic [1:0] PIN_TO_VDD = 2'd2;

    // phase generator state, idle at power-up
    logic run_fall    = 1'b0;
    logic active_fall = 1'b0;
    logic run_rise    = 1'b0;
    logic active_rise = 1'b0;
    logic rst         = 1'b1;

    // voltages on cp1 and cp2
    real v1 = 0.0;
    real v2 = 0.0;
    real vref;

    initial begin
        vpin = 0.0;
        trip = 1'b0;
    end

    assign vref = ref_on ? REF_RATIO * vdd : 0.0;

    function automatic real pin_level(input real level);
        if (pin_fault == PIN_TO_VSS) return 0.0;
        if (pin_fault == PIN_TO_VDD) return vdd;
        return level;
    endfunction

    // clk high: phi1, with the reset switches while rst is high
    always @(posedge clk) begin
        run_rise    = run_fall;
        active_rise = active_fall;
        rst         = !run_rise;

        if (active_fall) v1 = vdd;

        if (rst) begin
            vpin = pin_level(0.0);
            v2   = 0.0;
        end else if (active_fall) begin
            vpin = pin_level((CP2 * v2 + (cpin + CPAD) * vpin) / (CP2 + cpin + CPAD));
            v2   = vpin;
        end

        // the clear follows rst after the edge, so the logic samples the old trip
        if (rst) trip <= stale_trip;
    end

    // clk low: phi2 and the comparator's decision on the isolated pin
    // run and rst_req are sampled here, and rst and phi2 follow them at the next rising edge
    always @(negedge clk) begin
        run_fall    = run;
        active_fall = run || rst_req;

        if (run_rise) begin
            v2 = (CP1 * v1 + CP2 * v2) / (CP1 + CP2);
            v1 = v2;
        end

        vpin = pin_level(vpin);
        if (rst) trip <= stale_trip;
        else if (active_rise) trip <= (vpin > vref + OFFSET);
    end

endmodule
