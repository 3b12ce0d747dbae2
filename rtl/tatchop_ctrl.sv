// ----------------------------------------------------------------------------
// tatchop_ctrl.sv     Chopper clocks, wake-up, RC calibration and code
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tatchop_ctrl #(
    parameter int WAKE_CYCLES   = 80,
    parameter int CAL_START     = 40,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic       clkd,
    input  logic       pd,
    input  logic [2:0] d,
    input  logic       dcal,
    output logic       pda,
    output logic       run,
    output logic       chop_a,
    output logic       chop_b,
    output logic       chop_c,
    output logic [1:0] code,
    output logic       ready,
    output logic       cal_en,
    output logic       cal_reset,
    output logic       cal_charge,
    output logic       cal_strobe,
    output logic [3:0] trim
);

    typedef enum logic [1:0] {
        SLEEP = 2'b00,
        WAKE  = 2'b01,
        RUN   = 2'b10
    } state_t;

    localparam int COUNT_BITS  = $clog2(WAKE_CYCLES);
    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);
    localparam int SLOT        = 8;

    state_t                state;
    logic                  pd_meta;
    logic [COUNT_BITS-1:0] wake_count;
    logic [1:0]            phase;
    logic [SETTLE_BITS-1:0] settle;

    // Every register runs on the falling edge of clk, half a period away from
    // the DAC update, and pd sets or clears all of them at once.

    // pd synchroniser and pda
    always_ff @(negedge clkd or posedge pd) begin
        if (pd) begin
            pd_meta <= 1'b1;
            pda     <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pda     <= pd_meta;
        end
    end

    // state and wake count
    always_ff @(negedge clkd or posedge pd) begin
        if (pd) begin
            state      <= SLEEP;
            wake_count <= '0;
        end else begin
            case (state)
                SLEEP: begin
                    wake_count <= '0;
                    if (!pda)
                        state <= WAKE;
                end
                WAKE: begin
                    wake_count <= wake_count + 1'b1;
                    if (wake_count == COUNT_BITS'(WAKE_CYCLES - 1))
                        state <= RUN;
                end
                RUN:
                    state <= RUN;
                default:
                    state <= SLEEP;
            endcase
        end
    end

    // calibration slot decode
    // Each trim bit, most significant first, gets eight periods: reset for
    // two, charge for exactly four, hold for one and strobe for one.
    logic       slot_on;
    logic [2:0] slot_step;
    logic [1:0] slot_bit;
    logic [1:0] strobe_bit;
    int         slot_offset;

    always_comb begin
        slot_offset = int'(wake_count) - CAL_START;
        slot_on     = (state == WAKE) && slot_offset >= 0 && slot_offset < 4 * SLOT;
        slot_step   = 3'(slot_offset % SLOT);
        slot_bit    = 2'(3 - slot_offset / SLOT);
    end

    // RC calibration
    // The bit under test is set as its slot opens and cleared at the end of
    // its strobe when dcal says the replica is no longer below target, so the
    // search ends on the largest code whose RC product is below target.
    always_ff @(negedge clkd or posedge pd) begin
        if (pd) begin
            cal_en     <= 1'b0;
            cal_reset  <= 1'b0;
            cal_charge <= 1'b0;
            cal_strobe <= 1'b0;
            strobe_bit <= 2'd0;
            trim       <= 4'd0;
        end else begin
            cal_en     <= (state == WAKE) && slot_offset < 4 * SLOT;
            cal_reset  <= slot_on && slot_step < 3'd2;
            cal_charge <= slot_on && slot_step >= 3'd2 && slot_step < 3'd6;
            cal_strobe <= slot_on && slot_step == 3'd7;
            strobe_bit <= slot_bit;
            if (cal_strobe && !dcal)
                trim[strobe_bit] <= 1'b0;
            if (slot_on && slot_step == 3'd0)
                trim[slot_bit] <= 1'b1;
        end
    end

    // chopping sequence
    // Period n after run rises holds exactly one edge: A when n is even,
    // B when n mod 4 = 1, C when n mod 4 = 3.
    always_ff @(negedge clkd or posedge pd) begin
        if (pd) begin
            run    <= 1'b0;
            phase  <= 2'b00;
            chop_a <= 1'b0;
            chop_b <= 1'b0;
            chop_c <= 1'b0;
        end else begin
            run <= (state == RUN);
            if (run) begin
                phase <= phase + 2'd1;
                case (phase)
                    2'd1:    chop_b <= ~chop_b;
                    2'd3:    chop_c <= ~chop_c;
                    default: chop_a <= ~chop_a;
                endcase
            end
        end
    end

    // output code
    // The first decision is retimed one rising edge after run. ready waits
    // SETTLE_CYCLES periods more, because the first codes carry the kick of
    // the integrators' released resets.
    always_ff @(negedge clkd or posedge pd) begin
        if (pd) begin
            code   <= 2'b00;
            ready  <= 1'b0;
            settle <= '0;
        end else if (run) begin
            code <= 2'(d[0]) + 2'(d[1]) + 2'(d[2]);
            if (settle == SETTLE_BITS'(SETTLE_CYCLES))
                ready <= 1'b1;
            else
                settle <= settle + 1'b1;
        end
    end

endmodule
