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
    output logic       swap,
    output logic       done
);

    // ---- schedule, in cycles after the reset synchroniser ------------------

    // Each search strobes every third step and samples one step later, so a
    // trial bit settles for two cycles and is strobed in the third. The last
    // sample of the first search starts the second.
    localparam logic [5:0] FIRST_STROBE  = 6'd6;
    localparam logic [5:0] SECOND_STROBE = FIRST_STROBE + 6'd16;
    localparam logic [5:0] SECOND_TRIAL  = FIRST_STROBE + 6'd13;
    localparam logic [5:0] FINISH        = SECOND_STROBE + 6'd13;

    // ---- reset synchroniser ------------------------------------------------

    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // ---- search ------------------------------------------------------------

    logic [5:0] step;
    logic [4:0] trial;
    logic [4:0] first_code;
    logic [4:0] kept;
    logic       strobe_step;
    logic       sample_step;
    logic       below_target;

    logic [4:0] code_state;
    logic       cmp_clk_state;
    logic       cal_en_state;
    logic       swap_state;
    logic       done_state;

    function automatic logic on_beat(input logic [5:0] at, input logic [5:0] start);
        return at >= start && at <= start + 6'd12 && (at - start) % 6'd3 == 6'd0;
    endfunction

    assign strobe_step = on_beat(step, FIRST_STROBE) || on_beat(step, SECOND_STROBE);
    assign sample_step = on_beat(step, FIRST_STROBE + 6'd1) || on_beat(step, SECOND_STROBE + 6'd1);

    // The second search runs with the step reversed and the target taps
    // exchanged, so the comparator's sense is inverted there.
    assign below_target = swap_state ? !cmp : cmp;
    assign kept         = below_target ? code_state : code_state & ~trial;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            step          <= 6'd0;
            trial         <= 5'b10000;
            code_state    <= 5'd0;
            first_code    <= 5'd0;
            cmp_clk_state <= 1'b0;
            cal_en_state  <= 1'b0;
            swap_state    <= 1'b0;
            done_state    <= 1'b0;
        end else if (!done_state) begin
            step          <= step + 6'd1;
            cmp_clk_state <= strobe_step;

            if (step == 6'd0) begin
                cal_en_state <= 1'b1;
                code_state   <= 5'b10000;
            end

            // a kept bit means the replica gain is still below target
            if (sample_step) begin
                code_state <= kept | (trial >> 1);
                trial      <= trial >> 1;
            end

            if (step == SECOND_TRIAL) begin
                first_code <= kept;
                code_state <= 5'b10000;
                trial      <= 5'b10000;
                swap_state <= 1'b1;
            end

            // mean of the two searches, rounded half up
            if (step == FINISH) begin
                code_state   <= 5'(({1'b0, first_code} + {1'b0, kept} + 6'd1) >> 1);
                cal_en_state <= 1'b0;
                swap_state   <= 1'b0;
                done_state   <= 1'b1;
            end
        end

    // ---- outputs -----------------------------------------------------------

    // Icarus sees no negedge of a reset that is low from time 0, so the
    // registers stay unknown until the first clock edge. Gating each output
    // with rst_n holds it low from the start. Once reset, the registers are
    // low while rst_n is low and until the synchroniser releases them, so the
    // gate changes no value after the first clock edge.
    assign code    = code_state    & {5{rst_n}};
    assign cmp_clk = cmp_clk_state & rst_n;
    assign cal_en  = cal_en_state  & rst_n;
    assign swap    = swap_state    & rst_n;
    assign done    = done_state    & rst_n;

endmodule
