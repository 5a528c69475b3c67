// ----------------------------------------------------------------------------
// sar.sv              Bias calibration successive-approximation register
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cmp_clk,
    output logic       cal_en,
    output logic       done
);

    // ---- schedule, in cycles after the reset synchroniser ------------------

    localparam logic [4:0] FIRST_TRIAL  = 5'd5;
    localparam logic [4:0] FIRST_STROBE = 5'd8;
    localparam logic [4:0] LAST_SAMPLE  = 5'd25;
    localparam logic [4:0] FINISH       = 5'd26;

    // ---- reset synchroniser ------------------------------------------------

    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // ---- search ------------------------------------------------------------

    logic [4:0] step;
    logic [4:0] trial;
    logic       strobe_step;
    logic       sample_step;

    // Strobe on steps 8, 12 .. 24 and sample one step later, so every trial
    // bit gets three settling cycles and one strobe cycle.
    assign strobe_step = step >= FIRST_STROBE && step < FINISH && step[1:0] == 2'd0;
    assign sample_step = step >  FIRST_STROBE && step <= LAST_SAMPLE && step[1:0] == 2'd1;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            step    <= 5'd0;
            trial   <= 5'b10000;
            code    <= 5'd0;
            cmp_clk <= 1'b0;
            cal_en  <= 1'b0;
            done    <= 1'b0;
        end else if (!done) begin
            step    <= step + 5'd1;
            cmp_clk <= strobe_step;

            if (step == 5'd0)
                cal_en <= 1'b1;

            if (step == FIRST_TRIAL)
                code <= trial;

            // cmp high means the replica gain is still below target, so the
            // trial bit stays and the next one is tried beside it
            if (sample_step) begin
                code  <= (cmp ? code : code & ~trial) | (trial >> 1);
                trial <= trial >> 1;
            end

            if (step == FINISH) begin
                cal_en <= 1'b0;
                done   <= 1'b1;
            end
        end

endmodule
