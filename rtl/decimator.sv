// The decimator turns the modulator's one-bit stream into 17-bit samples at
// 80 kHz through a sinc3 filter by 32. Three integrators add +1 or -1 for
// each bit, every 32nd clock the decimation register takes the last sum, and
// on the next clock three combs difference it into data with a one-clock
// valid strobe. clk is the modulator clock inverted at the top level, so the
// bit is taken half a period after the comparator decides.
module decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bitstream,
    output logic signed [16:0] data,
    output logic               valid
);

    localparam int WIDTH = 17;

    // reset synchroniser
    logic [1:0] reset_stages;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_stages <= '0;
        else        reset_stages <= {reset_stages[0], 1'b1};
    end

    assign reset_n = reset_stages[1];

    // integrators at fs
    // Each integrator adds the new sum of the one before it, so the 32nd bit
    // of a block is already in the value that the decimation register takes.
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] step, sum1, sum2, sum3;

    assign step = bitstream ? WIDTH'(1) : -WIDTH'(1);
    assign sum1 = integrator1 + step;
    assign sum2 = integrator2 + sum1;
    assign sum3 = integrator3 + sum2;

    // decimation by 32
    logic [4:0]              phase;
    logic                    comb_enable;
    logic signed [WIDTH-1:0] decimated;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase       <= '0;
            comb_enable <= 1'b0;
            decimated   <= '0;
        end else begin
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
            phase       <= phase + 5'd1;
            comb_enable <= &phase;
            if (&phase) decimated <= sum3;
        end
    end

    // combs at fs/32
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    assign comb1 = decimated - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= comb_enable;
            if (comb_enable) begin
                delay1 <= decimated;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end

endmodule
