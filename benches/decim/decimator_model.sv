// Behavioural sinc3 decimator by 32, written as the direct convolution
module decimator_model (
    input  logic clk,
    input  logic rst_n,
    input  logic bitstream,
    output int   data,
    output logic valid
);

    localparam int RATIO = 32;
    localparam int TAPS  = 3 * (RATIO - 1) + 1;

    int taps [TAPS];
    int samples [$];
    int edges;

    // taps of three boxcars of 32 in cascade
    initial begin
        foreach (taps[j]) taps[j] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                for (int c = 0; c < RATIO; c++)
                    taps[a + b + c]++;
    end

    // Block n ends with sample 32 n + 31. Samples before the reset count as zero.
    function automatic int block_output(int block);
        int last = RATIO * block + RATIO - 1;
        int sum  = 0;
        for (int j = 0; j < TAPS && j <= last; j++)
            sum += taps[j] * samples[last - j];
        return sum;
    endfunction

    initial begin
        data  = 0;
        valid = 1'b0;
    end

    always @(negedge rst_n) begin
        samples.delete();
        edges = 0;
        data  = 0;
        valid = 1'b0;
    end

    // The reset synchroniser takes two rising edges, so the first bit is
    // taken at the third edge with rst_n high. A block's output is valid
    // from the edge after its last bit.
    always @(posedge clk) begin
        if (rst_n) begin
            edges++;
            if (samples.size() > 0 && samples.size() % RATIO == 0) begin
                data  <= block_output(samples.size() / RATIO - 1);
                valid <= 1'b1;
            end else begin
                valid <= 1'b0;
            end
            if (edges >= 3) samples.push_back(bitstream ? 1 : -1);
        end
    end

endmodule
