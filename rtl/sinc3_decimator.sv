// Sinc3 decimator

module sinc3_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    output logic signed [15:0] dout,
    output logic               dout_valid
);

    localparam int OSR_BITS = 8;
    localparam int WIDTH = 3 * OSR_BITS + 1;

    logic                bs_sample;
    logic [OSR_BITS-1:0] count;
    logic [WIDTH-1:0]    integrator1, integrator2, integrator3;
    logic [WIDTH-1:0]    comb1_delay, comb2_delay, comb3_delay;
    logic [WIDTH-1:0]    comb1, comb2, comb3;

    // Sample the bitstream on the falling edge
    // BS moves a few ns after the rising edge, so a rising-edge capture would leave about 1 ns of hold.
    always_ff @(negedge clk) begin
        if (!rst_n) bs_sample <= 1'b0;
        else        bs_sample <= bs;
    end

    // Integrate at the clock rate
    // The filter counts bs as 0 and 1, so its sum lies in 0 to 2^24 and fits 25 bits unsigned.
    // The +-1 sum is twice that less 2^24, which leaves only the all-ones word to saturate.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + {{(WIDTH - 1){1'b0}}, bs_sample};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // Differentiate at the output rate
    assign comb1 = integrator3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    // Decimate by 256 and scale
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            count       <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            dout        <= '0;
            dout_valid  <= 1'b0;
        end else begin
            count      <= count + 1'b1;
            dout_valid <= &count;
            if (&count) begin
                comb1_delay <= integrator3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                dout        <= comb3[WIDTH-1] ? 16'sh7fff : {~comb3[WIDTH-2], comb3[WIDTH-3:OSR_BITS]};
            end
        end
    end

endmodule
