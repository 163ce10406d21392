`timescale 1ns / 1ps

module logic_bench;

    localparam int SEED             = 46;
    localparam int LAUNCH_EDGE      = 3;      // CLK edges from START to the enable
    localparam int LAST             = 46;
    localparam int PHASE_B          = 29;
    localparam int MUX_REF          = 25;
    localparam int MUX_SENSOR       = 43;
    localparam int REFERENCE_PRESET = 85 + 536;
    localparam int SENSOR_PRESET    = 1024 + 536;
    localparam int FIRST_TRIAL      = 512;
    localparam int MEASUREMENT      = LAUNCH_EDGE + LAST;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'b0;
    logic [4:0]  code = 5'd16;
    logic        comp = 1'b0;
    logic        ready = 1'b0;
    logic        en, phase, sel, track, conv, preset, done, busy;
    logic [9:0]  dac;
    logic [4:0]  code_q;
    logic [10:0] ds, dr;

    readout_ctrl dut (.*);

    always #500 clk = ~clk;

    int seed = SEED;
    int checks = 0;
    int failures = 0;
    int reported = 0;
    string case_name = "power-up";
    int case_checks = 0;
    int case_failures = 0;

    function automatic int uniform(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // BENCH INPUTS
    // Codes that an ideal ADC reads for SA, RA, RB and SB
    int pair_input [4] = '{700, 150, 860, 320};

    function automatic int selected_input(input logic phase_b, input logic reference);
        case ({phase_b, reference})
            2'b00:   return pair_input[0];
            2'b01:   return pair_input[1];
            2'b11:   return pair_input[2];
            default: return pair_input[3];
        endcase
    endfunction

    // IDEAL COMPARATOR
    // Each READY answers the trial code on the DAC from the input of the pair that
    // SEL and PHASE select. The bit time, COMP's lead and READY's width are drawn
    // from the ranges that the sar_timer and comparator benches measure over the
    // corners (in ps).
    localparam int BIT_SHORTEST = 50500, BIT_LONGEST = 77000;
    localparam int LEAD_LEAST = 125, LEAD_MOST = 386;
    localparam int HIGH_LEAST = 565, HIGH_MOST = 1400;
    int decisions = 0;
    int lead, high;

    always begin
        @(posedge conv);
        decisions = 0;
        while (conv) begin
            lead = uniform(LEAD_LEAST, LEAD_MOST);
            high = uniform(HIGH_LEAST, HIGH_MOST);
            #((uniform(BIT_SHORTEST, BIT_LONGEST) - lead - high) / 1000.0);
            comp = selected_input(phase, sel) >= dac;
            #(lead / 1000.0) ready = 1'b1;
            decisions++;
            #(high / 1000.0) ready = 1'b0;
        end
    end

    // MODEL OF THE SEQUENCE
    // START is taken on a rising edge while idle and out of reset, and the enable
    // follows on the third rising edge of CLK.
    int          model_cycle = -1;        // cycles since the enable, -1 while idle
    int          model_pending = -1;      // CLK edges since START was taken
    bit          model_done = 1'b0;
    logic [4:0]  model_code = '0;
    logic [4:0]  model_code_start = '0;
    logic [10:0] model_ds = '0;
    logic [10:0] model_dr = '0;
    int          model_sa = 0;
    int          launches = 0;
    int          enables = 0;

    always @(posedge start) begin
        if (rst_n === 1'b1 && model_cycle < 0 && model_pending < 0) begin
            model_pending    = 0;
            model_code_start = code;
        end
    end

    always @(negedge rst_n) begin
        model_cycle   = -1;
        model_pending = -1;
        model_done    = 1'b0;
        model_code    = '0;
        model_ds      = '0;
        model_dr      = '0;
    end

    // The sequencer's clock runs from the edge after a START is synchronised
    // through the edge that raises DONE, and never while idle.
    bit gated_edge_due = 1'b0;
    int gated_edges = 0;
    int gated_edges_seen = 0;

    always @(posedge dut.gated_clk) gated_edges++;

    always @(posedge clk) begin
        gated_edge_due = rst_n === 1'b1 && (model_cycle >= 0 || model_pending == LAUNCH_EDGE - 1);
        if (rst_n === 1'b1) begin
            if (model_cycle >= 0) begin
                model_cycle++;
                if (model_cycle == LAST) begin
                    model_cycle = -1;
                    model_done  = 1'b1;
                    model_ds    = 11'(pair_input[0] - pair_input[3]);
                    model_dr    = 11'(pair_input[2] - pair_input[1]);
                end
            end else if (model_pending >= 0) begin
                model_pending++;
                if (model_pending == LAUNCH_EDGE) begin
                    model_pending = -1;
                    model_cycle   = 0;
                    model_done    = 1'b0;
                    model_code    = model_code_start;
                    model_sa      = pair_input[0];
                    launches++;
                end
            end
        end
    end

    always @(posedge en) enables++;

    // CHECKS
    task automatic expect_equal(input string what, input logic [10:0] value, input logic [10:0] wanted);
        checks++;
        case_checks++;
        if (value !== wanted) begin
            failures++;
            case_failures++;
            if (reported < 40) begin
                reported++;
                $display("FAIL at %0t, %s, cycle %0d: %s reads %0d, model %0d",
                         $time, case_name, model_cycle, what, value, wanted);
            end
        end
    endtask

    function automatic bit sample_cycle(input int cycle);
        return cycle == 24 || cycle == 27 || cycle == 42 || cycle == 45;
    endfunction

    // Early in a cycle a conversion is running; late in it the code or preset stands.
    task automatic check_cycle(input bit late);
        int  cycle = model_cycle;
        bit  running = cycle >= 0;
        bit  sampling = running && sample_cycle(cycle);
        bit  presetting = late && (cycle == 24 || cycle == 42);
        int  wanted_dac = FIRST_TRIAL;

        if (presetting)
            wanted_dac = cycle == 24 ? REFERENCE_PRESET
                                     : (SENSOR_PRESET - model_sa > 1023 ? 1023 : SENSOR_PRESET - model_sa);
        else if (late && sampling)
            wanted_dac = selected_input(cycle >= PHASE_B, cycle >= MUX_REF && cycle < MUX_SENSOR);

        expect_equal("EN", en, running);
        expect_equal("PHASE", phase, running && cycle >= PHASE_B);
        expect_equal("SEL", sel, running && cycle >= MUX_REF && cycle < MUX_SENSOR);
        expect_equal("TRACK", track, running && !sampling);
        expect_equal("CONV", conv, sampling && !late);
        expect_equal("PRESET", preset, presetting);
        expect_equal("DAC", dac, wanted_dac);
        expect_equal("BUSY", busy, running);
        expect_equal("DONE", done, model_done);
        expect_equal("CODE_Q", code_q, model_code);
        expect_equal("DS", ds, model_ds);
        expect_equal("DR", dr, model_dr);
        if (!late) begin
            expect_equal("gated CLK edges", gated_edges - gated_edges_seen, gated_edge_due);
            gated_edges_seen = gated_edges;
        end
        if (late && sampling)
            expect_equal("decisions", decisions, 10);
    endtask

    always @(posedge clk) begin
        #10 check_cycle(1'b0);
        #940 check_cycle(1'b1);
    end

    task automatic check_reset_outputs();
        expect_equal("EN under reset", en, 0);
        expect_equal("PHASE under reset", phase, 0);
        expect_equal("SEL under reset", sel, 0);
        expect_equal("TRACK under reset", track, 0);
        expect_equal("CONV under reset", conv, 0);
        expect_equal("PRESET under reset", preset, 0);
        expect_equal("DAC under reset", dac, FIRST_TRIAL);
        expect_equal("BUSY under reset", busy, 0);
        expect_equal("DONE under reset", done, 0);
        expect_equal("CODE_Q under reset", code_q, 0);
        expect_equal("DS under reset", ds, 0);
        expect_equal("DR under reset", dr, 0);
    endtask

    // STIMULUS
    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic new_inputs();
        foreach (pair_input[i]) begin
            case (uniform(0, 9))
                0:       pair_input[i] = 0;
                1:       pair_input[i] = 1023;
                default: pair_input[i] = uniform(0, 1023);
            endcase
        end
    endtask

    task automatic pulse_start(input int width);
        start = 1'b1;
        fork
            #(width) start = 1'b0;
        join_none
    endtask

    // A START of random phase and width, CODE changed or floated after its edge,
    // and a wait for the end of the measurement, which must be exactly one.
    task automatic measure(input int offset, input int width);
        int launched = launches;
        int enabled = enables;

        new_inputs();
        wait (!start);
        @(posedge clk);
        #(offset);
        code = 5'(uniform(0, 31));
        #5 pulse_start(width);
        #5 code = uniform(0, 1) ? 5'bx : ~code;
        cycles(MEASUREMENT);
        #100 expect_equal("measurements", launches - launched, 1);
        expect_equal("enables", enables - enabled, 1);
    endtask

    task automatic reset_at(input int edges, input int offset);
        cycles(edges);
        #(offset) rst_n = 1'b0;
        #1 check_reset_outputs();
        cycles(uniform(1, 3));
        #(uniform(20, 930)) rst_n = 1'b1;
        cycles(3);
    endtask

    initial begin
        int launched;

        $timeformat(-9, 0, " ns", 0);

        // POWER-UP
        // RST_N falls after time 0, so that every asynchronous clear sees its edge.
        #1 rst_n = 1'b0;
        cycles(3);
        #200 check_reset_outputs();
        rst_n = 1'b1;
        cycles(5);
        end_case();

        // RANDOM INPUTS
        // DS and DR against the ideal ADC, with START of random phase and width
        begin_case("random inputs");
        repeat (60) measure(uniform(20, 900), uniform(3, 30000));
        end_case();

        // SHORT START PULSES
        // A pulse of a few ns at any phase of CLK, right up to its rising edge
        begin_case("short START pulses");
        for (int width = 2; width <= 10; width += 4)
            for (int offset = 10; offset < 1000; offset += 196)
                measure(offset, width);
        measure(993, 2);
        end_case();

        // START HELD HIGH
        begin_case("START held high");
        launched = launches;
        wait (!start);
        @(posedge clk);
        #300 start = 1'b1;
        cycles(4 * MEASUREMENT);
        start = 1'b0;
        cycles(2);
        expect_equal("measurements with START held high", launches - launched, 1);
        end_case();

        // START WHILE BUSY
        // A pulse in every cycle of a measurement is ignored, the last one 10 ns
        // before the edge that raises DONE. CODE changes before each such pulse.
        begin_case("START while BUSY");
        for (int edges = 1; edges < MEASUREMENT; edges++) begin
            launched = launches;
            new_inputs();
            @(posedge clk);
            #300 pulse_start(uniform(3, 400));
            cycles(edges);
            code = ~code;
            #(edges == MEASUREMENT - 1 ? 990 : uniform(20, 990)) pulse_start(uniform(3, 200));
            @(posedge done);
            cycles(4);
            expect_equal("measurements with START while BUSY", launches - launched, 1);
        end
        end_case();

        // BACK-TO-BACK MEASUREMENTS
        // The next START a few ns after the edge that raises DONE
        begin_case("back-to-back");
        launched = launches;
        new_inputs();
        wait (!start);
        @(posedge clk);
        #300 pulse_start(50);
        repeat (8) begin
            @(posedge done);
            new_inputs();
            #(uniform(2, 400)) pulse_start(uniform(3, 100));
        end
        @(posedge done);
        cycles(4);
        expect_equal("measurements back to back", launches - launched, 9);
        end_case();

        // RST_N IN EVERY CYCLE
        // Reset from the edge of START to the cycle after DONE, at a random phase of
        // each cycle, and at fixed phases in the conversions and presets
        begin_case("RST_N in every cycle");
        for (int edges = 0; edges <= MEASUREMENT; edges++) begin
            new_inputs();
            @(posedge clk);
            #300 pulse_start(100);
            reset_at(edges, edges == 0 ? uniform(2, 650) : uniform(20, 930));
            cycles(MEASUREMENT);
            expect_equal("BUSY after a reset", busy, 0);
        end
        for (int index = 0; index < 4; index++) begin
            int cycle = index == 0 ? 24 : index == 1 ? 27 : index == 2 ? 42 : 45;
            for (int offset = 100; offset <= 930; offset += 830) begin
                new_inputs();
                @(posedge clk);
                #300 pulse_start(100);
                reset_at(LAUNCH_EDGE + cycle, offset);
                cycles(MEASUREMENT);
            end
        end
        measure(300, 100);
        end_case();

        // START SOON AFTER RST_N
        // A START that follows the release of RST_N within the two cycles of the
        // reset synchroniser is taken.
        begin_case("START after RST_N");
        for (int delay = 2; delay <= 2000; delay += 222) begin
            launched = launches;
            new_inputs();
            @(posedge clk);
            #(uniform(20, 600)) rst_n = 1'b0;
            cycles(2);
            #(uniform(20, 600)) rst_n = 1'b1;
            #(delay) pulse_start(uniform(3, 100));
            cycles(MEASUREMENT + 1);
            expect_equal("measurements after the release", launches - launched, 1);
        end
        end_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #50ms;
        $fatal(1, "logic bench: no end after 50 ms");
    end

endmodule
