`timescale 1ns / 1ps

module allodet_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [8:0] baseline,
    input  logic [5:0] threshold,
    input  logic       window,
    input  logic       pair,
    input  logic [8:0] baseline_b,
    input  logic       trip,
    input  logic       trip_b,
    output logic       wake,
    output logic       ref_on,
    output logic       run,
    output logic       rst_req,
    output logic       clock_on,
    output logic       clock_on_b,
    output logic       phi1_on,
    output logic       phi2_on,
    output logic       latch_on,
    output logic [8:0] count,
    output logic [8:0] count_b,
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

    state_t             state;
    logic               paired;
    logic [1:0]         enable_sync;
    logic [1:0]         trip_sync;
    logic [1:0]         trip_b_sync;
    logic [9:0]         cycles;
    logic [8:0]         transfers;
    logic               tripped;
    logic               tripped_b;
    logic               held;
    logic               held_b;
    logic [8:0]         first;
    logic               hit;
    logic               hit_b;
    logic               at_limit;
    logic               finished;
    logic [8:0]         result;
    logic [8:0]         result_b;
    logic               overflow;
    logic               overflow_b;
    logic signed [10:0] shift;
    logic signed [10:0] shift_b;
    logic signed [10:0] skew;
    logic signed [10:0] margin;
    logic               above;
    logic               above_b;
    logic               below;
    logic               below_b;
    logic               apart;
    logic               requested;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= '0;
            trip_sync   <= '0;
            trip_b_sync <= '0;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            trip_sync   <= {trip_sync[0], trip};
            trip_b_sync <= {trip_b_sync[0], trip_b};
        end
    end

    // end of count
    assign transfers  = 9'(cycles - 10'(LATENCY));

    // ignore trip until cycles can hold the first transfer, so a decision left from RESET
    // or the previous conversion never ends this one early
    assign tripped    = trip_sync[1] && (cycles > 10'(LATENCY));
    assign tripped_b  = trip_b_sync[1] && (cycles > 10'(LATENCY));

    // in pair mode the channel that trips first has its count held in first until the
    // other trips. a channel that has not tripped at the limit reads COUNT_MAX.
    assign hit        = held || tripped;
    assign hit_b      = held_b || tripped_b;
    assign at_limit   = cycles == 10'(COUNT_MAX + LATENCY);
    assign finished   = (hit && (hit_b || !paired)) || at_limit;
    assign result     = held ? first : transfers;
    assign result_b   = held_b ? first : transfers;
    assign overflow   = at_limit && !hit;
    assign overflow_b = at_limit && !hit_b;

    // shifts from the baselines
    // every count less a baseline fits 11 signed bits, and so does the difference of two shifts,
    // so none of the compares wraps round
    assign shift      = 11'(result) - 11'(baseline);
    assign shift_b    = 11'(result_b) - 11'(baseline_b);
    assign skew       = shift - shift_b;
    assign margin     = 11'(threshold);

    // compares
    // upper at shift >= threshold, window mode's lower at shift <= -threshold, and the pair's
    // |shift - shift_b| >= threshold
    assign above      = shift >= margin;
    assign above_b    = shift_b >= margin;
    assign below      = window && (shift <= -margin);
    assign below_b    = window && (shift_b <= -margin);
    assign apart      = (skew >= margin) || (skew <= -margin);

    // state machine
    // clock_on gates the phase generator's clock. it is held on while rst_n is low and rises
    // with the first request, so the block's latches are written before a gate moves, and it
    // falls one cycle after the gates, so they hold their idle values while the clock is
    // stopped. it changes just after a rising edge, so the block's clock starts with a short
    // high half or stops after a runt pulse, and no gate changes across either.
    // clock_on_b follows it in pair mode and stays low in single mode once rst_n is released.
    // pair is taken only on the step from OFF to WAKE, so the mode changes only while both
    // clocks are stopped and the baselines are enrolled again after a change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            paired     <= 1'b0;
            cycles     <= '0;
            wake       <= 1'b0;
            ref_on     <= 1'b0;
            run        <= 1'b0;
            rst_req    <= 1'b0;
            clock_on   <= 1'b1;
            clock_on_b <= 1'b1;
            held       <= 1'b0;
            held_b     <= 1'b0;
            first      <= '0;
            count      <= '0;
            count_b    <= '0;
            valid      <= 1'b0;
            tamper     <= 1'b0;
        end else begin
            valid      <= 1'b0;
            clock_on   <= requested || latch_on;
            clock_on_b <= paired && (requested || latch_on);

            if (!enable_sync[1]) begin
                state   <= OFF;
                cycles  <= '0;
                wake    <= 1'b0;
                ref_on  <= 1'b0;
                run     <= 1'b0;
                rst_req <= 1'b0;
                held    <= 1'b0;
                held_b  <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state  <= WAKE;
                        paired <= pair;
                        cycles <= '0;
                        wake   <= 1'b1;
                        ref_on <= 1'b1;
                    end

                    WAKE: begin
                        cycles <= cycles + 1'b1;
                        if (cycles == 10'(WAKE_CYCLES - 1)) begin
                            state    <= RESET;
                            cycles   <= '0;
                            wake       <= 1'b0;
                            rst_req    <= 1'b1;
                            clock_on   <= 1'b1;
                            clock_on_b <= paired;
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
                        if (finished) begin
                            state   <= RESET;
                            cycles  <= '0;
                            run     <= 1'b0;
                            rst_req <= 1'b1;
                            held    <= 1'b0;
                            held_b  <= 1'b0;
                            count   <= result;
                            count_b <= paired ? result_b : 9'd0;
                            valid   <= 1'b1;
                            tamper  <= overflow || below || above
                                       || (paired && (overflow_b || below_b || above_b || apart));
                        end else if (tripped && !held) begin
                            held  <= 1'b1;
                            first <= transfers;
                        end else if (paired && tripped_b && !held_b) begin
                            held_b <= 1'b1;
                            first  <= transfers;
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
