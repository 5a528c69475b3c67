// ----------------------------------------------------------------------------
// sar_tb.sv           Self-checking SAR bench around the model's comparator
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sar_tb;

    // ---- timing (ns) and plan -------------------------------------------------

    localparam real PERIOD_NS     = 50.0;     // 20 MHz calibration clock
    localparam real RESPONSE_NS   = 0.1;      // outputs read this long after an edge
    localparam real RELEASE_NS    = 5.0;      // rst_n released after a falling edge
    localparam int  RESET_CYCLES  = 3;
    localparam int  RUN_CYCLES    = 45;
    localparam int  DONE_LIMIT    = 40;
    localparam int  SEARCH_BITS   = 5;
    localparam int  STROBES       = 2 * SEARCH_BITS;
    localparam int  CODES         = 32;
    localparam int  OFFSET_COUNT  = 5;
    localparam real OFFSET_STEP_V = 3.0e-3;
    localparam int  OUTPUT_COUNT  = 5;
    localparam int  CUT_COUNT     = 4;
    localparam int  CUT_TARGET    = 21;
    localparam int  MODE_TOGGLES  = 4;        // gain_lo changes after done
    localparam int  MODE_CYCLES   = 5;        // cycles between changes
    localparam int  MODE_CHECKS   = 3;
    localparam real MODE_STEP_DB  = 10.0;     // low-gain step and its margin
    localparam real MODE_SPAN_DB  = 2.0;

    // Input offsets of -6, -3, 0, 3 and 6 mV.
    function automatic real offset_v(input int index);
        return OFFSET_STEP_V * (index - (OFFSET_COUNT - 1) / 2);
    endfunction

    // Resets in the middle of a search, in cycles after release: in the wait
    // for the mirror, in the first search, on the swap, in the second search.
    function automatic int cut_cycles(input int index);
        case (index)
            0:       return 4;
            1:       return 14;
            2:       return 22;
            default: return 31;
        endcase
    endfunction

    // Checks of one reset assertion and hold, and of one search after it.
    localparam int  RESET_CHECKS  = 2;
    localparam int  SEARCH_CHECKS = 6;

    // ---- design and comparator ------------------------------------------------

    // rst_n is low from time 0 with no edge, as at power-up.
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       cmp_clk;
    logic       cal_en;
    logic       swap;
    logic       done;

    sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .code    (code),
        .cmp_clk (cmp_clk),
        .cal_en  (cal_en),
        .swap    (swap),
        .done    (done)
    );

    ormeta_comparator_model comparator (
        .cmp_clk (cmp_clk),
        .code    (code),
        .swap    (swap),
        .cmp     (cmp)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // The IP's gain_lo pin reaches only the core, so the SAR never sees it.
    logic gain_lo = 1'b0;

    // ---- counters -------------------------------------------------------------

    int checks_run      = 0;
    int checks_failed   = 0;
    int outputs_read    = 0;
    int outputs_unknown = 0;

    function automatic void check(input logic passed, input string what);
        checks_run++;
        if (passed !== 1'b1) begin
            checks_failed++;
            if (checks_failed <= 20)
                $display("check failed at %t: %s", $realtime, what);
        end
    endfunction

    // Every output read for X or Z, each counted.
    function automatic void read_outputs(input string where);
        logic [OUTPUT_COUNT - 1:0] unknown;
        unknown = {$isunknown(code), $isunknown(cmp_clk), $isunknown(cal_en),
                   $isunknown(swap), $isunknown(done)};
        outputs_read += OUTPUT_COUNT;
        for (int i = 0; i < OUTPUT_COUNT; i++)
            if (unknown[i]) outputs_unknown++;
        if (unknown != 0 && outputs_unknown <= 20)
            $display("unknown output at %t, %s: code %b cmp_clk %b cal_en %b swap %b done %b",
                     $realtime, where, code, cmp_clk, cal_en, swap, done);
    endfunction

    function automatic logic outputs_idle();
        return code === 5'd0 && cmp_clk === 1'b0 && cal_en === 1'b0
            && swap === 1'b0 && done === 1'b0;
    endfunction

    // One clock cycle from a falling edge: outputs read after both edges.
    task automatic next_cycle();
        @(posedge clk);
        #(RESPONSE_NS) read_outputs("rising edge");
        @(negedge clk);
        #(RESPONSE_NS) read_outputs("falling edge");
    endtask

    // ---- reset ----------------------------------------------------------------

    // Asserted between edges, held for RESET_CYCLES, and released after a
    // falling edge, so that the synchroniser's release is what is tested.
    task automatic reset_and_release();
        logic idle;
        rst_n = 1'b0;
        #(RESPONSE_NS) read_outputs("just after reset assertion");
        check(outputs_idle(), "outputs low just after reset assertion");

        idle = 1'b1;
        repeat (RESET_CYCLES) begin
            next_cycle();
            idle &= outputs_idle();
        end
        check(idle, "outputs low at every edge while rst_n is low");
        #(RELEASE_NS) rst_n = 1'b1;
    endtask

    // ---- one search -------------------------------------------------------------

    // The balance is placed between codes target and target + 1, with the
    // comparator's and the replica's input offsets given.
    task automatic search(input int target, input real comparator_v, input real replica_v);
        int   expected;
        int   done_cycle;
        int   strobes;
        logic previous_strobe;
        logic previous_cal_en;
        logic previous_swap;
        logic cal_en_ok;
        logic swap_ok;
        logic held_ok;
        logic [4:0] done_code;
        string run;

        comparator.comparator_offset_v = comparator_v;
        comparator.replica_offset_v    = replica_v;
        comparator.place_balance(target);
        expected = comparator.expected_code();
        run = $sformatf("target %0d, comparator %0.1f mV, replica %0.1f mV",
                        target, 1e3 * comparator_v, 1e3 * replica_v);

        reset_and_release();

        done_cycle      = 0;
        strobes         = 0;
        previous_strobe = 1'b0;
        previous_cal_en = 1'b0;
        previous_swap   = 1'b0;
        cal_en_ok       = 1'b1;
        swap_ok         = 1'b1;
        held_ok         = 1'b1;
        done_code       = 5'd0;

        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #(RESPONSE_NS) read_outputs("rising edge");

            if (done_cycle == 0 && done === 1'b1) begin
                done_cycle = cycle;
                done_code  = code;
            end

            if (done_cycle == 0) begin
                // a strobe is a rising cmp_clk; the comparator is on for each,
                // and swap is low in the first search and high in the second
                if (cmp_clk === 1'b1 && previous_strobe === 1'b0) begin
                    strobes++;
                    cal_en_ok &= cal_en === 1'b1;
                    swap_ok   &= swap === (strobes > SEARCH_BITS);
                end
                // cal_en and swap each rise once and fall only at done
                cal_en_ok &= !(previous_cal_en === 1'b1 && cal_en !== 1'b1);
                swap_ok   &= !(previous_swap === 1'b1 && swap !== 1'b1);
            end else begin
                held_ok &= done === 1'b1 && cal_en === 1'b0 && swap === 1'b0
                        && cmp_clk === 1'b0 && code === done_code;
            end
            previous_strobe = cmp_clk;
            previous_cal_en = cal_en;
            previous_swap   = swap;

            @(negedge clk);
            #(RESPONSE_NS) read_outputs("falling edge");
        end

        check(done_cycle > 0 && done_cycle <= DONE_LIMIT,
              $sformatf("done within %0d cycles of release, %s: cycle %0d", DONE_LIMIT, run, done_cycle));
        check(strobes == STROBES,
              $sformatf("%0d strobes before done, %s: %0d", STROBES, run, strobes));
        check(cal_en_ok, $sformatf("cal_en high from the first strobe to done, %s", run));
        check(swap_ok, $sformatf("swap high only in the second search, %s", run));

        // With no done, these two did not run, and the plan counts them.
        if (done_cycle > 0) begin
            check(done_code == expected,
                  $sformatf("code at done, %s: %0d, model %0d", run, done_code, expected));
            check(held_ok, $sformatf("code held, cal_en and swap low after done, %s", run));
        end
    endtask

    // ---- gain mode after done --------------------------------------------------

    // gain_lo toggles with the code held, and the model's gain at the held
    // code moves by the low-gain step in both bands.
    task automatic mode_change();
        logic [4:0] held;
        logic       held_ok;
        real        step_1g9;
        real        step_2g4;
        held    = code;
        held_ok = done === 1'b1;
        for (int toggle = 0; toggle < MODE_TOGGLES; toggle++) begin
            gain_lo = ~gain_lo;
            repeat (MODE_CYCLES) begin
                next_cycle();
                held_ok &= done === 1'b1 && cal_en === 1'b0 && cmp_clk === 1'b0
                        && code === held;
            end
        end
        step_1g9 = comparator.law.mode_gain_db(1, held, 0) - comparator.law.mode_gain_db(1, held, 1);
        step_2g4 = comparator.law.mode_gain_db(0, held, 0) - comparator.law.mode_gain_db(0, held, 1);
        $display("mode_step_1g9_db = %.3f", step_1g9);
        $display("mode_step_2g4_db = %.3f", step_2g4);
        check(held_ok, $sformatf("code %0d held and done high while gain_lo toggles", held));
        check(step_1g9 > MODE_STEP_DB - MODE_SPAN_DB && step_1g9 < MODE_STEP_DB + MODE_SPAN_DB,
              $sformatf("low-gain step at 1.89 GHz, code %0d: %.2f dB", held, step_1g9));
        check(step_2g4 > MODE_STEP_DB - MODE_SPAN_DB && step_2g4 < MODE_STEP_DB + MODE_SPAN_DB,
              $sformatf("low-gain step at 2.44 GHz, code %0d: %.2f dB", held, step_2g4));
    endtask

    // A search cut by a reset some cycles after release; the next search's
    // reset is the cut.
    task automatic cut_search(input int cycles);
        comparator.comparator_offset_v = 0.0;
        comparator.replica_offset_v    = 0.0;
        comparator.place_balance(CUT_TARGET);
        reset_and_release();
        repeat (cycles) next_cycle();
    endtask

    // ---- plan and run -----------------------------------------------------------

    int searches;
    int cut_cycles_total;
    int planned_checks;
    int planned_reads;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        searches = 1 + CODES * OFFSET_COUNT * OFFSET_COUNT + CUT_COUNT;
        cut_cycles_total = 0;
        for (int i = 0; i < CUT_COUNT; i++) cut_cycles_total += cut_cycles(i);
        planned_checks = searches * (RESET_CHECKS + SEARCH_CHECKS) + CUT_COUNT * RESET_CHECKS
                       + MODE_CHECKS;
        planned_reads  = OUTPUT_COUNT * (
              (searches + CUT_COUNT) * (1 + 2 * RESET_CYCLES)
            + searches * 2 * RUN_CYCLES
            + 2 * cut_cycles_total
            + 2 * MODE_TOGGLES * MODE_CYCLES);

        // reset low from time 0, then the mode pin after done
        search(14, 0.0, 0.0);
        mode_change();

        // every target at every pair of offsets, each reset after done
        for (int c = 0; c < OFFSET_COUNT; c++)
            for (int r = 0; r < OFFSET_COUNT; r++)
                for (int target = 0; target < CODES; target++)
                    search(target, offset_v(c), offset_v(r));

        // resets in the middle of a search
        for (int i = 0; i < CUT_COUNT; i++) begin
            cut_search(cut_cycles(i));
            search(CUT_TARGET, 3.0e-3, -3.0e-3);
        end

        // Checks or reads that did not run count as failures.
        $display("checks_run = %0d", checks_run);
        $display("outputs_read = %0d", outputs_read);
        $display("failures = %0d", checks_failed + (planned_checks > checks_run
                 ? planned_checks - checks_run : checks_run - planned_checks));
        $display("reset_unknowns = %0d", outputs_unknown + (planned_reads > outputs_read
                 ? planned_reads - outputs_read : outputs_read - planned_reads));
        $display("end of logic bench");
        $finish;
    end

    // ---- time limit -------------------------------------------------------------

    // Twice the planned length in simulated time; a bench stopped here
    // prints no figure.
    initial begin
        #(2.0 * PERIOD_NS * ((1 + CODES * OFFSET_COUNT * OFFSET_COUNT + 2 * CUT_COUNT)
              * (RESET_CYCLES + RUN_CYCLES + 1) + MODE_TOGGLES * MODE_CYCLES));
        $fatal(1, "logic bench: time limit reached");
    end

endmodule
