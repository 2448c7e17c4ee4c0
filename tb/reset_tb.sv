// Decimator reset test
`timescale 1ns/1ps

module reset_tb;

    localparam int OSR = 256;
    localparam int WORDS = 4;

    logic               clk = 1'b0;
    logic               rst_n = 1'bx;
    logic               bs = 1'bx;
    logic signed [15:0] dout;
    logic               dout_valid;

    int unsigned unknown_outputs = 0;
    int unsigned checks = 0;
    int unsigned strobes = 0;
    logic        checking = 1'b0;
    logic [15:0] pattern = 16'hace1;

    sinc3_decimator dut (.clk, .rst_n, .bs, .dout, .dout_valid);

    always #500 clk = ~clk;

    // Check the outputs at every edge once reset has been seen
    always @(clk) begin
        if (checking) begin
            checks++;
            if ((^{dout, dout_valid}) === 1'bx) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("reset: unknown output at %0t, dout = %b, dout_valid = %b",
                             $time, dout, dout_valid);
            end
            if (!clk && dout_valid === 1'b1) strobes++;
        end
    end

    // Release reset and drive a known bitstream
    task automatic run_bits(input int cycles);
        @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (cycles) begin
            bs = pattern[0];
            pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            @(posedge clk);
            #20;
        end
        @(negedge clk);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Start with every state, reset and bs unknown
        $display("reset: 3 cycles with rst_n and bs unknown");
        repeat (3) @(posedge clk);

        // Assert reset with bs floating
        #20 rst_n = 1'b0;
        bs = 1'bz;
        @(posedge clk);
        checking = 1'b1;
        $display("reset: reset asserted with bs floating, checking outputs from %0t", $time);
        repeat (2) @(posedge clk);

        // Release and run a few words and a half
        $display("reset: released, running %0d words and a half", WORDS);
        run_bits(WORDS * OSR + OSR / 2);

        // Reset again mid-word with bs unknown
        #20 rst_n = 1'b0;
        bs = 1'bx;
        $display("reset: asserted again with bs unknown");
        repeat (OSR / 2) @(posedge clk);
        $display("reset: released, running %0d words", WORDS);
        run_bits(WORDS * OSR);

        $display("reset: %0d edges checked, %0d strobes", checks, strobes);
        $display("unknown_outputs = %0d", unknown_outputs);

        // Stop with an error if the words did not come, since a silent block has no unknown output either
        if (strobes != 2 * WORDS)
            $fatal(1, "reset: expected %0d strobes, saw %0d", 2 * WORDS, strobes);
        $finish;
    end

endmodule
