// Decimator testbench around the model
`timescale 1ns/1ps

module decimator_tb;

    localparam int OSR = 256;
    localparam int TAPS = 3 * OSR;
    localparam int HISTORY = 4 * OSR;
    localparam int START_WORDS = 2;
    localparam int WORDS = 16;
    localparam real READING_MV = 75.0;

    // Three integrator registers stand between a sample and the combs.
    localparam int PIPELINE = 3;

    // Hold the mean reading within 1% of full scale of the applied input, the whole modulator's limit.
    localparam real BAND_MV = 0.5;

    real        vshp, vshn;
    real        vbat = 3.7, vdd = 1.8, vrefp = 1.15, vrefn = 0.65;
    real        vin_mv = 0.0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] trim = 6'd32;
    logic       model_bs;
    logic       pattern_bs = 1'b0;
    logic       use_pattern = 1'b0;
    logic       bs;

    logic signed [15:0] dout;
    logic               dout_valid;

    longint weight[TAPS];
    longint weight_sum = 0;
    int     history[HISTORY];
    int     recorded = 0;
    int     valid_from = 0;
    int     cycles = 0;
    bit     expected_strobe;
    int     expected;

    int failures = 0;
    int words_checked = 0;
    int case_words = 0;
    real case_sum = 0.0;
    bit  sine_on = 1'b0;
    real sine_amplitude_mv = 0.0;
    int  sine_period = 1;

    assign vshp = vbat / 2 + vin_mv * 0.5e-3;
    assign vshn = vbat / 2 - vin_mv * 0.5e-3;
    assign bs = use_pattern ? pattern_bs : model_bs;

    drum_gauge_model #(.SEED(1)) model (
        .VSHP(vshp), .VSHN(vshn), .VBAT(vbat), .VDD(vdd), .VREFP(vrefp), .VREFN(vrefn),
        .CLK(clk), .TRIM(trim), .BS(model_bs)
    );

    sinc3_decimator dut (.clk, .rst_n, .bs, .dout, .dout_valid);

    always #500 clk = ~clk;

    // Build the sinc3 weights as three boxcars convolved
    initial begin
        longint box[TAPS];
        longint pair[TAPS];
        for (int i = 0; i < TAPS; i++) box[i] = (i < OSR) ? 1 : 0;
        for (int i = 0; i < TAPS; i++) begin
            pair[i] = 0;
            for (int j = 0; j <= i; j++) pair[i] += box[j] * box[i - j];
        end
        for (int i = 0; i < TAPS; i++) begin
            weight[i] = 0;
            for (int j = 0; j <= i; j++) weight[i] += pair[j] * box[i - j];
            weight_sum += weight[i];
        end

        // Check the table against its known sum
        if (weight_sum != longint'(OSR) ** 3) begin
            failures++;
            $display("decimator: sinc3 weights sum to %0d, not %0d", weight_sum, longint'(OSR) ** 3);
        end
    end

    // Reference word from the last samples
    function automatic int reference_word(int newest);
        longint sum = 0;
        longint scaled;
        for (int m = 0; m < TAPS; m++) begin
            int index = newest - m;
            sum += weight[m] * ((index < valid_from) ? -1 : history[index % HISTORY]);
        end
        scaled = sum >>> 9;
        return (scaled > 32767) ? 32767 : int'(scaled);
    endfunction

    // Count cycles since the release, and forget the samples at each reset
    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            cycles = 0;
            valid_from = recorded;
        end else begin
            cycles++;
        end
    end

    // Check the strobe and word, then take the sample as the decimator does
    always @(negedge clk) begin
        if (cycles > 0) begin
            expected_strobe = (cycles % OSR == 0);
            if ((^{dout, dout_valid}) === 1'bx) begin
                failures++;
                $display("decimator: unknown output at %0t", $time);
            end else if (dout_valid !== expected_strobe) begin
                failures++;
                $display("decimator: dout_valid = %b after %0d cycles", dout_valid, cycles);
            end else if (dout_valid) begin
                expected = reference_word(recorded - 1 - PIPELINE);
                words_checked++;
                if (dout != expected) begin
                    failures++;
                    if (failures <= 20)
                        $display("decimator: word %0d is %0d, expected %0d", cycles / OSR, dout, expected);
                end
                if (cycles / OSR > START_WORDS) begin
                    case_sum += real'(dout) / 32768.0 * READING_MV;
                    case_words++;
                end
            end
        end
        history[recorded % HISTORY] = (rst_n === 1'b1 && bs === 1'b1) ? 1 : -1;
        recorded++;
    end

    // Move the sine input once a cycle, after the rising edge
    always @(posedge clk) begin
        if (sine_on) begin
            #100 vin_mv = sine_amplitude_mv * $sin(2.0 * 3.141592653589793 * cycles / sine_period);
        end
    end

    // Reset the decimator and run a number of words
    task automatic run_words(input int count);
        @(posedge clk);
        #200 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #200 rst_n = 1'b1;
        case_words = 0;
        case_sum = 0.0;
        repeat (count * OSR) @(posedge clk);
        @(negedge clk);
        #100;
    endtask

    // DC input through the model, with the band where it lies within full scale
    task automatic dc_case(input real mv, input bit in_range);
        real mean_mv;
        vin_mv = mv;
        run_words(START_WORDS + WORDS);
        mean_mv = case_sum / case_words;
        if (in_range && (mean_mv - mv > BAND_MV || mv - mean_mv > BAND_MV)) begin
            failures++;
            $display("decimator: reading %.3f mV at %.1f mV is outside +-%.2f mV", mean_mv, mv, BAND_MV);
        end
        $display("decimator: dc %+.1f mV, %0d words, mean reading %+.3f mV, %0d failures so far",
                 mv, case_words, mean_mv, failures);
    endtask

    // Fixed bitstream in place of the model
    task automatic pattern_case(input string name, input int mode);
        logic [15:0] lfsr = 16'hace1;
        use_pattern = 1'b1;
        fork
            begin
                run_words(START_WORDS + 4);
            end
            begin
                forever begin
                    @(posedge clk);
                    #20;
                    case (mode)
                        0: pattern_bs = 1'b0;
                        1: pattern_bs = 1'b1;
                        default: begin
                            pattern_bs = lfsr[0];
                            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                        end
                    endcase
                end
            end
        join_any
        disable fork;
        use_pattern = 1'b0;
        $display("decimator: pattern %s, %0d words, %0d failures so far", name, case_words, failures);
    endtask

    real dc_points[9] = '{-50.0, -40.0, -25.0, -10.0, 0.0, 10.0, 25.0, 40.0, 50.0};
    real overrange_points[4] = '{-60.0, 60.0, -70.0, 70.0};
    int  expected_words;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("decimator: %0d words a case after %0d start-up words, band +-%.2f mV", WORDS, START_WORDS,
                 BAND_MV);

        // DC across full scale
        foreach (dc_points[i]) dc_case(dc_points[i], 1'b1);

        // DC beyond full scale, words only
        foreach (overrange_points[i]) dc_case(overrange_points[i], 1'b0);

        // Slow sine, words only
        sine_amplitude_mv = 40.0;
        sine_period = 20 * OSR;
        sine_on = 1'b1;
        run_words(START_WORDS + 2 * WORDS);
        sine_on = 1'b0;
        vin_mv = 0.0;
        $display("decimator: sine of 40 mV over %0d cycles, %0d words, %0d failures so far",
                 sine_period, case_words, failures);

        // Saturation, negative full scale and a random stream
        pattern_case("all ones", 1);
        pattern_case("all zeros", 0);
        pattern_case("random", 2);

        // Every word must have been checked
        expected_words = ($size(dc_points) + $size(overrange_points)) * (START_WORDS + WORDS)
                         + START_WORDS + 2 * WORDS + 3 * (START_WORDS + 4);
        if (words_checked != expected_words) begin
            failures++;
            $display("decimator: %0d words checked, expected %0d", words_checked, expected_words);
        end
        $display("decimator: %0d words checked", words_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
