// Production trim testbench
`timescale 1ns/1ps

module trim_tb;

    parameter integer SEED = 1;

    localparam integer OSR = 256;
    localparam integer START_WORDS = 2;
    localparam integer RESET_CYCLES = 8;

    real vin_mv, vcm, vbat, vdd;
    real vshp, vshn;
    integer trim_code, words, out_file;
    integer valid_count = 0;
    integer written = 0;
    integer cycles = 0;
    string out_path;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [5:0] trim;
    logic bs;
    logic signed [15:0] dout;
    logic dout_valid;

    drum_gauge_model #(.SEED(SEED)) dut (
        .VSHP(vshp), .VSHN(vshn), .VBAT(vbat), .VDD(vdd), .VREFP(1.15), .VREFN(0.65),
        .CLK(clk), .TRIM(trim), .BS(bs)
    );

    sinc3_decimator decimator (
        .clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dout_valid(dout_valid)
    );

    // Read the operating point
    initial begin
        if (!$value$plusargs("vin_mv=%f", vin_mv)) $fatal(1, "trim_tb: +vin_mv= is missing");
        if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "trim_tb: +vcm= is missing");
        if (!$value$plusargs("vbat=%f", vbat)) $fatal(1, "trim_tb: +vbat= is missing");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "trim_tb: +vdd= is missing");
        if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "trim_tb: +trim= is missing");
        if (!$value$plusargs("words=%d", words)) $fatal(1, "trim_tb: +words= is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "trim_tb: +out= is missing");
        if (trim_code < 0 || trim_code > 63) $fatal(1, "trim_tb: trim code %0d outside 0 to 63", trim_code);
        if (words < 1) $fatal(1, "trim_tb: +words= must be at least 1");

        trim = trim_code[5:0];
        vshp = vcm + vin_mv * 0.5e-3;
        vshn = vcm - vin_mv * 0.5e-3;
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "trim_tb: cannot write %s", out_path);
        $fdisplay(out_file, "# drum_gauge_model and sinc3_decimator, %0.4f mV at %0.3f V common mode, trim %0d, seed %0d",
                  vin_mv, vcm, trim_code, SEED);
        $display("trim_tb: %0.4f mV, trim %0d, seed %0d, %0d words after %0d start-up words",
                 vin_mv, trim_code, SEED, words, START_WORDS);
    end

    // Run a 1 MHz clock
    always #500 clk = ~clk;

    // Release reset at a falling edge
    initial begin
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
    end

    // Collect words at the falling edge
    always @(negedge clk) begin
        cycles = cycles + 1;
        if (rst_n && $isunknown(bs)) $fatal(1, "trim_tb: BS is unknown at cycle %0d", cycles);
        if (rst_n && dout_valid) begin
            if ($isunknown(dout)) $fatal(1, "trim_tb: dout is unknown at cycle %0d", cycles);
            valid_count = valid_count + 1;
            if (valid_count > START_WORDS) begin
                $fdisplay(out_file, "%0d", dout);
                written = written + 1;
            end
            if (written == words) begin
                $fdisplay(out_file, "# end %0d words", written);
                $fclose(out_file);
                $finish;
            end
        end
        if (cycles > RESET_CYCLES + (words + START_WORDS + 2) * OSR)
            $fatal(1, "trim_tb: only %0d of %0d words after %0d cycles", written, words, cycles);
    end

endmodule
