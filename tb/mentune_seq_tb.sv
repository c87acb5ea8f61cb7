// ==================================================================================================
// mentune_seq_tb.sv: self-checking testbench of the wake-up sequencer
// ==================================================================================================
`timescale 1ns/1ps

// ==================================================================================================
// Lane: one sequencer with its clock, reference model, checks and stimulus
// ==================================================================================================
// With OWN set, the design keeps its own counts and N_BIAS, N_CM and N_OFF are ignored.
module mentune_seq_lane #(
    parameter string       LABEL  = "own",
    parameter bit          OWN    = 1'b1,
    parameter int          N_BIAS = 2,
    parameter int          N_CM   = 1,
    parameter int          N_OFF  = 2,
    parameter int          PERIOD = 50,
    parameter int unsigned SEED   = 1
);

    localparam int         MAX_PRINTED = 100;
    localparam int         AGE_MAX     = 1 << 20;

    // bias_en, cm_hold, ready in each state
    localparam logic [2:0] OFF   = 3'b010;
    localparam logic [2:0] BIAS  = 3'b110;
    localparam logic [2:0] CM    = 3'b100;
    localparam logic [2:0] READY = 3'b101;

    // Clock and sequencer
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic en    = 1'b0;
    logic bias_en, cm_hold, ready;

    // The first rising edge is at PERIOD / 2, which move_to assumes.
    always #(PERIOD / 2) clk = ~clk;

    if (OWN) begin : sequencer
        mentune_seq dut (.clk, .rst_n, .en, .bias_en, .cm_hold, .ready);
    end else begin : sequencer
        mentune_seq #(.N_BIAS(N_BIAS), .N_CM(N_CM), .N_OFF(N_OFF))
            dut (.clk, .rst_n, .en, .bias_en, .cm_hold, .ready);
    end

    int          n_bias, n_cm, n_off;
    int unsigned seed     = SEED;
    int          failures = 0;
    int          unknowns = 0;
    int          printed  = 0;
    bit          done     = 1'b0;

    // ==============================================================================================
    // Reference model
    // ==============================================================================================
    // The model counts edges since bias_en last changed, or since the reset released, rather than
    // following the design's states.
    int       model_release;
    bit       model_on;
    int       model_age;
    bit [1:0] model_en;
    logic     expect_bias_en, expect_cm_hold, expect_ready;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_release = 0;
            model_on      = 1'b0;
            model_age     = 0;
            model_en      = 2'b00;
        end else if (model_release < 2) begin
            model_release++;
        end else begin
            if (model_on && !model_en[1]) begin
                model_on  = 1'b0;
                model_age = 0;
            end else if (!model_on && model_en[1] && model_age + 1 >= n_off) begin
                model_on  = 1'b1;
                model_age = 0;
            end else if (model_age < AGE_MAX) begin
                model_age++;
            end
            model_en = {model_en[0], en};
        end
    end

    assign expect_bias_en = model_on;
    assign expect_cm_hold = !(model_on && model_age >= n_bias);
    assign expect_ready   = model_on && model_age >= n_bias + n_cm;

    // ==============================================================================================
    // Checks
    // ==============================================================================================
    task automatic fail(input string message);
        failures++;
        $display("FAIL %s %t: %s", LABEL, $realtime, message);
    endtask

    task automatic expect_outputs(input string what, input logic [2:0] want);
        if ({bias_en, cm_hold, ready} !== want)
            fail($sformatf("%s: bias_en cm_hold ready = %b, expected %b", what,
                           {bias_en, cm_hold, ready}, want));
    endtask

    task automatic expect_count(input string what, input int got, input int want);
        if (got != want) fail($sformatf("%s: %0d, expected %0d", what, got, want));
    endtask

    // Samples count from the first clock edge after the first reset.
    bit reset_seen = 1'b0;
    bit armed      = 1'b0;
    always @(negedge rst_n) reset_seen = 1'b1;
    always @(posedge clk) if (reset_seen) armed = 1'b1;

    // Sample a quarter period after each edge. X and Z are found by a reduction XOR, because
    // Icarus 13's $isunknown returned 1 for a known concatenation.
    always @(posedge clk) begin
        #(PERIOD / 4.0);
        if (armed) begin
            if (^{bias_en, cm_hold, ready} === 1'bx) begin
                unknowns++;
                fail($sformatf("unknown output: bias_en cm_hold ready = %b", {bias_en, cm_hold, ready}));
            end else if ({bias_en, cm_hold, ready} !== {expect_bias_en, expect_cm_hold, expect_ready}) begin
                failures++;
                printed++;
                if (printed <= MAX_PRINTED)
                    $display("FAIL %s %t: bias_en cm_hold ready = %b, model %b", LABEL, $realtime,
                             {bias_en, cm_hold, ready}, {expect_bias_en, expect_cm_hold, expect_ready});
                if (printed == MAX_PRINTED)
                    $display("FAIL %s %t: further mismatches are counted, not printed", LABEL, $realtime);
            end
        end
    end

    // Edges of bias_en and ready
    int      bias_rises = 0;
    realtime bias_fell  = 0.0;
    realtime bias_rose  = 0.0;
    always @(posedge bias_en) begin
        bias_rises++;
        bias_rose = $realtime;
    end
    always @(negedge bias_en) bias_fell = $realtime;

    int ready_rises = 0;
    always @(posedge ready) ready_rises++;

    // ==============================================================================================
    // Stimulus helpers
    // ==============================================================================================
    function automatic real last_edge();
        return $floor(($realtime - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2;
    endfunction

    // To PHASE ns past the edge EDGES ahead
    task automatic move_to(input int edges, input int phase);
        real target;
        target = last_edge() + edges * PERIOD + phase;
        if (target <= $realtime) begin
            fail($sformatf("stimulus: move_to(%0d, %0d) is in the past", edges, phase));
            target = $realtime + PERIOD;
        end
        #(target - $realtime);
    endtask

    // Random time, 2 ns or more from any edge
    task automatic move_random(input int max_edges);
        int edges, phase;
        edges = $urandom(seed) % (max_edges + 1);
        phase = 2 + $urandom(seed) % (PERIOD - 3);
        if (edges == 0 && phase <= $realtime - last_edge()) edges = 1;
        move_to(edges, phase);
    endtask

    // en low past the off time
    task automatic idle();
        move_to(1, 20);
        en = 1'b0;
        move_to(n_off + 6, 20);
    endtask

    // ==============================================================================================
    // Cases
    // ==============================================================================================
    // Edges from en to each output and back
    task automatic normal_wake();
        int to_bias, to_release, to_ready, to_off;
        idle();
        move_to(1, 20);
        en = 1'b1;
        to_bias    = 0;
        to_release = 0;
        to_ready   = 0;
        for (int edge_index = 1; edge_index <= 3 + n_bias + n_cm + 5; edge_index++) begin
            move_to(1, 1);
            if (to_bias == 0 && bias_en === 1'b1) to_bias = edge_index;
            if (to_release == 0 && cm_hold === 1'b0) to_release = edge_index;
            if (to_ready == 0 && ready === 1'b1) to_ready = edge_index;
        end
        expect_count("edges from en to bias_en", to_bias, 3);
        expect_count("edges from en to cm_hold low", to_release, 3 + n_bias);
        expect_count("edges from en to ready", to_ready, 3 + n_bias + n_cm);
        $display("%s: edges from en to bias_en %0d, to cm_hold low %0d, to ready %0d (ready %.3f us after en)",
                 LABEL, to_bias, to_release, to_ready, (to_ready * PERIOD - 20) / 1000.0);

        move_to(0, 20);
        en     = 1'b0;
        to_off = 0;
        for (int edge_index = 1; edge_index <= 6 && to_off == 0; edge_index++) begin
            move_to(1, 1);
            if ({bias_en, cm_hold, ready} === OFF) to_off = edge_index;
        end
        expect_count("edges from en falling to all outputs off", to_off, 3);
    endtask

    // en high across HIGH_EDGES edges, then low
    task automatic drop_after(input int high_edges);
        logic [2:0] state;
        state = (high_edges <= n_bias) ? BIAS : (high_edges <= n_bias + n_cm) ? CM : READY;
        idle();
        move_to(1, 20);
        en = 1'b1;
        move_to(high_edges, 30);
        en = 1'b0;
        move_to(2, 1);
        expect_outputs($sformatf("en high %0d edges, before its fall is seen", high_edges), state);
        move_to(1, 1);
        expect_outputs($sformatf("en high %0d edges, after its fall is seen", high_edges), OFF);
    endtask

    // en back and low again within the off time
    task automatic drop_while_off();
        int rises;
        idle();
        move_to(1, 20);
        en = 1'b1;
        move_to(3 + n_bias + n_cm + 2, 20);
        en = 1'b0;
        move_to(1, 20);
        en = 1'b1;
        rises = bias_rises;
        move_to(n_off - 1, 20);
        en = 1'b0;
        move_to(n_off + 6, 20);
        expect_count("bias_en rises after en returned within the off time", bias_rises - rises, 0);
    endtask

    // en pulse of one clock or less
    task automatic short_pulse(input int phase, input int width, output bit seen);
        int  rises;
        bit  spans_edge;
        idle();
        rises = bias_rises;
        move_to(1, phase);
        en = 1'b1;
        #(width);
        en = 1'b0;
        move_to(4, 20);
        seen       = bias_rises != rises;
        spans_edge = phase + width > PERIOD;
        if (seen != spans_edge)
            fail($sformatf("en pulse %0d ns wide at %0d ns after the edge: seen %0d, expected %0d",
                           width, phase, seen, spans_edge));
    endtask

    // Off time after en high HIGH_EDGES, low LOW_EDGES
    task automatic off_time(input int high_edges, input int low_edges);
        int low_cycles, want;
        idle();
        move_to(1, 20);
        en = 1'b1;
        move_to(high_edges, 20);
        en = 1'b0;
        move_to(low_edges, 20);
        en = 1'b1;
        move_to(n_off + 4, 20);
        want = (low_edges > n_off) ? low_edges : n_off;
        if (bias_rose <= bias_fell) begin
            fail($sformatf("en high %0d, low %0d edges: bias_en did not return", high_edges, low_edges));
        end else begin
            low_cycles = $rtoi((bias_rose - bias_fell) / PERIOD + 0.5);
            expect_count($sformatf("en high %0d, low %0d edges: cycles of bias_en low", high_edges,
                                   low_edges), low_cycles, want);
            $display("%s: en high %0d cycles, low %0d: bias_en low %0d cycles", LABEL, high_edges,
                     low_edges, low_cycles);
        end
    endtask

    // The reset is asserted PHASE ns after edge EDGES of a wake and released HOLD edges later, at
    // RELEASE_PHASE ns.
    task automatic reset_in(input logic [2:0] state, input int edges, input int phase,
                            input int hold, input int release_phase, input logic en_during);
        int rises, to_bias;
        idle();
        move_to(1, 20);
        en = 1'b1;
        move_to(edges, phase);
        expect_outputs("before reset", state);
        rst_n = 1'b0;
        #1;
        expect_outputs("1 ns after reset asserted", OFF);
        en = en_during;
        move_to(hold, release_phase);
        expect_outputs("during reset", OFF);
        rst_n = 1'b1;
        rises = bias_rises;
        if (en_during) begin
            // wake after the release
            to_bias = 0;
            for (int edge_index = 1; edge_index <= 2 + n_off + 4 && to_bias == 0; edge_index++) begin
                move_to(1, 1);
                if (bias_en === 1'b1) to_bias = edge_index;
            end
            expect_count("edges from reset release to bias_en, en high",
                         to_bias, 2 + ((n_off > 3) ? n_off : 3));
            move_to(n_bias + n_cm + 2, 20);
            expect_outputs("after reset and wake", READY);
        end else begin
            move_to(n_off + 6, 20);
            expect_count("bias_en rises after reset released with en low", bias_rises - rises, 0);
        end
    endtask

    // Random en edges and reset pulses
    task automatic random_run(input int steps);
        int toggles = 0;
        int resets  = 0;
        int wakes   = ready_rises;
        repeat (steps) begin
            if ($urandom(seed) % 2) move_random(2);
            else                    move_random(n_bias + n_cm + 8);
            if ($urandom(seed) % 24 == 0) begin
                rst_n = 1'b0;
                #1;
                expect_outputs("1 ns after a random reset", OFF);
                move_random(3);
                rst_n = 1'b1;
                resets++;
            end else begin
                en = !en;
                toggles++;
            end
        end
        $display("%s: random run: %0d en edges, %0d reset pulses, %0d wakes to ready", LABEL, toggles,
                 resets, ready_rises - wakes);
    endtask

    // ==============================================================================================
    // Run
    // ==============================================================================================
    int fixed_phase[8] = '{20, 45,  5, 30, 10, 40,  2, 48};
    int fixed_width[8] = '{10, 10, 40, 25, 50, 50, 46,  4};

    initial begin : stimulus
        bit seen;
        int phase, width, pulses_seen, pulses_spanning;
        int high_edges[3];

        n_bias = sequencer.dut.N_BIAS;
        n_cm   = sequencer.dut.N_CM;
        n_off  = sequencer.dut.N_OFF;
        $display("%s: N_BIAS %0d, N_CM %0d, N_OFF %0d, seed %0d", LABEL, n_bias, n_cm, n_off, SEED);
        high_edges = '{n_bias, n_bias + n_cm, n_bias + n_cm + 2};

        // first reset, before any edge
        #7;
        rst_n = 1'b0;
        move_to(3, 31);
        expect_outputs("first reset", OFF);
        rst_n = 1'b1;

        normal_wake();

        // en taken low in each state
        drop_after(1);
        drop_after((n_bias + 1) / 2);
        drop_after(n_bias);
        drop_after(n_bias + 1);
        drop_after(n_bias + n_cm);
        drop_after(n_bias + n_cm + 1);
        drop_after(n_bias + n_cm + 6);
        if (n_off > 1) drop_while_off();

        // pulses of one clock or less
        foreach (fixed_phase[i]) begin
            short_pulse(fixed_phase[i], fixed_width[i], seen);
            $display("%s: en pulse %0d ns wide at %0d ns after the edge: %0s", LABEL, fixed_width[i],
                     fixed_phase[i], seen ? "seen" : "not seen");
        end
        pulses_seen     = 0;
        pulses_spanning = 0;
        for (int i = 0; i < 40; i++) begin
            do begin
                phase = 2 + $urandom(seed) % (PERIOD - 3);
                width = 1 + $urandom(seed) % PERIOD;
            end while ((phase + width) % PERIOD < 2 || (phase + width) % PERIOD > PERIOD - 2);
            short_pulse(phase, width, seen);
            pulses_seen     += seen;
            pulses_spanning += (phase + width > PERIOD);
        end
        $display("%s: random en pulses: %0d of 40 seen, %0d span an edge", LABEL, pulses_seen,
                 pulses_spanning);

        // around the minimum off time
        foreach (high_edges[i])
            for (int low_edges = n_off - 1; low_edges <= n_off + 1; low_edges++)
                if (low_edges > 0) off_time(high_edges[i], low_edges);

        // reset in each state
        reset_in(OFF,   1,                     13, 2, 17, 1'b1);
        reset_in(BIAS,  3 + n_bias / 2,        31, 2, 17, 1'b1);
        reset_in(CM,    3 + n_bias,            44, 1, 9,  1'b1);
        reset_in(READY, 3 + n_bias + n_cm + 2, 7,  3, 41, 1'b1);
        reset_in(READY, 3 + n_bias + n_cm + 2, 21, 0, 31, 1'b1);
        reset_in(READY, 3 + n_bias + n_cm + 2, 26, 2, 12, 1'b0);

        random_run(500);

        idle();
        $display("%s: %0d failures, %0d unknown samples", LABEL, failures, unknowns);
        done = 1'b1;
    end

endmodule

// ==================================================================================================
// Top: the design's own counts and a small set, and the summary
// ==================================================================================================
module mentune_seq_tb;

    localparam int          PERIOD     = 50;
    localparam int          MAX_CYCLES = 40000;
    localparam int unsigned SEED       = 32'd5309;

    mentune_seq_lane #(.LABEL("own"), .OWN(1'b1), .PERIOD(PERIOD), .SEED(SEED)) own ();
    mentune_seq_lane #(.LABEL("compact"), .OWN(1'b0), .N_BIAS(2), .N_CM(1), .N_OFF(2),
                       .PERIOD(PERIOD), .SEED(SEED + 1)) compact ();

    task automatic summary(input int extra);
        $display("failures = %0d", own.failures + compact.failures + extra);
        $display("unknowns = %0d", own.unknowns + compact.unknowns);
        $finish;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        wait (own.done && compact.done);
        summary(0);
    end

    // limit in simulated cycles
    initial begin
        #(MAX_CYCLES * PERIOD);
        $display("FAIL %t: the lanes did not finish within %0d cycles", $realtime, MAX_CYCLES);
        summary(1);
    end

endmodule
