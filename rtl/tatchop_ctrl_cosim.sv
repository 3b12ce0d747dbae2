// ----------------------------------------------------------------------------
// tatchop_ctrl_cosim.sv     Vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tatchop_ctrl_cosim (
    input  logic [4:0] inputs,
    output logic [8:0] outputs
);

    // inputs  = {pd, clkd, d[2], d[1], d[0]}
    // outputs = {pda, run, chop_a, chop_b, chop_c, code[1], code[0], ready, 1}
    // The last output bit is a constant 1, so a reversed vector shows at once.

    logic       pda, run, chop_a, chop_b, chop_c, ready;
    logic [1:0] code;
    logic [4:0] held = 5'bxxxxx;

    // input hold
    // adc_bridge reports X between its thresholds, and Icarus takes 1 to X
    // and X to 0 as two falling edges. Each bit keeps its last known level.
    // The bits start unknown, so pd held high from time zero still arrives
    // as a rising edge and resets the controller.
    always @(inputs)
        for (int i = 0; i < 5; i++)
            if (inputs[i] === 1'b0 || inputs[i] === 1'b1)
                held[i] = inputs[i];

    tatchop_ctrl ctrl (
        .clkd   (held[3]),
        .pd     (held[4]),
        .d      (held[2:0]),
        .pda    (pda),
        .run    (run),
        .chop_a (chop_a),
        .chop_b (chop_b),
        .chop_c (chop_c),
        .code   (code),
        .ready  (ready)
    );

    assign outputs = {pda, run, chop_a, chop_b, chop_c, code, ready, 1'b1};

endmodule
