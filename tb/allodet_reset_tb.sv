`timescale 1ns / 1ps

module allodet_reset_tb;

    localparam int SEED         = 20261;
    localparam int ROUNDS       = 3;
    localparam int RESET_CYCLES = 3;
    localparam int RUN_CYCLES   = 700;
    localparam int OUTPUT_BITS  = 29;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable;
    logic [8:0] baseline;
    logic [5:0] threshold;
    logic       window;
    logic       pair;
    logic [8:0] baseline_b;
    logic       trip;
    logic       trip_b;
    logic       wake;
    logic       ref_on;
    logic       run;
    logic       rst_req;
    logic       clock_on;
    logic       clock_on_b;
    logic       phi1_on;
    logic       phi2_on;
    logic       latch_on;
    logic [8:0] count;
    logic [8:0] count_b;
    logic       valid;
    logic       tamper;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     seed = SEED;
    int                     found;

    assign outputs = {wake, ref_on, run, rst_req, clock_on, clock_on_b, phi1_on, phi2_on, latch_on, count, count_b, valid,
                      tamper};

    always #125 clk = !clk;

    allodet_control control (
        .clk,
        .rst_n,
        .enable,
        .baseline,
        .threshold,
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

    // bit_index counts from tamper, the last of the outputs
    function automatic string output_name(input int bit_index);
        case (bit_index)
            28: return "wake";
            27: return "ref_on";
            26: return "run";
            25: return "rst_req";
            24: return "clock_on";
            23: return "clock_on_b";
            22: return "phi1_on";
            21: return "phi2_on";
            20: return "latch_on";
            1: return "valid";
            0: return "tamper";
            default:
                if (bit_index >= 11) return $sformatf("count[%0d]", bit_index - 11);
                else return $sformatf("count_b[%0d]", bit_index - 2);
        endcase
    endfunction

    task automatic sample(input string when);
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("unknown: %s is %b %s", output_name(bit_index), outputs[bit_index], when);
            end
        end
    endtask

    task automatic inputs_unknown();
        enable     = 1'bx;
        baseline   = 'x;
        threshold  = 'x;
        window     = 1'bx;
        pair       = 1'bx;
        baseline_b = 'x;
        trip       = 1'bx;
        trip_b     = 1'bx;
    endtask

    task automatic inputs_random();
        enable     = 1'b1;
        baseline   = 9'($urandom(seed));
        baseline_b = 9'($urandom(seed));
        threshold  = 6'($urandom(seed));
        trip       = 1'($urandom(seed));
        trip_b     = 1'($urandom(seed));
    endtask

    initial begin
        for (int round = 1; round <= ROUNDS; round++) begin

            // reset with every input unknown
            inputs_unknown();
            rst_n = 1'b0;
            #1;
            sample($sformatf("as rst_n falls, round %0d", round));
            repeat (RESET_CYCLES) begin
                @(negedge clk);
                sample($sformatf("in reset, round %0d", round));
            end

            // release with random inputs
            // round 1 trips often and toggles enable and pair, round 2 trips now and then, round 3
            // never trips, so the count overflows. window is high in rounds 1 and 3, and pair in
            // rounds 2 and 3.
            inputs_random();
            window = 1'(round % 2);
            pair   = 1'(round > 1);
            rst_n  = 1'b1;
            for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
                @(negedge clk);
                sample($sformatf("%0d cycles after release, round %0d", cycle, round));
                case (round)
                    1: begin
                        trip   = 1'($urandom(seed));
                        trip_b = 1'($urandom(seed));
                        if ($urandom(seed) % 200 == 0) enable = !enable;
                        if ($urandom(seed) % 100 == 0) pair = !pair;
                    end
                    2: begin
                        trip   = ($urandom(seed) % 64 == 0);
                        trip_b = ($urandom(seed) % 64 == 0);
                    end
                    default: begin
                        trip   = 1'b0;
                        trip_b = 1'b0;
                    end
                endcase
            end
        end

        found = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) found += unknown[bit_index];
        $display("unknown_outputs = %0d", found);
        $finish;
    end

endmodule
