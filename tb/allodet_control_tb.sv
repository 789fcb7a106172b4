`timescale 1ns / 1ps

module allodet_control_tb;

    localparam real VDD       = 1.2;
    localparam real CP1       = 50e-15;
    localparam real CP2       = 500e-15;
    localparam real CPAD      = 0.1e-12;
    localparam real REF_RATIO = 0.5;
    localparam real OFFSET    = 0.0;

    localparam real PIN   = 10e-12;
    localparam real PROBE = 1e-12;

    localparam logic [5:0] THRESHOLD   = 6'd5;
    localparam int         WAKE_CYCLES = 64;
    localparam int         COUNT_MAX   = 511;

    localparam logic [1:0] PIN_OK     = 2'd0;
    localparam logic [1:0] PIN_TO_VSS = 2'd1;
    localparam logic [1:0] PIN_TO_VDD = 2'd2;

    // a conversion takes at most 4 reset and 514 count cycles
    localparam int CONVERSION_LIMIT = 600;
    localparam int WATCHDOG_CYCLES  = 40000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [8:0] baseline = '1;
    logic [5:0] threshold = THRESHOLD;
    logic       trip;
    logic       wake;
    logic       ref_on;
    logic       run;
    logic       rst_req;
    logic [8:0] count;
    logic       valid;
    logic       tamper;

    real        vdd = VDD;
    real        cpin = PIN;
    real        vpin;
    logic [1:0] pin_fault = PIN_OK;
    logic       stale_trip = 1'b0;

    int         failures = 0;
    int         cycles = 0;
    int         valid_pulses = 0;
    logic       trip_at_count_start;

    always #125 clk = !clk;

    allodet_control control (
        .clk,
        .rst_n,
        .enable,
        .baseline,
        .threshold,
        .trip,
        .wake,
        .ref_on,
        .run,
        .rst_req,
        .count,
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
        .run,
        .rst_req,
        .ref_on,
        .wake,
        .cpin,
        .trip,
        .vpin,
        .pin_fault,
        .stale_trip
    );

    // expected count from the charge-sharing recurrence
    // decision j of COUNT sees the pin after j - 1 transfers, because the first phi1 after the
    // reset finds cp2 empty, and the count is the first j whose decision trips
    function automatic int expected_count(input real cx, input logic [1:0] fault);
        real v2;
        real pin;
        v2  = 0.0;
        pin = 0.0;
        for (int j = 1; j <= COUNT_MAX; j++) begin
            pin = (CP2 * v2 + (cx + CPAD) * pin) / (CP2 + cx + CPAD);
            if (fault == PIN_TO_VSS) pin = 0.0;
            if (fault == PIN_TO_VDD) pin = VDD;
            v2 = pin;
            if (pin > REF_RATIO * VDD + OFFSET) return j;
            v2 = (CP1 * VDD + CP2 * v2) / (CP1 + CP2);
        end
        return COUNT_MAX;
    endfunction

    function automatic real first_order_count(input real cx);
        real series;
        series = CP1 * CP2 / (CP1 + CP2);
        return $ln(2.0) * (cx + CPAD + CP2) / series;
    endfunction

    task automatic check(input logic good, input string what);
        if (good !== 1'b1) begin
            failures++;
            $display("fail: %s", what);
        end
    endtask

    task automatic check_count(input string what, input int counted, input int expected);
        check(counted == expected, $sformatf("%s: count %0d, expected %0d", what, counted, expected));
    endtask

    task automatic check_tamper(input string what, input logic flagged, input logic expected);
        check(flagged === expected, $sformatf("%s: tamper %b, expected %b", what, flagged, expected));
    endtask

    task automatic cycles_wait(input int number);
        repeat (number) @(negedge clk);
    endtask

    // returns just after the edge that raises valid, at the start of the next reset
    task automatic next_conversion(output int counted, output logic flagged);
        int waited;
        waited = 0;
        do begin
            @(posedge clk);
            #1;
            waited++;
        end while (valid !== 1'b1 && waited < CONVERSION_LIMIT);
        check(valid === 1'b1, $sformatf("no valid within %0d cycles", CONVERSION_LIMIT));
        counted = count;
        flagged = tamper;
    endtask

    // sets the pin for the conversion that follows, then checks it
    task automatic convert(input string what, input real cx, input logic [1:0] fault, input int expected,
                           input logic expected_tamper, output int counted);
        logic flagged;
        cpin      = cx;
        pin_fault = fault;
        next_conversion(counted, flagged);
        check_count(what, counted, expected);
        check_tamper(what, flagged, expected_tamper);
    endtask

    task automatic check_outputs_reset(input string what);
        check({wake, ref_on, run, rst_req, count, valid, tamper} === 15'd0,
              $sformatf("%s: outputs wake %b ref_on %b run %b rst_req %b count %0d valid %b tamper %b, all expected 0",
                        what, wake, ref_on, run, rst_req, count, valid, tamper));
    endtask

    task automatic check_wake(input string what);
        int waited;
        int woken;
        waited = 0;
        while (wake !== 1'b1 && waited < 8) begin
            @(posedge clk);
            #1;
            waited++;
        end
        check(wake === 1'b1 && ref_on === 1'b1, $sformatf("%s: no wake within 8 cycles of enable", what));
        woken = 0;
        while (wake === 1'b1 && woken <= WAKE_CYCLES) begin
            @(posedge clk);
            #1;
            woken++;
        end
        check(woken == WAKE_CYCLES, $sformatf("%s: wake high for %0d cycles, expected %0d", what, woken, WAKE_CYCLES));
        check(rst_req === 1'b1 && ref_on === 1'b1 && run === 1'b0,
              $sformatf("%s: after wake rst_req %b ref_on %b run %b, expected 1 1 0", what, rst_req, ref_on, run));
    endtask

    task automatic wait_count_start();
        int waited;
        waited = 0;
        while (run !== 1'b1 && waited < CONVERSION_LIMIT) begin
            @(posedge clk);
            #1;
            waited++;
        end
    endtask

    // monitors
    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles == WATCHDOG_CYCLES) begin
            failures++;
            $display("fail: bench still running after %0d cycles", WATCHDOG_CYCLES);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    always @(posedge valid) valid_pulses++;

    always @(posedge clk) begin
        #1;
        if (rst_n && valid === 1'b1) begin
            @(posedge clk);
            #1;
            check(valid === 1'b0, "valid high for more than one cycle");
        end
    end

    always @(posedge clk) begin
        #1;
        check(!(run === 1'b1 && rst_req === 1'b1), "run and rst_req high together");
    end

    always @(posedge run) trip_at_count_start = trip;

    initial begin
        int c9;
        int c10;
        int c11;
        int c_open;
        int counted;
        int previous;
        int pulses;
        logic flagged;

        c9     = expected_count(PIN - PROBE, PIN_OK);
        c10    = expected_count(PIN, PIN_OK);
        c11    = expected_count(PIN + PROBE, PIN_OK);
        c_open = expected_count(0.0, PIN_OK);
        $display("expected counts: %0d at 9 pF, %0d at 10 pF, %0d at 11 pF, %0d open", c9, c10, c11, c_open);

        // the recurrence lands near ln 2 (Cx + Cp2) / Cs, and the probe clears the threshold
        check($abs(c10 - first_order_count(PIN)) < 3.0,
              $sformatf("expected count %0d at 10 pF is not near the first-order %.1f", c10, first_order_count(PIN)));
        check(c11 - c10 > THRESHOLD, $sformatf("probe moves the count by %0d, not above the threshold", c11 - c10));

        // reset, enable low
        cycles_wait(4);
        check_outputs_reset("in reset");
        rst_n = 1'b1;
        cycles_wait(4);
        check_outputs_reset("enable low");

        // wake and enrolment
        enable = 1'b1;
        check_wake("first enable");
        convert("enrolment", PIN, PIN_OK, c10, 1'b0, counted);
        baseline = 9'(counted);

        convert("repeat at 10 pF", PIN, PIN_OK, c10, 1'b0, counted);
        check(counted == baseline, $sformatf("repeat count %0d differs from the baseline %0d", counted, baseline));

        // probe, and a drop in capacitance
        convert("probe of 1 pF", PIN + PROBE, PIN_OK, c11, 1'b1, counted);
        convert("drop of 1 pF", PIN - PROBE, PIN_OK, c9, 1'b0, counted);

        // threshold edge
        baseline = 9'(c10 - THRESHOLD + 1);
        convert("count one below baseline + threshold", PIN, PIN_OK, c10, 1'b0, counted);
        baseline = 9'(c10 - THRESHOLD);
        convert("count at baseline + threshold", PIN, PIN_OK, c10, 1'b1, counted);
        baseline = 9'(c10);
        convert("back at the baseline", PIN, PIN_OK, c10, 1'b0, counted);

        // pin faults
        convert("pin open", 0.0, PIN_OK, c_open, 1'b0, counted);
        convert("pin shorted to vss", PIN, PIN_TO_VSS, COUNT_MAX, 1'b1, counted);
        convert("pin shorted to vdd", PIN, PIN_TO_VDD, 1, 1'b0, counted);
        convert("pin released", PIN, PIN_OK, c10, 1'b0, counted);

        // stale trip through reset (review R1)
        stale_trip = 1'b1;
        convert("trip held through reset", PIN, PIN_OK, c10, 1'b0, counted);
        check(trip_at_count_start === 1'b1, "the model did not hold trip high into the count");
        convert("trip held through reset, again", PIN, PIN_OK, c10, 1'b0, counted);
        check(trip_at_count_start === 1'b1, "the model did not hold trip high into the second count");
        stale_trip = 1'b0;
        convert("trip released", PIN, PIN_OK, c10, 1'b0, counted);

        // enable dropped mid-conversion
        convert("probe before the enable drop", PIN + PROBE, PIN_OK, c11, 1'b1, counted);
        cpin = PIN;
        wait_count_start();
        cycles_wait(40);
        pulses = valid_pulses;
        enable = 1'b0;
        cycles_wait(4);
        check({wake, ref_on, run, rst_req} === 4'b0000,
              $sformatf("enable low: wake %b ref_on %b run %b rst_req %b, expected 0", wake, ref_on, run, rst_req));
        cycles_wait(20);
        check(count == c11 && tamper === 1'b1,
              $sformatf("enable low: count %0d tamper %b, expected the last %0d and 1", count, tamper, c11));
        check(valid_pulses == pulses, "valid pulsed while the conversion was dropped");
        enable = 1'b1;
        check_wake("enable raised again");
        convert("first conversion after the enable drop", PIN, PIN_OK, c10, 1'b0, counted);

        // rst_n asserted mid-run
        convert("probe before rst_n", PIN + PROBE, PIN_OK, c11, 1'b1, counted);
        cpin = PIN;
        wait_count_start();
        cycles_wait(30);
        rst_n = 1'b0;
        #1;
        check_outputs_reset("rst_n asserted mid-run");
        cycles_wait(3);
        check_outputs_reset("rst_n held");
        rst_n = 1'b1;
        check_wake("after rst_n");
        convert("first conversion after rst_n", PIN, PIN_OK, c10, 1'b0, counted);

        // back to back
        previous = counted;
        for (int k = 0; k < 3; k++) begin
            convert($sformatf("back to back %0d", k + 1), PIN, PIN_OK, c10, 1'b0, counted);
            check(counted == previous, $sformatf("back to back %0d: count %0d after %0d", k + 1, counted, previous));
            previous = counted;
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
