// drum-gauge real-number model
`timescale 1ns/1ps

module drum_gauge_model #(
    parameter string PARAMS = "model/tt.params",
    parameter integer SEED = 1
) (
    input real VSHP, VSHN, VBAT, VDD, VREFP, VREFN,
    input wire CLK,
    input wire [5:0] TRIM,
    output logic BS
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam integer NOISE_SCALE = 1000000;

    // The non-overlap gaps of clock_gen take about 60 ns of each CLK low time, and phase 2
    // is what is left. Settling is judged over that window.
    localparam real GAPS_S = 60e-9;

    // parameters from the file
    real vref_diff_v;
    real gain1, offset_in_v, dac1_v;
    real gain2, dac2_v;
    real cs_f, cs1_over_cf1, cd1_over_cf1, cs2_over_cf2, cd2_over_cf2;
    real ota1_gain, ota1_tau_s, ota1_slew_v_per_s, ota1_noise_v;
    real ota2_gain, ota2_tau_s, ota2_slew_v_per_s;
    real comparator_offset_v, comparator_hysteresis_v;
    real temp_c;
    real cs_trim [0:63];

    // derived per-cycle figures
    real leak1, leak2;
    real noise_ktc_v, noise_dac_v, noise_ota_v, noise_in_v;

    // loop state
    real v1, v2;
    real vin_fall, t_fall;
    integer decision;
    integer chop;
    integer seed_state;

    string params_path;

    // Read one real from a field, or stop.
    function automatic real field_value(input string name, input string text, input integer line_number);
        real value;
        string rest;
        integer count;
        count = $sscanf(text, "%g%s", value, rest);
        if (count != 1)
            $fatal(1, "drum_gauge_model: %s line %0d: value '%s' of %s is not a number",
                   params_path, line_number, text, name);
        if (value != value)
            $fatal(1, "drum_gauge_model: %s line %0d: %s is not a number", params_path, line_number, name);
        return value;
    endfunction

    // Residual of one OTA output step at the end of phase 2, slewing first if it must.
    function automatic real settle_residual(input real step, input real tau_s, input real slew,
                                            input real window_s);
        real size, direction, slew_time;
        size = (step < 0.0) ? -step : step;
        direction = (step < 0.0) ? -1.0 : 1.0;
        if (size == 0.0)
            return 0.0;
        if (size <= slew * tau_s)
            return step * $exp(-window_s / tau_s);
        slew_time = (size - slew * tau_s) / slew;
        if (slew_time >= window_s)
            return direction * (size - slew * window_s);
        return direction * slew * tau_s * $exp(-(window_s - slew_time) / tau_s);
    endfunction

    function automatic real normal_sample();
        return $itor($dist_normal(seed_state, 0, NOISE_SCALE)) / NOISE_SCALE;
    endfunction

    // Read the parameter file
    task automatic read_params();
        integer handle, line_number, count, code;
        string line, name, text, extra, digits;
        bit [63:0] trim_seen;
        bit [31:0] seen;
        handle = $fopen(params_path, "r");
        if (handle == 0)
            $fatal(1, "drum_gauge_model: parameter file %s is missing", params_path);
        line_number = 0;
        trim_seen = '0;
        seen = '0;
        while (!$feof(handle)) begin
            line = "";
            count = $fgets(line, handle);
            if (count == 0)
                break;
            line_number++;
            name = "";
            text = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "drum_gauge_model: %s line %0d: expected 'name value', found '%s'",
                       params_path, line_number, line);
            if (name.len() == 10 && name.substr(0, 7) == "cs_trim_") begin
                digits = name.substr(8, 9);
                code = digits.atoi();
                if (digits[0] < 8'd48 || digits[0] > 8'd57 || digits[1] < 8'd48 ||
                    digits[1] > 8'd57 || code > 63)
                    $fatal(1, "drum_gauge_model: %s line %0d: unknown name %s", params_path, line_number, name);
                cs_trim[code] = field_value(name, text, line_number);
                trim_seen[code] = 1'b1;
                continue;
            end
            if (name == "vref_diff_v") begin
                vref_diff_v = field_value(name, text, line_number);
                seen[0] = 1'b1;
            end
            else if (name == "gain1") begin
                gain1 = field_value(name, text, line_number);
                seen[1] = 1'b1;
            end
            else if (name == "offset_in_v") begin
                offset_in_v = field_value(name, text, line_number);
                seen[2] = 1'b1;
            end
            else if (name == "dac1_v") begin
                dac1_v = field_value(name, text, line_number);
                seen[3] = 1'b1;
            end
            else if (name == "gain2") begin
                gain2 = field_value(name, text, line_number);
                seen[4] = 1'b1;
            end
            else if (name == "dac2_v") begin
                dac2_v = field_value(name, text, line_number);
                seen[5] = 1'b1;
            end
            else if (name == "cs_f") begin
                cs_f = field_value(name, text, line_number);
                seen[6] = 1'b1;
            end
            else if (name == "cs1_over_cf1") begin
                cs1_over_cf1 = field_value(name, text, line_number);
                seen[7] = 1'b1;
            end
            else if (name == "cd1_over_cf1") begin
                cd1_over_cf1 = field_value(name, text, line_number);
                seen[8] = 1'b1;
            end
            else if (name == "cs2_over_cf2") begin
                cs2_over_cf2 = field_value(name, text, line_number);
                seen[9] = 1'b1;
            end
            else if (name == "cd2_over_cf2") begin
                cd2_over_cf2 = field_value(name, text, line_number);
                seen[10] = 1'b1;
            end
            else if (name == "ota1_gain") begin
                ota1_gain = field_value(name, text, line_number);
                seen[11] = 1'b1;
            end
            else if (name == "ota1_tau_s") begin
                ota1_tau_s = field_value(name, text, line_number);
                seen[12] = 1'b1;
            end
            else if (name == "ota1_slew_v_per_s") begin
                ota1_slew_v_per_s = field_value(name, text, line_number);
                seen[13] = 1'b1;
            end
            else if (name == "ota1_noise_v") begin
                ota1_noise_v = field_value(name, text, line_number);
                seen[14] = 1'b1;
            end
            else if (name == "ota2_gain") begin
                ota2_gain = field_value(name, text, line_number);
                seen[15] = 1'b1;
            end
            else if (name == "ota2_tau_s") begin
                ota2_tau_s = field_value(name, text, line_number);
                seen[16] = 1'b1;
            end
            else if (name == "ota2_slew_v_per_s") begin
                ota2_slew_v_per_s = field_value(name, text, line_number);
                seen[17] = 1'b1;
            end
            else if (name == "comparator_offset_v") begin
                comparator_offset_v = field_value(name, text, line_number);
                seen[18] = 1'b1;
            end
            else if (name == "comparator_hysteresis_v") begin
                comparator_hysteresis_v = field_value(name, text, line_number);
                seen[19] = 1'b1;
            end
            else if (name == "temp_c") begin
                temp_c = field_value(name, text, line_number);
                seen[20] = 1'b1;
            end
            else
                $fatal(1, "drum_gauge_model: %s line %0d: unknown name %s", params_path, line_number, name);
        end
        $fclose(handle);

        // Check completeness
        if (seen[20:0] != {21{1'b1}})
            $fatal(1, "drum_gauge_model: %s lacks %s", params_path, name_of(first_missing(seen)));
        if (trim_seen != {64{1'b1}})
            $fatal(1, "drum_gauge_model: %s lacks cs_trim_%02d", params_path, first_missing_trim(trim_seen));
        if (ota1_tau_s <= 0.0 || ota2_tau_s <= 0.0 || ota1_slew_v_per_s <= 0.0 || ota2_slew_v_per_s <= 0.0 ||
            ota1_gain <= 0.0 || ota2_gain <= 0.0 || cs_f <= 0.0 || vref_diff_v <= 0.0)
            $fatal(1, "drum_gauge_model: %s holds a gain, time constant, slew, capacitance or %s",
                   params_path, "reference that is not positive");
    endtask

    function automatic string name_of(input integer index);
        case (index)
            0: return "vref_diff_v";
            1: return "gain1";
            2: return "offset_in_v";
            3: return "dac1_v";
            4: return "gain2";
            5: return "dac2_v";
            6: return "cs_f";
            7: return "cs1_over_cf1";
            8: return "cd1_over_cf1";
            9: return "cs2_over_cf2";
            10: return "cd2_over_cf2";
            11: return "ota1_gain";
            12: return "ota1_tau_s";
            13: return "ota1_slew_v_per_s";
            14: return "ota1_noise_v";
            15: return "ota2_gain";
            16: return "ota2_tau_s";
            17: return "ota2_slew_v_per_s";
            18: return "comparator_offset_v";
            19: return "comparator_hysteresis_v";
            20: return "temp_c";
            default: return "?";
        endcase
    endfunction

    function automatic integer first_missing(input bit [31:0] seen);
        for (int i = 0; i < 21; i++)
            if (!seen[i])
                return i;
        return -1;
    endfunction

    function automatic integer first_missing_trim(input bit [63:0] seen);
        for (int i = 0; i < 64; i++)
            if (!seen[i])
                return i;
        return -1;
    endfunction

    initial begin
        params_path = PARAMS;
        void'($value$plusargs("params=%s", params_path));
        seed_state = SEED;
        v1 = 0.0;
        v2 = 0.0;
        vin_fall = 0.0;
        t_fall = 0.0;
        decision = -1;
        chop = 1;
        BS = 1'b0;
        read_params();

        // Leakage from finite OTA gain
        // Each cycle the input capacitors are reset with the summing node's error of
        // v/A on them, so that charge leaves the integrator.
        leak1 = 1.0 - (cs1_over_cf1 + cd1_over_cf1) / ota1_gain;
        leak2 = 1.0 - (cs2_over_cf2 + cd2_over_cf2) / ota2_gain;

        // Input-referred noise per cycle, an estimate
        noise_ktc_v = $sqrt(BOLTZMANN * (temp_c + 273.15) / cs_f);
        noise_dac_v = noise_ktc_v * $sqrt(cd1_over_cf1 / cs1_over_cf1);
        noise_ota_v = ota1_noise_v / (1.0 + cs1_over_cf1 + cd1_over_cf1) *
                      (cs1_over_cf1 + cd1_over_cf1) / (2.0 * cs1_over_cf1);
        noise_in_v = $sqrt(noise_ktc_v * noise_ktc_v + noise_dac_v * noise_dac_v + noise_ota_v * noise_ota_v);
        $display("drum_gauge_model: %s, seed %0d, noise estimate %.2f uV rms a cycle (kT/C %.2f, DAC %.2f, OTA %.2f)",
                 params_path, SEED, noise_in_v * 1e6, noise_ktc_v * 1e6, noise_dac_v * 1e6, noise_ota_v * 1e6);
    end

    // Record phase 2's starting input
    always @(negedge CLK) begin
        vin_fall = VSHP - VSHN;
        t_fall = $realtime;
    end

    // Close phase 2 and decide
    always @(posedge CLK) begin : cycle
        real input_v, reference, target1, target2, window_s, step1, step2, level;
        integer hv_sign, chop_in_sign;
        if (t_fall > 0.0) begin
            // Reverse both choppers
            // The HV chopper and chop_in change state together, so the charge keeps its sign.
            chop = -chop;
            hv_sign = chop;
            chop_in_sign = chop;

            // Integrate phase 2 of the ending cycle
            input_v = 0.5 * (vin_fall + (VSHP - VSHN)) + offset_in_v + noise_in_v * normal_sample();
            reference = (VREFP - VREFN) / vref_diff_v;
            target1 = leak1 * v1 + gain1 * cs_trim[TRIM] * (hv_sign * chop_in_sign) * input_v +
                      dac1_v * reference * decision;
            target2 = leak2 * v2 + gain2 * v1 + dac2_v * reference * decision;
            window_s = ($realtime - t_fall) * 1e-9 - GAPS_S;

            // Settle both OTAs
            // chop_out reverses ota1's output every cycle, so its step runs from -v1 to the target.
            step1 = target1 + v1;
            step2 = target2 - v2;
            v1 = target1 - settle_residual(step1, ota1_tau_s, ota1_slew_v_per_s, window_s);
            v2 = target2 - settle_residual(step2, ota2_tau_s, ota2_slew_v_per_s, window_s);
        end

        // Decide on OUT2N - OUT2P, holding the last decision within the hysteresis
        level = -v2 - comparator_offset_v;
        if (decision > 0)
            decision = (level > -0.5 * comparator_hysteresis_v) ? 1 : -1;
        else
            decision = (level > 0.5 * comparator_hysteresis_v) ? 1 : -1;
        BS <= #2 (decision > 0);
    end

endmodule
