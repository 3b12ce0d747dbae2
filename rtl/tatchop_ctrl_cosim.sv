// ----------------------------------------------------------------------------
// tatchop_ctrl_cosim.sv     Vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tatchop_ctrl_cosim (
    input  logic [5:0]  inputs,
    output logic [16:0] outputs
);

    // inputs  = {pd, clkd, dcal, d[2], d[1], d[0]}
    // outputs = {pda, run, chop_a, chop_b, chop_c, code[1], code[0], ready,
    //            cal_en, cal_reset, cal_charge, cal_strobe, trim[3:0], 1}
    // The last output bit is a constant 1, so a reversed vector shows at once.

    logic       pda, run, chop_a, chop_b, chop_c, ready;
    logic       cal_en, cal_reset, cal_charge, cal_strobe;
    logic [1:0] code;
    logic [3:0] trim;
    logic [5:0] held = 6'bxxxxxx;

    // input hold
    // adc_bridge reports X between its thresholds, and Icarus takes 1 to X
    // and X to 0 as two falling edges. Each bit keeps its last known level.
    // The bits start unknown, so pd held high from time zero still arrives
    // as a rising edge and resets the controller.
    always @(inputs)
        for (int i = 0; i < 6; i++)
            if (inputs[i] === 1'b0 || inputs[i] === 1'b1)
                held[i] = inputs[i];

    tatchop_ctrl ctrl (
        .clkd       (held[4]),
        .pd         (held[5]),
        .dcal       (held[3]),
        .d          (held[2:0]),
        .pda        (pda),
        .run        (run),
        .chop_a     (chop_a),
        .chop_b     (chop_b),
        .chop_c     (chop_c),
        .code       (code),
        .ready      (ready),
        .cal_en     (cal_en),
        .cal_reset  (cal_reset),
        .cal_charge (cal_charge),
        .cal_strobe (cal_strobe),
        .trim       (trim)
    );

    assign outputs = {pda, run, chop_a, chop_b, chop_c, code, ready,
                      cal_en, cal_reset, cal_charge, cal_strobe, trim, 1'b1};

endmodule
