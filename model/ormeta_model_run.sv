// ----------------------------------------------------------------------------
// ormeta_model_run.sv  Code sweep and mismatch run of the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ormeta_model_run;

    ormeta_model model ();

    localparam int  SEEDS            = 200;
    localparam real COMPARATOR_SIGMA = 3e-3;

    int  sweep_file, seed_file;
    int  nominal_code, zero_offset_code, code, end_codes, steps;
    real ratio;
    real nominal_1g9, nominal_2g4, nominal16_1g9, nominal16_2g4;
    real gain_1g9, gain_2g4, gain16_1g9, gain16_2g4;
    real cal_spread, uncal_spread, code_sum, code_square;

    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    initial begin
        // ---- full code sweep, nominal devices
        model.clear_errors();
        sweep_file = $fopen("model_sweep_model.txt", "w");
        if (sweep_file == 0) $fatal(1, "cannot write model_sweep_model.txt");
        for (int c = 0; c < model.CODES; c++)
            $fdisplay(sweep_file, "%0d %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f", c,
                      model.gain_db(1, c), model.gain_db(0, c),
                      model.nf_db(1, c), model.nf_db(0, c),
                      model.iip3_dbm(c), model.p1db_dbm(c), model.replica_gain(c),
                      model.mode_gain_db(1, c, 1), model.mode_gain_db(0, c, 1));
        $fclose(sweep_file);

        // ---- nominal calibration, with and without the comparator's trips
        ratio                     = model.string_ratio();
        model.comparator_offset_v = 0.0;
        model.comparator_trip_v   = 0.0;
        zero_offset_code          = model.calibrated_code(ratio);
        model.comparator_offset_v = model.COMPARATOR_OFFSET_V;
        model.comparator_trip_v   = model.COMPARATOR_TRIP_V;
        nominal_code              = model.calibrated_code(ratio);
        nominal_1g9   = model.gain_db(1, nominal_code);
        nominal_2g4   = model.gain_db(0, nominal_code);
        nominal16_1g9 = model.gain_db(1, model.MID_CODE);
        nominal16_2g4 = model.gain_db(0, model.MID_CODE);
        $display("model_code = %0d", nominal_code);
        $display("model_code_zero_offset = %0d", zero_offset_code);
        $display("model_calgain_1g9_db = %.6f", nominal_1g9);
        $display("model_calgain_2g4_db = %.6f", nominal_2g4);

        // ---- fixed-seed mismatch run
        seed_file = $fopen("model_seeds.csv", "w");
        if (seed_file == 0) $fatal(1, "cannot write model_seeds.csv");
        $fdisplay(seed_file, "seed,code,calgain_1g9_db,calgain_2g4_db,code16_gain_1g9_db,code16_gain_2g4_db");
        cal_spread = 0.0; uncal_spread = 0.0; end_codes = 0;
        code_sum = 0.0; code_square = 0.0; steps = 0;
        for (int seed = 1; seed <= SEEDS; seed++) begin
            model.seed_draws(seed);
            model.draw(COMPARATOR_SIGMA, nominal_code);
            code       = model.calibrated_code(ratio);
            gain_1g9   = model.gain_db(1, code);
            gain_2g4   = model.gain_db(0, code);
            gain16_1g9 = model.gain_db(1, model.MID_CODE);
            gain16_2g4 = model.gain_db(0, model.MID_CODE);
            $fdisplay(seed_file, "%0d,%0d,%.6f,%.6f,%.6f,%.6f", seed, code,
                      gain_1g9, gain_2g4, gain16_1g9, gain16_2g4);
            cal_spread   = larger(cal_spread, larger(distance(gain_1g9, nominal_1g9),
                                                     distance(gain_2g4, nominal_2g4)));
            uncal_spread = larger(uncal_spread, larger(distance(gain16_1g9, nominal16_1g9),
                                                       distance(gain16_2g4, nominal16_2g4)));
            if (code == 0 || code == model.CODES - 1) end_codes++;
            code_sum    = code_sum + code;
            code_square = code_square + code * code;
            steps++;
        end
        $fclose(seed_file);

        $display("seeds = %0d", steps);
        $display("cal_spread_db = %.6f", cal_spread);
        $display("uncal_spread_db = %.6f", uncal_spread);
        $display("end_codes = %0d", end_codes);
        $display("code_sigma = %.6f",
                 $sqrt((code_square - code_sum * code_sum / steps) / (steps - 1)));
        $display("code_mean = %.6f", code_sum / steps);
        $finish;
    end

endmodule
