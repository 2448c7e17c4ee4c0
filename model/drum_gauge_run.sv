// drum-gauge model run
`timescale 1ns/1ps

module drum_gauge_run;

    localparam real PI = 3.14159265358979;

    real vshp, vshn, vbat, vdd, vrefp, vrefn;
    logic clk;
    logic [5:0] trim;
    logic bs;

    integer cycles, code, step_cycle, handle, cycle;
    real vin_mv, amplitude_mv, frequency_hz, step_mv, common_mode;
    string bits_path;

    drum_gauge_model dut (
        .VSHP(vshp), .VSHN(vshn), .VBAT(vbat), .VDD(vdd), .VREFP(vrefp), .VREFN(vrefn),
        .CLK(clk), .TRIM(trim), .BS(bs)
    );

    // Read the run settings
    initial begin
        cycles = 1000;
        code = 32;
        vin_mv = 0.0;
        amplitude_mv = 0.0;
        frequency_hz = 0.0;
        step_cycle = -1;
        step_mv = 0.0;
        vbat = 3.7;
        vdd = 1.8;
        bits_path = "bits.txt";
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("vin_mv=%f", vin_mv));
        void'($value$plusargs("amplitude_mv=%f", amplitude_mv));
        void'($value$plusargs("frequency_hz=%f", frequency_hz));
        void'($value$plusargs("step_cycle=%d", step_cycle));
        void'($value$plusargs("step_mv=%f", step_mv));
        void'($value$plusargs("vbat=%f", vbat));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("bits=%s", bits_path));
        if (code < 0 || code > 63)
            $fatal(1, "drum_gauge_run: trim code %0d is outside 0 to 63", code);
        trim = code[5:0];
        vrefp = 1.15;
        vrefn = 0.65;
        common_mode = vbat - 0.1;
        vshp = common_mode + 0.5e-3 * vin_mv;
        vshn = common_mode - 0.5e-3 * vin_mv;
        clk = 1'b0;
        handle = $fopen(bits_path, "w");
        if (handle == 0)
            $fatal(1, "drum_gauge_run: cannot write %s", bits_path);
    end

    // 1 MHz clock, first rise at 500 ns
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // Move the input a quarter period before each edge
    always begin
        #250;
        begin : input_update
            real t_s, level_mv;
            t_s = $realtime * 1e-9;
            level_mv = vin_mv + amplitude_mv * $sin(2.0 * PI * frequency_hz * t_s);
            if (step_cycle >= 0 && t_s >= (step_cycle + 0.5) * 1e-6)
                level_mv = step_mv;
            vshp = common_mode + 0.5e-3 * level_mv;
            vshn = common_mode - 0.5e-3 * level_mv;
        end
        #250;
    end

    // Sample BS where CLK falls, as the decimator does
    initial begin
        cycle = 0;
        @(posedge clk);
        while (cycle < cycles) begin
            @(negedge clk);
            $fwrite(handle, "%0d\n", bs);
            cycle++;
        end
        $fwrite(handle, "# end %0d bits\n", cycles);
        $fclose(handle);
        $finish;
    end

endmodule
