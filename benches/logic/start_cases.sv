// START, reset and preset cases of readout_ctrl, self-checking, with a stand-in comparator.
`timescale 1ns / 1ps

module start_cases;

    localparam int MEASUREMENT_CYCLES = 46;
    localparam int START_LATENCY = 3;     // CLK edges from START to the enable

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [4:0]  code = 5'd16;
    logic        comp = 1'b0;
    logic        ready = 1'b0;
    logic        en, phase, sel, track, conv, preset, done, busy;
    logic [9:0]  dac;
    logic [4:0]  code_q;
    logic [10:0] ds, dr;

    int failures = 0;
    int enables = 0;
    int dones = 0;
    int presets = 0;
    int overlaps = 0;
    int level = 700;

    readout_ctrl dut (.*);

    always #500 clk = ~clk;

    // STAND-IN COMPARATOR
    // Decides a fixed input of LEVEL LSB: a ready pulse every 40 ns while a
    // conversion runs.
    always begin
        @(posedge conv);
        while (conv) begin
            #20 comp = (dac <= level);
            #1 ready = 1'b1;
            #19 ready = 1'b0;
        end
    end

    always @(posedge en) enables++;
    always @(posedge done) dones++;
    always @(posedge preset) presets++;
    always @(posedge clk) if (preset && track) overlaps++;
    always @(posedge track) if (preset) overlaps++;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // RESET
        cycles(3);
        check(!en && !busy && !done && !phase, "outputs idle in reset");
        #200 rst_n = 1'b1;

        // START HELD HIGH ACROSS DONE
        cycles(2);
        #100 start = 1'b1;
        cycles(3 * MEASUREMENT_CYCLES);
        check(enables == 1, $sformatf("START held high gave %0d measurements", enables));
        check(dones == 1 && done, "DONE holds after one measurement");
        check(dut.code_sa == 10'd700 && dut.code_rb == 10'd700, "SAR code of a fixed input");
        check(ds == 11'd0 && dr == 11'd0, $sformatf("DS %0d and DR %0d of a fixed input", ds, dr));
        #100 start = 1'b0;
        cycles(2);

        // START PULSE WHILE BUSY
        #100 start = 1'b1;
        cycles(2);
        #100 start = 1'b0;
        cycles(10);
        check(busy && !done, "second measurement running, DONE cleared");
        #100 start = 1'b1;
        cycles(1);
        #100 start = 1'b0;
        cycles(MEASUREMENT_CYCLES - 10 + START_LATENCY - 1);
        check(!busy && done, "pulse while BUSY neither restarted nor stretched the measurement");
        check(enables == 2, $sformatf("%0d measurements after a pulse while BUSY", enables));
        cycles(MEASUREMENT_CYCLES);
        check(enables == 2 && done, "no measurement from a pulse while BUSY");

        // PRESETS
        // Two a measurement; the SB preset is the complement of SA about mid-scale, clipped.
        check(presets == 4, $sformatf("%0d presets in two measurements", presets));
        level = 500;
        #100 start = 1'b1;
        cycles(2);
        #100 start = 1'b0;
        wait (preset);
        #1 check(dac == 10'(85 + 536), $sformatf("RA preset code %0d", dac));
        wait (!preset);
        wait (preset);
        #1 check(dut.code_sa == 10'd500 && dac == 10'd1023,
              $sformatf("SB preset code %0d after SA %0d", dac, dut.code_sa));
        cycles(MEASUREMENT_CYCLES);
        level = 700;

        // RESET DURING A PRESET
        #100 start = 1'b1;
        cycles(2);
        #100 start = 1'b0;
        wait (preset);
        #10 rst_n = 1'b0;
        #1 check(!preset && !en && !busy, "RST_N low ends a preset at once");
        cycles(3);
        #200 rst_n = 1'b1;
        cycles(2);

        // RESET WHILE BUSY
        #100 start = 1'b1;
        cycles(2);
        #100 start = 1'b0;
        cycles(30 + START_LATENCY - 1);
        check(busy && en && phase, "reset case reaches phase B");
        #100 rst_n = 1'b0;
        #10 check(!en && !busy && !done && !phase, "RST_N low stops at once");
        cycles(3);
        #200 rst_n = 1'b1;
        cycles(2 * MEASUREMENT_CYCLES);
        check(!en && !busy && !done, "idle and no DONE after reset while BUSY");
        check(enables == 5 && dones == 3, $sformatf("%0d enables and %0d DONE pulses", enables, dones));
        check(overlaps == 0, $sformatf("PRESET and TRACK high together %0d times", overlaps));

        $display("start_case_failures = %0d", failures);
        $finish;
    end

endmodule
