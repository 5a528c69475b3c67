// ----------------------------------------------------------------------------
// ormeta_model.sv     Real-number model of the LNA and its calibration
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// ============================================================================
// Device and loop equations
// ============================================================================

module ormeta_model;

    `include "ormeta_model_params.svh"

    // ---- drawn sizes (um) ---------------------------------------------------

    localparam int  CORE_INSTANCES    = 16;    // M1, five fingers each
    localparam real CORE_W            = 25.0;
    localparam int  MIRROR_INSTANCES  = 16;    // Mb, one finger each
    localparam real MIRROR_W          = 5.0;
    localparam int  REPLICA_FINGERS   = 24;    // a side, one instance each
    localparam real REPLICA_W         = 5.0;
    localparam real CHANNEL_L         = 0.13;
    localparam int  LOAD_SEGMENTS     = 4;     // a side
    localparam real LOAD_W            = 2.0;
    localparam real LOAD_L            = 4.0;
    localparam int  BRIDGE_SEGMENTS   = 4;
    localparam real BRIDGE_W          = 2.0;
    localparam real BRIDGE_L          = 3.51;
    localparam real TAIL_DIODE_W      = 192.0; // replica tail mirror
    localparam real TAIL_SINK_W       = 1176.0;
    localparam real TAIL_L            = 0.5;
    localparam real RETURN_DIODE_W    = 40.0;  // PMOS return of the DAC
    localparam real RETURN_CORE_W     = 160.0;
    localparam real RETURN_TAIL_W     = 40.0;
    localparam real RETURN_L          = 1.0;
    localparam real DAC_REFERENCE_W   = 32.0;  // iref diode, 16 units
    localparam real DAC_BASE_W        = 42.0;  // base sink, 21 units
    localparam real DAC_UNIT_W        = 2.0;   // bit b sinks 2 << b units
    localparam real DAC_L             = 1.0;
    localparam int  DAC_BITS          = 5;
    localparam int  TARGET_SEGMENTS   = 15;
    localparam int  STEP_SEGMENTS     = 16;
    localparam real STRING_W          = 2.0;
    localparam real STRING_L          = 3.6;

    localparam int  CODES             = 32;
    localparam int  MID_CODE          = 16;

    // ---- device errors of the sample in hand -------------------------------

    // Relative errors are fractions, voltages in V. With every one zero the
    // model is the nominal circuit.
    real core_current_error      = 0.0;   // M1 current against Mb's
    real core_beta_error         = 0.0;   // M1's mean beta
    real replica_current_error   = 0.0;   // replica tails against the DAC
    real replica_beta_error      = 0.0;   // replica's mean beta, both sides
    real replica_offset_error    = 0.0;   // replica input offset, loads included
    real replica_load_error      = 0.0;   // mean load resistance
    real replica_bridge_error    = 0.0;   // bridge resistance
    real string_ratio_error      = 0.0;   // target over step
    real comparator_offset_error = 0.0;
    real dac_base_error          = 0.0;   // DAC sinks against the iref diode
    real dac_bit_error [DAC_BITS];

    // ---- drawn comparator's own trips --------------------------------------

    // From the extracted comparator's block run at this corner: an offset
    // that reverses between the searches and a trip that both share. Both
    // are zeroed for the code at zero comparator offset.
    real comparator_offset_v = COMPARATOR_OFFSET_V;
    real comparator_trip_v   = COMPARATOR_TRIP_V;

    function automatic void clear_errors();
        core_current_error      = 0.0;
        core_beta_error         = 0.0;
        replica_current_error   = 0.0;
        replica_beta_error      = 0.0;
        replica_offset_error    = 0.0;
        replica_load_error      = 0.0;
        replica_bridge_error    = 0.0;
        string_ratio_error      = 0.0;
        comparator_offset_error = 0.0;
        dac_base_error          = 0.0;
        for (int index = 0; index < DAC_BITS; index++)
            dac_bit_error[index] = 0.0;
    endfunction

    // ---- DAC and device law ------------------------------------------------

    // Base sink plus the binary bits, each with its own error.
    function automatic real dac_current(input int code);
        real current;
        current = DAC_ZERO_A * (1.0 + dac_base_error);
        for (int index = 0; index < DAC_BITS; index++)
            if ((code >> index) & 1)
                current = current + DAC_STEP_A * (1 << index) * (1.0 + dac_bit_error[index]);
        return current;
    endfunction

    // EKV transconductance of one finger at current i, from weak to strong
    // inversion: gm = 2 i / (n Ut (1 + sqrt(1 + 4 i / Ispec))).
    function automatic real finger_gm(input real i, input real n_ut, input real i_spec);
        return 2.0 * i / (n_ut * (1.0 + $sqrt(1.0 + 4.0 * i / i_spec)));
    endfunction

    function automatic real core_gm(input int code);
        real i;
        i = CORE_FINGER_RATIO * dac_current(code) * (1.0 + core_current_error);
        return finger_gm(i, CORE_N_UT, CORE_I_SPEC * (1.0 + core_beta_error));
    endfunction

    function automatic real replica_gm(input int code);
        real i;
        i = REPLICA_FINGER_RATIO * dac_current(code) * (1.0 + replica_current_error);
        return finger_gm(i, REPLICA_N_UT, REPLICA_I_SPEC * (1.0 + replica_beta_error));
    endfunction

    // ---- core gain, noise and compression ------------------------------------

    // Inductively degenerated stage at resonance: 1/Av = a0 + a1/gm, where a0
    // is w Ls / Z_L and a1 is w Cgs (Rs + Rloss) / Z_L.
    function automatic real gain_db(input int band_1g9, input int code);
        real gm;
        gm = core_gm(code);
        if (band_1g9)
            return -20.0 * $log10(GAIN_1G9_A0 + GAIN_1G9_A1 / gm);
        else
            return -20.0 * $log10(GAIN_2G4_A0 + GAIN_2G4_A1 / gm);
    endfunction

    // Low-gain mode. The steered copy of the cascode takes part of M1's RF
    // current to vdd, with M1's current unchanged. The split moves with the
    // current, so the step is a line in the DAC current over its mid-code
    // value.
    function automatic real mode_gain_db(input int band_1g9, input int code, input int low);
        real drive;
        real step;
        drive = dac_current(code) / dac_current(MID_CODE) - 1.0;
        if (band_1g9)
            step = MODE_STEP_1G9_DB + MODE_SLOPE_1G9_DB * drive;
        else
            step = MODE_STEP_2G4_DB + MODE_SLOPE_2G4_DB * drive;
        return gain_db(band_1g9, code) - (low ? step : 0.0);
    endfunction

    // F - 1 = f0 + f1/gm + f2/gm^2: losses, gate noise, and the channel
    // noise that falls with wT.
    function automatic real nf_db(input int band_1g9, input int code);
        real x;
        x = 1.0 / core_gm(code);
        if (band_1g9)
            return 10.0 * $log10(1.0 + NF_1G9_F0 + NF_1G9_F1 * x + NF_1G9_F2 * x * x);
        else
            return 10.0 * $log10(1.0 + NF_2G4_F0 + NF_2G4_F1 * x + NF_2G4_F2 * x * x);
    endfunction

    // The output swing bounds both, so the output intercept and 1 dB point
    // are taken against the logarithm of the core current through the
    // three codes of the compression runs, and the input figures are those
    // less the gain.
    function automatic real iip3_dbm(input int code);
        real drive;
        drive = $ln(dac_current(code) / dac_current(MID_CODE));
        return OIP3_DBM + (OIP3_SLOPE_DB + OIP3_CURVE_DB * drive) * drive - gain_db(0, code);
    endfunction

    function automatic real p1db_dbm(input int code);
        real drive;
        drive = $ln(dac_current(code) / dac_current(MID_CODE));
        return OP1DB_DBM + (OP1DB_SLOPE_DB + OP1DB_CURVE_DB * drive) * drive - gain_db(0, code) + 1.0;
    endfunction

    // ---- replica and target ---------------------------------------------------

    // Replica with rppd loads and an rppd bridge: 1/A = r0 + r1/gm + r2/gm^2,
    // with gm one finger's, r0 the bridge over twice the load, and r1 one over
    // the load times the fingers of a side. r2 takes the bow that the first
    // two terms leave over the code range, 0.5 % at the crossing at fast_hot,
    // which was enough to move the calibrated code by one.
    function automatic real replica_gain(input int code);
        real bridge;
        real inverse_gm;
        bridge     = REPLICA_R0 * (1.0 + replica_bridge_error);
        inverse_gm = 1.0 / replica_gm(code);
        return (1.0 + replica_load_error)
             / (bridge + REPLICA_R1 * inverse_gm + REPLICA_R2 * inverse_gm * inverse_gm);
    endfunction

    // Comparator input, replica output less target plus the comparator's
    // offsets, at one code. swap reverses the step and exchanges the target,
    // so the shared trip enters with the step's sense.
    function automatic real comparator_input(input int code, input int swap, input real ratio);
        real sense;
        real output_v;
        real target_v;
        sense    = swap ? -1.0 : 1.0;
        output_v = replica_gain(code) * (sense * STEP_V + REPLICA_OFFSET_V + replica_offset_error);
        target_v = sense * STEP_V * ratio * (1.0 + string_ratio_error) + TARGET_OFFSET_V;
        return output_v - target_v + comparator_offset_v + comparator_offset_error
             - sense * comparator_trip_v;
    endfunction

    // A search keeps a bit while the replica's gain is below target, so on a
    // monotonic replica it ends at the highest code still below target.
    function automatic int search(input int swap, input real ratio);
        int found;
        real input_v;
        found = 0;
        for (int code = 0; code < CODES; code++) begin
            input_v = comparator_input(code, swap, ratio);
            if (swap ? input_v >= 0.0 : input_v < 0.0)
                found = code;
        end
        return found;
    endfunction

    // Mean of the two searches, rounded half up.
    function automatic int calibrated_code(input real ratio);
        return (search(0, ratio) + search(1, ratio) + 1) / 2;
    endfunction

    function automatic real string_ratio();
        return TARGET_V / STEP_V;
    endfunction

    // ---- mismatch draws ----------------------------------------------------------

    // xorshift64* draws, so every seed gives the same sample in any simulator.
    longint unsigned state;

    function automatic void seed_draws(input int seed);
        state = 64'h9E3779B97F4A7C15 ^ (longint'(seed) * 64'hD1B54A32D192ED03);
        if (state == 0) state = 64'h1;
    endfunction

    function automatic real uniform();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return (((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal(input real sigma);
        return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // Relative beta error of one sg13_lv_nmos instance of width w and
    // length l (um): mobility, width and length.
    function automatic real beta_error(input real w, input real l);
        return normal(NMOS_MU_MM / $sqrt(w * l))
             + normal(NMOS_DW_MM) / w
             - normal(NMOS_DL_MM) / l;
    endfunction

    function automatic real vt_error(input real w, input real l);
        return normal(NMOS_VT_MM / $sqrt(w * l));
    endfunction

    // Mean relative error of count segments in series or in parallel.
    function automatic real mean_rppd_error(input int count, input real w, input real l);
        real sum;
        sum = 0.0;
        for (int k = 0; k < count; k++)
            sum = sum + rppd_error(w, l) / count;
        return sum;
    endfunction

    // Current error of a PMOS mirror output against its diode, each one
    // instance, at the given gm/Id.
    function automatic real pmos_ratio_error(input real w_out, input real w_in, input real l,
                                             input real gm_id);
        return normal(PMOS_MU_MM / $sqrt(w_out * l)) + normal(PMOS_DW_MM) / w_out - normal(PMOS_DL_MM) / l
             - normal(PMOS_MU_MM / $sqrt(w_in * l)) - normal(PMOS_DW_MM) / w_in + normal(PMOS_DL_MM) / l
             - gm_id * (normal(PMOS_VT_MM / $sqrt(w_out * l)) - normal(PMOS_VT_MM / $sqrt(w_in * l)));
    endfunction

    // Relative error of one rppd segment: sheet, width and length.
    function automatic real rppd_error(input real w, input real l);
        return 0.01 * normal(RPPD_RSH_MM / $sqrt(w * l))
             + normal(RPPD_L_MM / $sqrt(w)) / l
             - normal(RPPD_W_MM / $sqrt(l)) / w;
    endfunction

    // One sample of the devices that set the calibrated gain: M1 and Mb, the
    // replica's fingers, loads and bridge, the string's target and step
    // segments, the comparator, the DAC's sinks, and the mirrors that split
    // the DAC current between Mb and the replica's tails, drawn per instance. The offsets are
    // referred at the code given, near where the loop balances.
    function automatic void draw(input real comparator_sigma, input int code);
        real vt_core, vt_mirror, beta_core, beta_mirror;
        real vt_side [2];
        real beta_side [2];
        real load_side [2];
        real target_sum, step_sum, bridge_sum;
        real i_core, gm_core, i_replica, gm_replica, gain;
        real return_core, return_tail, tail_diode_vt, tail_diode_beta;
        real tail_side [2];
        real reference_vt, reference_beta, base_error;
        real bit_error [DAC_BITS];

        vt_core = 0.0; beta_core = 0.0;
        for (int k = 0; k < CORE_INSTANCES; k++) begin
            vt_core   = vt_core + vt_error(CORE_W, CHANNEL_L) / CORE_INSTANCES;
            beta_core = beta_core + beta_error(CORE_W, CHANNEL_L) / CORE_INSTANCES;
        end
        vt_mirror = 0.0; beta_mirror = 0.0;
        for (int k = 0; k < MIRROR_INSTANCES; k++) begin
            vt_mirror   = vt_mirror + vt_error(MIRROR_W, CHANNEL_L) / MIRROR_INSTANCES;
            beta_mirror = beta_mirror + beta_error(MIRROR_W, CHANNEL_L) / MIRROR_INSTANCES;
        end

        for (int side = 0; side < 2; side++) begin
            vt_side[side] = 0.0; beta_side[side] = 0.0;
            for (int k = 0; k < REPLICA_FINGERS; k++) begin
                vt_side[side]   = vt_side[side] + vt_error(REPLICA_W, CHANNEL_L) / REPLICA_FINGERS;
                beta_side[side] = beta_side[side] + beta_error(REPLICA_W, CHANNEL_L) / REPLICA_FINGERS;
            end
            // parallel segments, so the relative errors average
            load_side[side] = mean_rppd_error(LOAD_SEGMENTS, LOAD_W, LOAD_L);
        end
        // The PMOS return feeds Mb and the tail mirror from one diode; the
        // tail mirror's diode is shared by both sides.
        return_core = pmos_ratio_error(RETURN_CORE_W, RETURN_DIODE_W, RETURN_L, RETURN_GM_ID);
        return_tail = pmos_ratio_error(RETURN_TAIL_W, RETURN_DIODE_W, RETURN_L, RETURN_GM_ID);
        tail_diode_vt   = vt_error(TAIL_DIODE_W, TAIL_L);
        tail_diode_beta = beta_error(TAIL_DIODE_W, TAIL_L);
        for (int side = 0; side < 2; side++)
            tail_side[side] = beta_error(TAIL_SINK_W, TAIL_L) - tail_diode_beta
                            - TAIL_GM_ID * (vt_error(TAIL_SINK_W, TAIL_L) - tail_diode_vt);

        // Each DAC sink is one instance against the iref diode.
        reference_vt   = vt_error(DAC_REFERENCE_W, DAC_L);
        reference_beta = beta_error(DAC_REFERENCE_W, DAC_L);
        base_error = beta_error(DAC_BASE_W, DAC_L) - reference_beta
                   - SINK_GM_ID * (vt_error(DAC_BASE_W, DAC_L) - reference_vt);
        for (int index = 0; index < DAC_BITS; index++)
            bit_error[index] = beta_error(DAC_UNIT_W * (2 << index), DAC_L) - reference_beta
                             - SINK_GM_ID * (vt_error(DAC_UNIT_W * (2 << index), DAC_L) - reference_vt);

        bridge_sum = mean_rppd_error(BRIDGE_SEGMENTS, BRIDGE_W, BRIDGE_L);
        target_sum = mean_rppd_error(TARGET_SEGMENTS, STRING_W, STRING_L);
        step_sum   = mean_rppd_error(STEP_SEGMENTS, STRING_W, STRING_L);

        clear_errors();
        gain = replica_gain(code);

        // Mb sets M1's gate: M1 carries more where its threshold is lower or
        // its beta higher than Mb's.
        i_core  = CORE_FINGER_RATIO * dac_current(code);
        gm_core = finger_gm(i_core, CORE_N_UT, CORE_I_SPEC);
        core_current_error = (beta_core - beta_mirror) - gm_core / i_core * (vt_core - vt_mirror)
                           + return_core;
        core_beta_error    = beta_core;

        // A side with the higher threshold, the lower beta or the larger load
        // pulls the output as a negative input would.
        i_replica  = REPLICA_FINGER_RATIO * dac_current(code);
        gm_replica = finger_gm(i_replica, REPLICA_N_UT, REPLICA_I_SPEC);
        replica_current_error = return_tail + 0.5 * (tail_side[0] + tail_side[1]);
        replica_beta_error   = 0.5 * (beta_side[0] + beta_side[1]);
        replica_offset_error = -(vt_side[0] - vt_side[1])
                             + i_replica / gm_replica * (beta_side[0] - beta_side[1] + tail_side[0] - tail_side[1])
                             - i_replica * (load_side[1] - load_side[0]) / (REPLICA_R1 * gain);
        replica_load_error      = 0.5 * (load_side[0] + load_side[1]);
        replica_bridge_error    = bridge_sum;
        string_ratio_error      = target_sum - step_sum;
        comparator_offset_error = normal(comparator_sigma);
        dac_base_error          = base_error;
        for (int index = 0; index < DAC_BITS; index++)
            dac_bit_error[index] = bit_error[index];
    endfunction

endmodule

// ============================================================================
// Comparator of the calibration loop, for the SAR's testbench
// ============================================================================

module ormeta_comparator_model (
    input  logic       cmp_clk,
    input  logic [4:0] code,
    input  logic       swap,
    output logic       cmp
);

    ormeta_model law ();

    localparam real DECISION_NS = 1.0;

    real comparator_offset_v = 0.0;
    real replica_offset_v    = 0.0;
    real balance_ratio       = law.string_ratio();

    function automatic void apply_offsets();
        law.clear_errors();
        law.comparator_offset_error = comparator_offset_v;
        law.replica_offset_error    = replica_offset_v;
    endfunction

    // Target over step between the replica's gains at codes target and
    // target + 1, above code 31's for the top code.
    function automatic void place_balance(input int target);
        real low, high;
        law.clear_errors();
        low  = law.replica_gain(target);
        high = target < law.CODES - 1 ? law.replica_gain(target + 1) : 1.02 * low;
        balance_ratio = $sqrt(low * high);
    endfunction

    function automatic int expected_code();
        apply_offsets();
        return law.calibrated_code(balance_ratio);
    endfunction

    // The comparator says 1 when the replica's output lies below the target.
    initial cmp = 1'b0;
    always @(posedge cmp_clk) begin
        apply_offsets();
        cmp <= #(DECISION_NS) law.comparator_input(code, swap, balance_ratio) < 0.0;
    end

endmodule
