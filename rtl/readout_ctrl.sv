// Measurement sequencer and asynchronous SAR register of the readout macro.
`timescale 1ns / 1ps

module readout_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  code,
    input  logic        comp,      // input above the trial level
    input  logic        ready,     // comparator has decided
    output logic        en,        // reference, idac and comparator on
    output logic        phase,     // 0: current into FS, 1: into FR
    output logic        sel,       // 0: sensor pair, 1: reference pair
    output logic        track,
    output logic        conv,
    output logic        preset,    // top plates to their preset levels
    output logic [9:0]  dac,
    output logic [4:0]  code_q,
    output logic [10:0] ds,
    output logic [10:0] dr,
    output logic        done,
    output logic        busy
);

    // SCHEDULE, IN CYCLES OF CLK FROM ENABLE
    localparam int SAMPLE_SA   = 24;
    localparam int MUX_REF     = 25;
    localparam int SAMPLE_RA   = 27;
    localparam int TRACK_REF   = 28;
    localparam int PHASE_B     = 29;
    localparam int SAMPLE_RB   = 42;   // 24 + 45 = 27 + 42, drift cancels
    localparam int MUX_SENSOR  = 43;
    localparam int SAMPLE_SB   = 45;
    localparam int LAST        = 46;

    localparam logic [9:0] FIRST_TRIAL = 10'b10_0000_0000;

    // ARRAY PRESETS
    // Before each change of pair the arrays are charged from the references to the
    // code that the new pair is expected to read, so they draw little charge from
    // the sense pins. The top plates sit at VREFP or VREFN, 0.3 V from the DAC
    // mid-level, which shifts the preset code by PRESET_OFFSET against the code read.
    localparam int PRESET_OFFSET    = 536;
    localparam int REFERENCE_TARGET = 85;    // RA at 83% of full scale, the trimmed middle

    logic [1:0] reset_sync;
    logic       reset_n;       // asserted with RST_N, released on CLK
    logic       start_flag;
    logic       start_clear_n;
    logic [4:0] code_start;
    logic [1:0] start_sync;
    logic       clock_enable;
    logic       clock_enable_latched;
    logic       gated_clk;

    logic [5:0] cycle;
    logic       conv_request;
    logic [9:0] code_sa;
    logic [9:0] code_ra;
    logic [9:0] code_rb;

    logic [9:0] trial;
    logic [9:0] sar;
    logic       converted;
    logic       preset_armed;
    logic [9:0] preset_code;
    logic [11:0] sensor_preset;

    logic [5:0] cycle_next;
    logic       launch;

    logic       ready_delayed;
    logic       sar_clock;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // START CAPTURE
    // START clocks its own flag, so a pulse shorter than a CLK period is kept. The
    // flag is held clear under reset and while BUSY, which drops an edge that
    // comes during a measurement.
    assign start_clear_n = rst_n && !busy;

    always_ff @(posedge start or negedge start_clear_n) begin
        if (!start_clear_n)
            start_flag <= 1'b0;
        else
            start_flag <= 1'b1;
    end

    // CODE is held from the edge that sets the flag until the sequencer has taken
    // it, so a second edge before the launch cannot change it under the launch.
    always_ff @(posedge start) begin
        if (!start_flag)
            code_start <= code;
    end

    // START SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= '0;
        else
            start_sync <= {start_sync[0], start_flag};
    end

    // CLOCK GATE
    // The enable is latched while CLK is low, so the gated clock cannot glitch.
    // Only the synchronisers and this latch see CLK while idle.
    assign clock_enable = start_sync[1] || busy;

    always_latch begin
        if (!clk)
            clock_enable_latched = clock_enable;
    end

    assign gated_clk = clk && clock_enable_latched;

    assign cycle_next = cycle + 6'd1;
    assign launch     = start_sync[1] && !busy;

    // SB reads the complement of SA about mid-scale
    assign sensor_preset = 12'(1024 + PRESET_OFFSET) - {2'b00, code_sa};

    // SEQUENCER
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            busy         <= 1'b0;
            done         <= 1'b0;
            cycle        <= '0;
            en           <= 1'b0;
            phase        <= 1'b0;
            sel          <= 1'b0;
            track        <= 1'b0;
            conv_request <= 1'b0;
            preset_armed <= 1'b0;
            preset_code  <= '0;
            code_q       <= '0;
            code_sa      <= '0;
            code_ra      <= '0;
            code_rb      <= '0;
            ds           <= '0;
            dr           <= '0;
        end else if (launch) begin
            busy   <= 1'b1;
            done   <= 1'b0;
            cycle  <= '0;
            en     <= 1'b1;
            phase  <= 1'b0;
            sel    <= 1'b0;
            track  <= 1'b1;
            code_q <= code_start;
        end else if (busy) begin
            cycle <= cycle_next;

            case (int'(cycle_next))
                SAMPLE_SA: begin
                    track        <= 1'b0;
                    conv_request <= 1'b1;
                    preset_armed <= 1'b1;
                    preset_code  <= 10'(REFERENCE_TARGET + PRESET_OFFSET);
                end

                SAMPLE_RB: begin
                    track        <= 1'b0;
                    conv_request <= 1'b1;
                    preset_armed <= 1'b1;
                    preset_code  <= sensor_preset[11:10] != 2'b00 ? 10'h3ff : sensor_preset[9:0];
                end

                SAMPLE_RA, SAMPLE_SB: begin
                    track        <= 1'b0;
                    conv_request <= 1'b1;
                end

                MUX_REF: begin
                    code_sa      <= sar;
                    conv_request <= 1'b0;
                    preset_armed <= 1'b0;
                    sel          <= 1'b1;
                    track        <= 1'b1;
                end

                TRACK_REF: begin
                    code_ra      <= sar;
                    conv_request <= 1'b0;
                    track        <= 1'b1;
                end

                PHASE_B: phase <= 1'b1;

                MUX_SENSOR: begin
                    code_rb      <= sar;
                    conv_request <= 1'b0;
                    preset_armed <= 1'b0;
                    sel          <= 1'b0;
                    track        <= 1'b1;
                end

                LAST: begin
                    ds           <= {1'b0, code_sa} - {1'b0, sar};
                    dr           <= {1'b0, code_rb} - {1'b0, code_ra};
                    conv_request <= 1'b0;
                    en           <= 1'b0;
                    phase        <= 1'b0;
                    busy         <= 1'b0;
                    done         <= 1'b1;
                end

                default: ;
            endcase
        end
    end

    // SAR CLOCK
    // COMP leads READY by less than the register's input path takes, so the
    // register is clocked from READY through two of the kit's delay cells. They
    // are kept through the flow, which would otherwise remove them as buffers.
    (* keep *) sg13g2_dlygate4sd3_1 sar_clock_delay1 (.A(ready), .X(ready_delayed));
    (* keep *) sg13g2_dlygate4sd3_1 sar_clock_delay2 (.A(ready_delayed), .X(sar_clock));

    // SAR REGISTER
    // Held at its first trial while no conversion is requested, so the sequencer
    // reads a settled code one cycle after each sample.
    always_ff @(posedge sar_clock or negedge conv_request) begin
        if (!conv_request) begin
            sar       <= FIRST_TRIAL;
            trial     <= FIRST_TRIAL;
            converted <= 1'b0;
        end else if (!converted) begin
            sar       <= (sar & ~trial) | (comp ? trial : '0) | (trial >> 1);
            trial     <= trial >> 1;
            converted <= trial[0];
        end
    end

    assign conv = conv_request && !converted;

    // PRESET
    // Between the last decision and the clock edge that changes the pair.
    assign preset = preset_armed && converted;
    assign dac    = preset ? preset_code : sar;

endmodule
