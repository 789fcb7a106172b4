`timescale 1ns / 1ps

module allodet_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [8:0] baseline,
    input  logic [5:0] threshold,
    input  logic       window,
    input  logic       trip,
    output logic       wake,
    output logic       ref_on,
    output logic       run,
    output logic       rst_req,
    output logic       clock_on,
    output logic       phi1_on,
    output logic       phi2_on,
    output logic       latch_on,
    output logic [8:0] count,
    output logic       valid,
    output logic       tamper
);

    // the drawn reference settles to 1 mV in 9.1 us at ss, 0 C, 1.08 V, and 12 us of boost leaves 3 us
    localparam int WAKE_CYCLES  = 48;
    localparam int RESET_CYCLES = 4;

    // the phase gates follow the requests by one cycle (PHASE_DELAY), so transfer j has its
    // phi1 in cycle j of COUNT and its decision sets trip before the next rising edge. the
    // two synchroniser flops then show it on the edge that ends cycle j + 2, when cycles
    // (0 on entry) holds j + 2, so LATENCY is subtracted from cycles.
    localparam int PHASE_DELAY = 1;
    localparam int LATENCY     = PHASE_DELAY + 1;
    localparam int COUNT_MAX   = 511;

    typedef enum logic [1:0] {
        OFF,
        WAKE,
        RESET,
        COUNT
    } state_t;

    state_t     state;
    logic [1:0] enable_sync;
    logic [1:0] trip_sync;
    logic [9:0] cycles;
    logic [8:0] transfers;
    logic       tripped;
    logic       overflow;
    logic [9:0] limit;
    logic       below;
    logic       requested;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= '0;
            trip_sync   <= '0;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            trip_sync   <= {trip_sync[0], trip};
        end
    end

    // end of count
    assign transfers = 9'(cycles - 10'(LATENCY));

    // ignore trip until cycles can hold the first transfer, so a decision left from RESET
    // or the previous conversion never ends this one early
    assign tripped   = trip_sync[1] && (cycles > 10'(LATENCY));
    assign overflow  = (cycles == 10'(COUNT_MAX + LATENCY)) && !tripped;
    assign limit     = 10'(baseline) + 10'(threshold);

    // window mode
    // count <= baseline - threshold is compared as count + threshold <= baseline, which
    // cannot wrap round, so with threshold above baseline no count of 1 or more is below
    assign below     = window && (10'(transfers) + 10'(threshold) <= 10'(baseline));

    // state machine
    // clock_on gates the phase generator's clock. it is held on while rst_n is low and rises
    // with the first request, so the block's latches are written before a gate moves, and it
    // falls one cycle after the gates, so they hold their idle values while the clock is
    // stopped. it changes just after a rising edge, so the block's clock starts with a short
    // high half or stops after a runt pulse, and no gate changes across either.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= OFF;
            cycles   <= '0;
            wake     <= 1'b0;
            ref_on   <= 1'b0;
            run      <= 1'b0;
            rst_req  <= 1'b0;
            clock_on <= 1'b1;
            count    <= '0;
            valid    <= 1'b0;
            tamper   <= 1'b0;
        end else begin
            valid    <= 1'b0;
            clock_on <= requested || latch_on;

            if (!enable_sync[1]) begin
                state   <= OFF;
                cycles  <= '0;
                wake    <= 1'b0;
                ref_on  <= 1'b0;
                run     <= 1'b0;
                rst_req <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state  <= WAKE;
                        cycles <= '0;
                        wake   <= 1'b1;
                        ref_on <= 1'b1;
                    end

                    WAKE: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == 10'(WAKE_CYCLES - 1)) begin
                            state    <= RESET;
                            cycles   <= '0;
                            wake     <= 1'b0;
                            rst_req  <= 1'b1;
                            clock_on <= 1'b1;
                        end
                    end

                    RESET: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == 10'(RESET_CYCLES - 1)) begin
                            state   <= COUNT;
                            cycles  <= '0;
                            rst_req <= 1'b0;
                            run     <= 1'b1;
                        end
                    end

                    COUNT: begin
                        cycles <= cycles + 1'b1;
                        if (tripped || overflow) begin
                            state   <= RESET;
                            cycles  <= '0;
                            run     <= 1'b0;
                            rst_req <= 1'b1;
                            count   <= transfers;
                            valid   <= 1'b1;
                            tamper  <= overflow || below || (10'(transfers) >= limit);
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // phase gates
    // the phase generator passes each gate through a latch that is open only in the half
    // cycle in which the phases it gates are off. phi2 and latch act while the clock is low,
    // so their gates change on the rising edge, and phi1 acts while it is high, so its gate
    // changes on the falling edge. a skew of up to a quarter cycle between this clock and
    // the block's then neither cuts nor moves a phase.
    assign requested = run || rst_req;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phi2_on  <= 1'b0;
            latch_on <= 1'b0;
        end else begin
            phi2_on  <= run;
            latch_on <= requested;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) phi1_on <= 1'b0;
        else phi1_on <= requested;
    end

endmodule
