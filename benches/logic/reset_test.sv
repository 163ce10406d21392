`timescale 1ns / 1ps

module reset_test;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic [4:0]  code = 5'bx;
    logic        comp = 1'bx;
    logic        ready = 1'bx;
    logic        en, phase, sel, track, conv, preset, done, busy;
    logic [9:0]  dac;
    logic [4:0]  code_q;
    logic [10:0] ds, dr;

    readout_ctrl dut (.*);

    bit clock_running = 1'b0;

    always begin
        wait (clock_running);
        #500 clk = 1'b0;
        #500 clk = 1'b1;
    end

    // COMPARATOR
    // Decisions of alternating sign while a conversion runs
    always begin
        @(posedge conv);
        while (conv) begin
            #30 comp = (comp === 1'b1) ? 1'b0 : 1'b1;
            #1 ready = 1'b1;
            #5 ready = 1'b0;
        end
    end

    // UNKNOWN OUTPUTS
    int samples = 0;
    int unknowns = 0;

    task automatic sample_outputs(input string when);
        logic [44:0] outputs = {en, phase, sel, track, conv, preset, dac, code_q, ds, dr, done, busy};
        int count = 0;

        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        samples++;
        unknowns += count;
        if (count > 0)
            $display("FAIL at %0t, %s: %0d output bits unknown (%b)", $time, when, count, outputs);
    endtask

    task automatic cycles_sampled(input int count, input string when);
        repeat (count) begin
            @(posedge clk);
            #10 sample_outputs(when);
            #480 sample_outputs(when);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // POWER-UP
        // Every input unknown, CLK not running, then RST_N asserted on its own
        #100 rst_n = 1'b0;
        #5 sample_outputs("reset with every other input unknown and no CLK");

        // CLK RUNNING UNDER RESET
        clock_running = 1'b1;
        cycles_sampled(4, "reset with CLK running");

        // RELEASE
        // START is driven low before the release, CODE, COMP and READY stay unknown.
        start = 1'b0;
        @(negedge clk);
        #100 rst_n = 1'b1;
        cycles_sampled(6, "idle after the release");

        // RESET IN A CONVERSION
        // The inputs drop to unknown with RST_N, as a host's would in a reset.
        code = 5'd16;
        #100 start = 1'b1;
        #200 start = 1'b0;
        repeat (3 + 24) @(posedge clk);
        #200;
        code = 5'bx;
        start = 1'bx;
        comp = 1'bx;
        ready = 1'bx;
        rst_n = 1'b0;
        #1 sample_outputs("reset during a conversion");
        cycles_sampled(3, "reset after a conversion");

        // RESET IN PHASE B
        start = 1'b0;
        comp = 1'b0;
        ready = 1'b0;
        @(negedge clk);
        #100 rst_n = 1'b1;
        cycles_sampled(3, "idle after the second release");
        code = 5'd9;
        #100 start = 1'b1;
        #200 start = 1'b0;
        repeat (3 + 35) @(posedge clk);
        #400;
        code = 5'bx;
        start = 1'bx;
        comp = 1'bx;
        ready = 1'bx;
        rst_n = 1'b0;
        #1 sample_outputs("reset in phase B");
        cycles_sampled(3, "reset after phase B");
        start = 1'b0;
        @(negedge clk);
        #100 rst_n = 1'b1;
        cycles_sampled(6, "idle after the third release");

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // WATCHDOG
    initial begin
        #1ms;
        $fatal(1, "reset test: no end after 1 ms");
    end

endmodule
