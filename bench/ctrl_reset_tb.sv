// ----------------------------------------------------------------------------
// ctrl_reset_tb.sv     Controller reset test, counts unknown outputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD = 31.25;

    logic       clkd = 1'b0;
    logic       pd;
    logic [2:0] d = 3'bxxx;
    logic       dcal = 1'bx;
    logic       pda, run, chop_a, chop_b, chop_c, ready;
    logic       cal_en, cal_reset, cal_charge, cal_strobe;
    logic [1:0] code;
    logic [3:0] trim;

    int unknown = 0;
    int checks  = 0;

    tatchop_ctrl dut (.*);

    always #(PERIOD / 2) clkd = ~clkd;

    task automatic check(string when);
        logic [15:0] outputs;
        outputs = {pda, run, chop_a, chop_b, chop_c, code, ready,
                   cal_en, cal_reset, cal_charge, cal_strobe, trim};
        checks++;
        for (int i = 0; i < 16; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                $display("unknown output bit %0d %s at %0t", i, when, $time);
            end
    endtask

    initial begin
        // Supply ramp with pd high: inputs unknown, pd asserted from time zero.
        pd = 1'b1;
        #(3 * PERIOD) check("in power-down");

        // Wake, calibrate and run with known decisions.
        @(posedge clkd) pd = 1'b0;
        repeat (200) begin
            @(negedge clkd) begin
                d    = 3'($urandom_range(0, 7));
                dcal = 1'($urandom_range(0, 1));
            end
            #5 check("while waking or running");
        end

        // pd during RUN resets at once, without a clock edge.
        #3 pd = 1'b1;
        #1 check("just after pd rose");
        if (ready !== 1'b0 || pda !== 1'b1) begin
            unknown++;
            $display("ready or pda did not follow pd at %0t", $time);
        end

        $display("unknown_outputs = %0d", unknown);
        $display("checked_samples = %0d", checks);
        $display("reset test done");
        $finish;
    end

endmodule
