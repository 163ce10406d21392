// Co-simulation shell of readout_ctrl for ngspice d_cosim, with vectors of at most 32 bits.
`timescale 1ns / 1ps

module readout_ctrl_cosim (
    input  logic [9:0]  inputs,     // ready comp code[4:0] start rst_n clk
    output logic [20:0] control_n,  // complemented, restored by the inverters of the view
    output logic [23:0] result_n
);

    logic        en, phase, sel, track, conv, preset, done, busy;
    logic [9:0]  dac;
    logic [4:0]  code_q;
    logic [10:0] ds, dr;

    readout_ctrl logic_core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .start  (inputs[2]),
        .code   (inputs[7:3]),
        .comp   (inputs[8]),
        .ready  (inputs[9]),
        .en     (en),
        .phase  (phase),
        .sel    (sel),
        .track  (track),
        .conv   (conv),
        .preset (preset),
        .dac    (dac),
        .code_q (code_q),
        .ds     (ds),
        .dr     (dr),
        .done   (done),
        .busy   (busy)
    );

    assign control_n = ~{preset, code_q, dac, conv, track, sel, phase, en};
    assign result_n  = ~{busy, done, dr, ds};

    // ROUTED NETLIST
`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, logic_core);
`endif

endmodule
