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
    // a change on both pins that moves each count by less than the threshold
    localparam real COMMON = 0.2e-12;

    localparam logic [5:0] THRESHOLD   = 6'd5;
    localparam int         WAKE_CYCLES = 48;
    localparam int         COUNT_MAX   = 511;

    localparam logic [1:0] PIN_OK     = 2'd0;
    localparam logic [1:0] PIN_TO_VSS = 2'd1;
    localparam logic [1:0] PIN_TO_VDD = 2'd2;

    // a conversion takes at most 4 reset and 514 count cycles, so valid pulses come count + 7
    // cycles apart and 518 apart when a pin overflows
    localparam int CONVERSION_LIMIT = 600;
    localparam int VALID_CYCLES     = 7;
    localparam int WATCHDOG_CYCLES  = 80000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable = 1'b0;
    logic [8:0] baseline = '1;
    logic [5:0] threshold = THRESHOLD;
    logic       window = 1'b0;
    logic       pair = 1'b0;
    logic [8:0] baseline_b = '1;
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

    real        vdd = VDD;
    real        cpin = PIN;
    real        cpin_b = PIN;
    real        vpin;
    real        vpin_b;
    logic [1:0] pin_fault = PIN_OK;
    logic [1:0] pin_fault_b = PIN_OK;
    logic       stale_trip = 1'b0;
    logic       stale_trip_b = 1'b0;

    // the mode the control should have taken at its last step out of OFF
    logic       taken_pair = 1'b0;

    int         failures = 0;
    int         cycles = 0;
    int         valid_pulses = 0;
    int         gate_changes = 0;
    int         last_valid = 0;
    int         interval = 0;
    logic       trip_at_count_start;
    logic       sampled_reset;
    logic       sampled_run;
    logic       sampled_request;

    // edges that reach the phase generator, and the last change of each gate
    realtime    rise_time = -1.0;
    realtime    fall_time = -1.0;
    realtime    block_rise = -1.0;
    realtime    block_fall = -1.0;
    realtime    block_b_rise = -1.0;
    realtime    block_b_fall = -1.0;
    realtime    phi1_changed = -1.0;
    realtime    phi2_changed = -1.0;
    realtime    latch_changed = -1.0;
    realtime    single_since = 0.0;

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

    // channel B, on the same gates with its own clock enable
    allodet_frontend #(
        .CP1      (CP1),
        .CP2      (CP2),
        .CPAD     (CPAD),
        .REF_RATIO(REF_RATIO),
        .OFFSET   (OFFSET)
    ) frontend_b (
        .vdd,
        .clk,
        .clock_on (clock_on_b),
        .phi1_on,
        .phi2_on,
        .latch_on,
        .ref_on,
        .wake,
        .cpin     (cpin_b),
        .trip     (trip_b),
        .vpin     (vpin_b)
    );

    // pin faults, forced on the model's pins
    always @(pin_fault) begin
        case (pin_fault)
            PIN_TO_VSS: force frontend.vpin = 0.0;
            PIN_TO_VDD: force frontend.vpin = vdd;
            default: release frontend.vpin;
        endcase
    end

    always @(pin_fault_b) begin
        case (pin_fault_b)
            PIN_TO_VSS: force frontend_b.vpin = 0.0;
            PIN_TO_VDD: force frontend_b.vpin = vdd;
            default: release frontend_b.vpin;
        endcase
    end

    // stale trip: the comparator's clear is lost, so trip stays high from each reset until the
    // first decision after it. a released variable keeps its forced value until the model
    // next assigns it, which is that decision.
    always @(posedge frontend.rst) begin
        if (stale_trip) force frontend.trip = 1'b1;
    end

    always @(negedge frontend.rst) release frontend.trip;

    always @(posedge frontend_b.rst) begin
        if (stale_trip_b) force frontend_b.trip = 1'b1;
    end

    always @(negedge frontend_b.rst) release frontend_b.trip;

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

    // returns just after the edge that raises valid, at the start of the next reset, with the
    // cycles since the valid before it in interval
    task automatic next_conversion(output int counted, output int counted_b, output logic flagged);
        int waited;
        waited = 0;
        do begin
            @(posedge clk);
            #1;
            waited++;
        end while (valid !== 1'b1 && waited < CONVERSION_LIMIT);
        check(valid === 1'b1, $sformatf("no valid within %0d cycles", CONVERSION_LIMIT));
        counted    = count;
        counted_b  = count_b;
        flagged    = tamper;
        interval   = cycles - last_valid;
        last_valid = cycles;
    endtask

    // sets the pin for the conversion that follows, then checks it, with channel B idle
    task automatic convert(input string what, input real cx, input logic [1:0] fault, input int expected,
                           input logic expected_tamper, output int counted);
        int   counted_b;
        logic flagged;
        cpin      = cx;
        pin_fault = fault;
        next_conversion(counted, counted_b, flagged);
        check_count(what, counted, expected);
        check_tamper(what, flagged, expected_tamper);
        check(!taken_pair, $sformatf("%s: a single conversion in pair mode", what));
        check(counted_b == 0, $sformatf("%s: count_b %0d in single mode, expected 0", what, counted_b));
        check_channel_b_idle(what);
    endtask

    // both pins, then both counts and TAMPER
    task automatic convert_pair(input string what, input real cx, input logic [1:0] fault, input real cx_b,
                                input logic [1:0] fault_b, input int expected, input int expected_b,
                                input logic expected_tamper);
        int   counted;
        int   counted_b;
        logic flagged;
        cpin        = cx;
        pin_fault   = fault;
        cpin_b      = cx_b;
        pin_fault_b = fault_b;
        next_conversion(counted, counted_b, flagged);
        check(taken_pair, $sformatf("%s: a pair conversion in single mode", what));
        check_count(what, counted, expected);
        check_count($sformatf("%s, channel B", what), counted_b, expected_b);
        check_tamper(what, flagged, expected_tamper);
    endtask

    // valid to valid, set by the later channel
    task automatic check_interval(input string what, input int latest);
        check(interval == latest + VALID_CYCLES,
              $sformatf("%s: %0d cycles from the previous valid, expected %0d", what, interval, latest + VALID_CYCLES));
    endtask

    // the same pin with window low, then high
    task automatic convert_modes(input string what, input real cx, input logic [1:0] fault, input int expected,
                                 input logic tamper_low, input logic tamper_high);
        int counted;
        window = 1'b0;
        convert($sformatf("%s, window low", what), cx, fault, expected, tamper_low, counted);
        window = 1'b1;
        convert($sformatf("%s, window high", what), cx, fault, expected, tamper_high, counted);
        window = 1'b0;
    endtask

    task automatic check_outputs_reset(input string what);
        check({wake, ref_on, run, rst_req, count, count_b, valid, tamper} === 24'd0,
              $sformatf("%s: outputs wake %b ref_on %b run %b rst_req %b count %0d count_b %0d valid %b tamper %b, all expected 0",
                        what, wake, ref_on, run, rst_req, count, count_b, valid, tamper));
        check_gates_reset(what);
    endtask

    task automatic check_gates_reset(input string what);
        check({clock_on, clock_on_b, phi1_on, phi2_on, latch_on} === 5'b11000,
              $sformatf("%s: clock_on %b clock_on_b %b phi1_on %b phi2_on %b latch_on %b, expected 1 1 0 0 0",
                        what, clock_on, clock_on_b, phi1_on, phi2_on, latch_on));
    endtask

    // both phase generators with their clocks stopped and every latch at its idle value
    task automatic check_idle(input string what);
        check({clock_on, clock_on_b, phi1_on, phi2_on, latch_on} === 5'b00000,
              $sformatf("%s: clock_on %b clock_on_b %b phi1_on %b phi2_on %b latch_on %b, expected 0",
                        what, clock_on, clock_on_b, phi1_on, phi2_on, latch_on));
        check_phases_idle(what);
    endtask

    task automatic check_phases_idle(input string what);
        check_model_idle(what, "model", {frontend.rst, frontend.phi1, frontend.phi2, frontend.latch}, trip,
                         frontend.vpin);
        check_phases_b_idle(what);
    endtask

    task automatic check_phases_b_idle(input string what);
        check_model_idle(what, "channel B's model", {frontend_b.rst, frontend_b.phi1, frontend_b.phi2, frontend_b.latch},
                         trip_b, frontend_b.vpin);
    endtask

    // phases as {rst, phi1, phi2, latch}
    task automatic check_model_idle(input string what, input string name, input logic [3:0] phases, input logic tripped,
                                    input real vpin);
        check(phases === 4'b1000, $sformatf("%s: %s rst %b phi1 %b phi2 %b latch %b, expected 1 0 0 0", what, name,
                                            phases[3], phases[2], phases[1], phases[0]));
        check(tripped === 1'b0 && vpin == 0.0,
              $sformatf("%s: %s trip %b pin %.3f V, expected 0 and 0", what, name, tripped, vpin));
    endtask

    // single mode: channel B's clock stopped from reset on and its phases idle
    task automatic check_channel_b_idle(input string what);
        check(clock_on_b === 1'b0, $sformatf("%s: clock_on_b %b in single mode, expected 0", what, clock_on_b));
        check(block_b_rise < 0.0 || block_b_rise < single_since,
              $sformatf("%s: channel B's clock ran at %0t in single mode", what, block_b_rise));
        check_phases_b_idle(what);
    endtask

    // each gate must be followed by the closing edge of its latch in the block, in both blocks
    // in pair mode, and the clocks then stay stopped
    task automatic check_clock_stop(input string what);
        realtime last_gate;
        realtime stopped_rise;
        realtime stopped_fall;
        realtime stopped_b_rise;
        realtime stopped_b_fall;
        last_gate = phi1_changed;
        if (phi2_changed > last_gate) last_gate = phi2_changed;
        if (latch_changed > last_gate) last_gate = latch_changed;
        check(block_rise > last_gate && block_fall > last_gate,
              $sformatf("%s: last gate change at %0t, last clock edges in the block at %0t (rising) and %0t (falling)",
                        what, last_gate, block_rise, block_fall));
        if (taken_pair)
            check(block_b_rise > last_gate && block_b_fall > last_gate,
                  $sformatf("%s: last gate change at %0t, last clock edges in channel B at %0t (rising) and %0t (falling)",
                            what, last_gate, block_b_rise, block_b_fall));
        stopped_rise   = block_rise;
        stopped_fall   = block_fall;
        stopped_b_rise = block_b_rise;
        stopped_b_fall = block_b_fall;
        cycles_wait(20);
        check(block_rise == stopped_rise && block_fall == stopped_fall,
              $sformatf("%s: the block's clock ran while idle", what));
        check(block_b_rise == stopped_b_rise && block_b_fall == stopped_b_fall,
              $sformatf("%s: channel B's clock ran while idle", what));
        check_idle($sformatf("%s, 20 cycles later", what));
    endtask

    // enable raised, and the mode that the step out of OFF will take
    task automatic raise_enable();
        enable     = 1'b1;
        taken_pair = pair;
        if (!pair) single_since = $realtime;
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
            if (woken % 16 == 0) check_idle($sformatf("%s: wake cycle %0d", what, woken));
            @(posedge clk);
            #1;
            woken++;
        end
        check(woken == WAKE_CYCLES, $sformatf("%s: wake high for %0d cycles, expected %0d", what, woken, WAKE_CYCLES));
        check(rst_req === 1'b1 && ref_on === 1'b1 && run === 1'b0,
              $sformatf("%s: after wake rst_req %b ref_on %b run %b, expected 1 1 0", what, rst_req, ref_on, run));
        check(clock_on === 1'b1, $sformatf("%s: clock_on %b with the first request, expected 1", what, clock_on));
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

    // gate timing: phi1_on moves on falling edges, the others on rising edges, or with rst_n
    // clock_on is read as it stands at each edge, as the block's clock gate sees it
    always @(posedge clk) rise_time = $realtime;
    always @(negedge clk) fall_time = $realtime;

    always @(clk) begin
        if (clock_on === 1'b1) begin
            if (clk) block_rise = $realtime;
            else block_fall = $realtime;
        end
        if (clock_on_b === 1'b1 && rst_n === 1'b1) begin
            if (clk) block_b_rise = $realtime;
            else block_b_fall = $realtime;
        end
    end

    task automatic check_gate_edge(input string name, input logic rising);
        gate_changes++;
        if (rst_n === 1'b1)
            check($realtime == (rising ? rise_time : fall_time),
                  $sformatf("%s changed at %0t, not on a %s edge", name, $realtime, rising ? "rising" : "falling"));
    endtask

    always @(phi1_on) begin
        phi1_changed = $realtime;
        check_gate_edge("phi1_on", 1'b0);
    end

    always @(phi2_on) begin
        phi2_changed = $realtime;
        check_gate_edge("phi2_on", 1'b1);
    end

    always @(latch_on) begin
        latch_changed = $realtime;
        check_gate_edge("latch_on", 1'b1);
    end

    always @(clock_on) check_gate_edge("clock_on", 1'b1);

    always @(clock_on_b) check_gate_edge("clock_on_b", 1'b1);

    // gates against the requests at the edge before
    always @(posedge clk) begin
        sampled_reset   = rst_n;
        sampled_run     = run;
        sampled_request = run || rst_req;
        #1;
        if (sampled_reset === 1'b1 && rst_n === 1'b1)
            check(phi2_on === sampled_run && latch_on === sampled_request,
                  $sformatf("phi2_on %b latch_on %b after run %b rst_req %b at %0t", phi2_on, latch_on, sampled_run,
                            sampled_request && !sampled_run, $realtime));
    end

    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1)
            check(phi1_on === (run || rst_req),
                  $sformatf("phi1_on %b after run %b rst_req %b at %0t", phi1_on, run, rst_req, $realtime));
    end

    // channel B's clock enable against channel A's, in the mode taken
    always @(posedge clk) begin
        #1;
        if (sampled_reset === 1'b1 && rst_n === 1'b1)
            check(clock_on_b === (taken_pair ? clock_on : 1'b0),
                  $sformatf("clock_on_b %b with clock_on %b in %s mode at %0t", clock_on_b, clock_on,
                            taken_pair ? "pair" : "single", $realtime));
    end

    initial begin
        int c9;
        int c10;
        int c11;
        int c_open;
        int c_common;
        int counted;
        int previous;
        int pulses;
        logic flagged;

        c9     = expected_count(PIN - PROBE, PIN_OK);
        c10    = expected_count(PIN, PIN_OK);
        c11    = expected_count(PIN + PROBE, PIN_OK);
        c_open = expected_count(0.0, PIN_OK);
        c_common = expected_count(PIN + COMMON, PIN_OK);
        $display("expected counts: %0d at 9 pF, %0d at 10 pF, %0d at 11 pF, %0d open", c9, c10, c11, c_open);

        // the recurrence lands near ln 2 (Cx + Cp2) / Cs, and the probe clears the threshold
        check($abs(c10 - first_order_count(PIN)) < 3.0,
              $sformatf("expected count %0d at 10 pF is not near the first-order %.1f", c10, first_order_count(PIN)));
        check(c11 - c10 > THRESHOLD, $sformatf("probe moves the count by %0d, not above the threshold", c11 - c10));
        check(c10 - c9 > THRESHOLD, $sformatf("a loss of 1 pF moves the count by %0d, not above the threshold", c10 - c9));

        // power-up, with the model's gate latches unknown until its clock runs
        rst_n = 1'b0;
        #1;
        check_gates_reset("as rst_n falls");
        check({frontend.phi2_gate, frontend.latch_gate, frontend.rst, trip} === 4'bxxxx,
              "the model's latches and trip are not unknown at power-up");
        check({frontend_b.phi2_gate, frontend_b.latch_gate, frontend_b.rst, trip_b} === 4'bxxxx,
              "channel B's model latches and trip are not unknown at power-up");
        repeat (4) begin
            @(posedge clk);
            #1;
            check_gates_reset("in reset, after a rising edge");
            @(negedge clk);
            #1;
            check_gates_reset("in reset, after a falling edge");
        end
        check_outputs_reset("in reset");
        check_phases_idle("in reset");

        // enable low
        rst_n = 1'b1;
        cycles_wait(4);
        single_since = $realtime;
        check({wake, ref_on, run, rst_req, count, count_b, valid, tamper} === 24'd0, "enable low: status outputs not 0");
        check_idle("enable low");

        // wake and enrolment, in single mode
        raise_enable();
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
        check_interval("pin shorted to vss", COUNT_MAX);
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
        check(run === 1'b1, "enable dropped outside COUNT");
        enable = 1'b0;
        cycles_wait(4);
        check({wake, ref_on, run, rst_req} === 4'b0000,
              $sformatf("enable low: wake %b ref_on %b run %b rst_req %b, expected 0", wake, ref_on, run, rst_req));
        cycles_wait(4);
        check_clock_stop("enable dropped in COUNT");
        check(count == c11 && tamper === 1'b1,
              $sformatf("enable low: count %0d tamper %b, expected the last %0d and 1", count, tamper, c11));
        check(valid_pulses == pulses, "valid pulsed while the conversion was dropped");
        raise_enable();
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
        check_phases_idle("rst_n held");
        rst_n = 1'b1;
        check_wake("after rst_n");
        single_since = $realtime;
        convert("first conversion after rst_n", PIN, PIN_OK, c10, 1'b0, counted);

        // back to back
        previous = counted;
        for (int k = 0; k < 3; k++) begin
            convert($sformatf("back to back %0d", k + 1), PIN, PIN_OK, c10, 1'b0, counted);
            check(counted == previous, $sformatf("back to back %0d: count %0d after %0d", k + 1, counted, previous));
            check_interval($sformatf("back to back %0d", k + 1), counted);
            previous = counted;
        end

        // window mode
        baseline = 9'(c10);
        convert_modes("10 pF at the baseline", PIN, PIN_OK, c10, 1'b0, 1'b0);
        convert_modes("probe of 1 pF", PIN + PROBE, PIN_OK, c11, 1'b1, 1'b1);
        convert_modes("loss of 1 pF", PIN - PROBE, PIN_OK, c9, 1'b0, 1'b1);
        convert_modes("pin open", 0.0, PIN_OK, c_open, 1'b0, 1'b1);
        convert_modes("pin shorted to vss", PIN, PIN_TO_VSS, COUNT_MAX, 1'b1, 1'b1);
        convert_modes("pin shorted to vdd", PIN, PIN_TO_VDD, 1, 1'b0, 1'b1);

        // lower bound edge
        baseline = 9'(c10 + THRESHOLD);
        convert_modes("count at baseline - threshold", PIN, PIN_OK, c10, 1'b0, 1'b1);
        baseline = 9'(c10 + THRESHOLD - 1);
        convert_modes("count one above baseline - threshold", PIN, PIN_OK, c10, 1'b0, 1'b0);

        // threshold above the baseline, where a wrapped lower bound would flag every count
        baseline  = 9'(c_open + 10);
        threshold = 6'(c_open + 20);
        convert_modes("pin open, threshold above baseline", 0.0, PIN_OK, c_open, 1'b0, 1'b0);
        convert_modes("pin shorted to vdd, threshold above baseline", PIN, PIN_TO_VDD, 1, 1'b0, 1'b0);
        threshold = THRESHOLD;

        // window changed between conversions
        baseline = 9'(c10);
        window   = 1'b1;
        convert("loss of 1 pF, window raised", PIN - PROBE, PIN_OK, c9, 1'b1, counted);
        window = 1'b0;
        convert("loss of 1 pF, window dropped", PIN - PROBE, PIN_OK, c9, 1'b0, counted);
        window = 1'b1;
        convert("loss of 1 pF, window raised again", PIN - PROBE, PIN_OK, c9, 1'b1, counted);
        window = 1'b0;
        convert("10 pF, window dropped", PIN, PIN_OK, c10, 1'b0, counted);

        // pair raised while enabled is taken only at the next enable
        pair = 1'b1;
        convert("pair raised while enabled", PIN, PIN_OK, c10, 1'b0, counted);
        convert("pair raised while enabled, again", PIN, PIN_OK, c10, 1'b0, counted);
        enable = 1'b0;
        cycles_wait(8);
        check_clock_stop("enable dropped to take pair");
        raise_enable();
        check_wake("enable raised in pair mode");

        // pair enrolment, both channels tripping in one cycle
        baseline   = 9'(c10);
        baseline_b = 9'(c10);
        convert_pair("pair enrolment", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        convert_pair("pair repeat", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        check_interval("pair repeat", c10);

        // either channel first, each against its own baseline
        baseline = 9'(c9);
        convert_pair("channel A first", PIN - PROBE, PIN_OK, PIN, PIN_OK, c9, c10, 1'b0);
        check_interval("channel A first", c10);
        baseline   = 9'(c10);
        baseline_b = 9'(c9);
        convert_pair("channel B first", PIN, PIN_OK, PIN - PROBE, PIN_OK, c10, c9, 1'b0);
        check_interval("channel B first", c10);
        baseline_b = 9'(c10);

        // probes
        // a probe on both pins moves both shifts alike and is flagged by the channels' own compares
        convert_pair("probe on both pins", PIN + PROBE, PIN_OK, PIN + PROBE, PIN_OK, c11, c11, 1'b1);
        check_interval("probe on both pins", c11);

        // each channel's own upper compare alone: one shift at the threshold, the other one below it
        baseline   = 9'(c11 - THRESHOLD);
        baseline_b = 9'(c11 - THRESHOLD + 1);
        convert_pair("probe on both pins, channel A's own compare alone", PIN + PROBE, PIN_OK, PIN + PROBE, PIN_OK, c11,
                     c11, 1'b1);
        baseline   = 9'(c11 - THRESHOLD + 1);
        baseline_b = 9'(c11 - THRESHOLD);
        convert_pair("probe on both pins, channel B's own compare alone", PIN + PROBE, PIN_OK, PIN + PROBE, PIN_OK, c11,
                     c11, 1'b1);
        baseline   = 9'(c11 - THRESHOLD + 1);
        baseline_b = 9'(c11 - THRESHOLD + 1);
        convert_pair("probe on both pins, both shifts one below the threshold", PIN + PROBE, PIN_OK, PIN + PROBE, PIN_OK,
                     c11, c11, 1'b0);
        baseline   = 9'(c10);
        baseline_b = 9'(c10);

        convert_pair("probe on pin A", PIN + PROBE, PIN_OK, PIN, PIN_OK, c11, c10, 1'b1);
        convert_pair("probe on pin B", PIN, PIN_OK, PIN + PROBE, PIN_OK, c10, c11, 1'b1);

        // baselines enrolled while both counts read higher, so the probed count stays below its own
        // upper bound and only the difference can flag the probe
        baseline   = 9'(c11 - THRESHOLD + 1);
        baseline_b = 9'(c11 - THRESHOLD + 1);
        convert_pair("common drift down", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        convert_pair("probe on pin A after a common drift", PIN + PROBE, PIN_OK, PIN, PIN_OK, c11, c10, 1'b1);
        convert_pair("probe on pin B after a common drift", PIN, PIN_OK, PIN + PROBE, PIN_OK, c10, c11, 1'b1);
        baseline   = 9'(c10);
        baseline_b = 9'(c10);

        // a change common to both pins below the threshold
        check(c_common > c10 && c_common - c10 < THRESHOLD,
              $sformatf("common change moves the count by %0d, not between 1 and %0d", c_common - c10, THRESHOLD - 1));
        convert_pair("common change below the threshold", PIN + COMMON, PIN_OK, PIN + COMMON, PIN_OK, c_common,
                     c_common, 1'b0);

        // difference at the threshold and one below, either sign
        baseline_b = 9'(c10 + THRESHOLD);
        convert_pair("difference at +threshold", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b1);
        baseline_b = 9'(c10 + THRESHOLD - 1);
        convert_pair("difference one below +threshold", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        baseline_b = 9'(c10);
        baseline   = 9'(c10 + THRESHOLD);
        convert_pair("difference at -threshold", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b1);
        baseline = 9'(c10 + THRESHOLD - 1);
        convert_pair("difference one below -threshold", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        baseline = 9'(c10);

        // overflow and shorts
        convert_pair("pin B shorted to vss", PIN, PIN_OK, PIN, PIN_TO_VSS, c10, COUNT_MAX, 1'b1);
        check_interval("pin B shorted to vss", COUNT_MAX);
        convert_pair("pin A shorted to vss", PIN, PIN_TO_VSS, PIN, PIN_OK, COUNT_MAX, c10, 1'b1);
        check_interval("pin A shorted to vss", COUNT_MAX);
        convert_pair("both pins shorted to vss", PIN, PIN_TO_VSS, PIN, PIN_TO_VSS, COUNT_MAX, COUNT_MAX, 1'b1);
        check_interval("both pins shorted to vss", COUNT_MAX);
        convert_pair("pin A shorted to vdd", PIN, PIN_TO_VDD, PIN, PIN_OK, 1, c10, 1'b1);
        check_interval("pin A shorted to vdd", c10);
        convert_pair("pin B shorted to vdd", PIN, PIN_OK, PIN, PIN_TO_VDD, c10, 1, 1'b1);
        convert_pair("pins released", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);

        // either channel's overflow alone, its shift and the difference below the threshold
        baseline   = 9'(c10 - THRESHOLD + 1);
        baseline_b = 9'(COUNT_MAX - THRESHOLD + 1);
        convert_pair("pin B grounded, overflow alone", PIN, PIN_OK, PIN, PIN_TO_VSS, c10, COUNT_MAX, 1'b1);
        baseline   = 9'(COUNT_MAX - THRESHOLD + 1);
        baseline_b = 9'(c10 - THRESHOLD + 1);
        convert_pair("pin A grounded, overflow alone", PIN, PIN_TO_VSS, PIN, PIN_OK, COUNT_MAX, c10, 1'b1);
        baseline   = 9'(c10);
        baseline_b = 9'(c10);

        // a stale trip on channel B through reset
        stale_trip_b = 1'b1;
        convert_pair("trip_b held through reset", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        convert_pair("trip_b held through reset, again", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        stale_trip_b = 1'b0;
        convert_pair("trip_b released", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);

        // window mode on both channels
        window = 1'b1;
        baseline   = 9'(c9 + THRESHOLD);
        baseline_b = 9'(c9 + THRESHOLD - 1);
        convert_pair("loss on both pins, channel A's lower compare alone", PIN - PROBE, PIN_OK, PIN - PROBE, PIN_OK, c9,
                     c9, 1'b1);
        baseline   = 9'(c9 + THRESHOLD - 1);
        baseline_b = 9'(c9 + THRESHOLD);
        convert_pair("loss on both pins, channel B's lower compare alone", PIN - PROBE, PIN_OK, PIN - PROBE, PIN_OK, c9,
                     c9, 1'b1);
        baseline   = 9'(c10);
        baseline_b = 9'(c10);
        convert_pair("loss of 1 pF on both pins, window high", PIN - PROBE, PIN_OK, PIN - PROBE, PIN_OK, c9, c9, 1'b1);
        window = 1'b0;
        convert_pair("loss of 1 pF on both pins, window low", PIN - PROBE, PIN_OK, PIN - PROBE, PIN_OK, c9, c9, 1'b0);
        window = 1'b1;
        convert_pair("10 pF on both pins, window high", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        baseline = 9'(c10 + THRESHOLD);
        baseline_b = 9'(c10 + THRESHOLD);
        convert_pair("both counts at baseline - threshold", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b1);
        window = 1'b0;
        convert_pair("both counts at baseline - threshold, window low", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);

        // extreme baselines, where a wrapped compare would decide wrongly
        baseline   = 9'd0;
        baseline_b = 9'd511;
        convert_pair("both pins shorted to vdd, baselines 0 and 511", PIN, PIN_TO_VDD, PIN, PIN_TO_VDD, 1, 1, 1'b1);
        baseline   = 9'd511;
        baseline_b = 9'd511;
        convert_pair("both pins open, baselines 511", 0.0, PIN_OK, 0.0, PIN_OK, c_open, c_open, 1'b0);
        baseline   = 9'(c_open + 10);
        baseline_b = 9'(c_open + 10);
        threshold  = 6'(c_open + 20);
        window     = 1'b1;
        convert_pair("both pins open, threshold above baseline", 0.0, PIN_OK, 0.0, PIN_OK, c_open, c_open, 1'b0);
        window     = 1'b0;
        threshold  = THRESHOLD;
        baseline   = 9'(c10);
        baseline_b = 9'(c10);

        // enable dropped with channel A tripped and channel B still counting
        convert_pair("probes before the enable drop", PIN + PROBE, PIN_OK, PIN + PROBE, PIN_OK, c11, c11, 1'b1);
        cpin   = PIN - PROBE;
        cpin_b = PIN + PROBE;
        wait_count_start();
        cycles_wait((c9 + c11) / 2);
        pulses = valid_pulses;
        check(run === 1'b1 && trip === 1'b1 && trip_b === 1'b0,
              $sformatf("enable drop: run %b trip %b trip_b %b, expected 1 1 0", run, trip, trip_b));
        enable = 1'b0;
        cycles_wait(8);
        check_clock_stop("enable dropped between the trips");
        check(count == c11 && count_b == c11 && tamper === 1'b1,
              $sformatf("enable low: count %0d count_b %0d tamper %b, expected the last %0d %0d 1", count, count_b,
                        tamper, c11, c11));
        check(valid_pulses == pulses, "valid pulsed while the conversion was dropped");
        raise_enable();
        check_wake("enable raised again in pair mode");
        convert_pair("first pair conversion after the enable drop", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);

        // rst_n in pair mode: the step out of OFF after it takes pair again
        wait_count_start();
        cycles_wait(30);
        rst_n = 1'b0;
        #1;
        check_outputs_reset("rst_n asserted in pair mode");
        cycles_wait(3);
        check_outputs_reset("rst_n held in pair mode");
        taken_pair = pair;
        rst_n      = 1'b1;
        check_wake("after rst_n in pair mode");
        convert_pair("first pair conversion after rst_n", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);

        // pair dropped while enabled is taken only at the next enable
        pair = 1'b0;
        convert_pair("pair dropped while enabled", PIN, PIN_OK, PIN, PIN_OK, c10, c10, 1'b0);
        enable = 1'b0;
        cycles_wait(8);
        check_clock_stop("enable dropped to leave pair");
        raise_enable();
        check_wake("enable raised in single mode");
        convert("single after pair", PIN, PIN_OK, c10, 1'b0, counted);
        convert("single after pair, again", PIN, PIN_OK, c10, 1'b0, counted);
        check_interval("single after pair, again", c10);

        check(gate_changes > 0, "no gate change seen by the timing monitor");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
