// Self-checking testbench of the sinc3 decimator against its behavioural model
`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD = 390.625;
    localparam int  RATIO  = 32;

    logic               clk       = 1'b0;
    logic               rst_n     = 1'b0;
    logic               bitstream = 1'bx;
    logic signed [16:0] data;
    logic               valid;
    int                 expected;
    logic               expected_valid;

    decimator dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .bitstream (bitstream),
        .data      (data),
        .valid     (valid)
    );

    decimator_model model (
        .clk       (clk),
        .rst_n     (rst_n),
        .bitstream (bitstream),
        .data      (expected),
        .valid     (expected_valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // comparison at every falling edge
    int   failures        = 0;
    int   unknown_outputs = 0;
    int   outputs_checked = 0;
    logic released        = 1'b0;
    int   history [$];

    always @(posedge rst_n) released = 1'b1;

    always @(negedge clk) begin
        if (released) begin
            for (int i = 0; i < 17; i++)
                if ($isunknown(data[i])) unknown_outputs++;
            if ($isunknown(valid)) unknown_outputs++;
        end
        if (valid !== expected_valid || (expected_valid && $signed(data) != expected)) begin
            failures++;
            $display("FAIL at %0.3f ns: valid %b data %0d, model valid %b data %0d",
                     $realtime, valid, $signed(data), expected_valid, expected);
        end
        if (expected_valid) begin
            outputs_checked++;
            history.push_back(int'($signed(data)));
        end
    end

    // known answers, independent of the model
    // Icarus 13 crashes on a queue argument given as an assignment pattern,
    // so the first outputs expected are set in known before the call.
    int known [$];

    task automatic expect_outputs(string what);
        if (history.size() < known.size()) begin
            failures++;
            $display("FAIL %s: %0d outputs, expected at least %0d", what, history.size(), known.size());
            return;
        end
        foreach (known[i])
            if (history[i] != known[i]) begin
                failures++;
                $display("FAIL %s: output %0d is %0d, expected %0d", what, i, history[i], known[i]);
            end
    endtask

    task automatic expect_last(string what, int value);
        if (history.size() == 0 || history[$] != value) begin
            failures++;
            $display("FAIL %s: last output %0d, expected %0d", what,
                     history.size() ? history[$] : 0, value);
        end
    endtask

    // stimulus: the modulator's bit changes 10 ns after its rising edge,
    // which is the falling edge of clk
    typedef enum {ONES, ZEROS, ALTERNATING, RANDOM, DENSE} pattern_t;
    logic [15:0] lfsr = 16'hace1;

    task automatic drive(pattern_t pattern, int count);
        repeat (count) begin
            @(negedge clk);
            #10;
            case (pattern)
                ONES:        bitstream = 1'b1;
                ZEROS:       bitstream = 1'b0;
                ALTERNATING: bitstream = (bitstream === 1'b1) ? 1'b0 : 1'b1;
                RANDOM: begin
                    lfsr      = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                    bitstream = lfsr[0];
                end
                DENSE: begin
                    lfsr      = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                    bitstream = lfsr[0] | lfsr[7];
                end
            endcase
        end
    endtask

    initial begin
        $display("decimator_tb: sinc3 by %0d, clock period %0.3f ns", RATIO, PERIOD);

        // start in reset with the bit unknown, release off the clock edge
        #(3 * PERIOD + 77.0);
        bitstream = 1'b1;
        #20;
        rst_n = 1'b1;
        history.delete();

        drive(ONES, 8 * RATIO);
        known = '{5984, 27808, 32768, 32768, 32768, 32768, 32768};
        expect_outputs("all ones after reset");
        history.delete();

        drive(ZEROS, 8 * RATIO);
        expect_last("all zeros", -32768);
        history.delete();

        drive(ALTERNATING, 8 * RATIO);
        expect_last("alternating", 0);

        drive(RANDOM, 64 * RATIO);
        drive(DENSE, 16 * RATIO + 13);

        // reset asserted in the middle of a block, between edges
        #(0.3 * PERIOD);
        rst_n = 1'b0;
        drive(RANDOM, 3);
        #(0.2 * PERIOD);
        bitstream = 1'b1;
        rst_n = 1'b1;
        history.delete();
        drive(ONES, 8 * RATIO);
        known = '{5984, 27808, 32768, 32768, 32768, 32768, 32768};
        expect_outputs("all ones after a reset in the run");

        drive(RANDOM, 40 * RATIO + 7);

        // a reset pulse shorter than a clock period
        #(0.1 * PERIOD);
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        drive(RANDOM, 40 * RATIO);

        // let the last block come out
        drive(RANDOM, 4);

        if (outputs_checked == 0) begin
            failures++;
            $display("FAIL no output was checked");
        end
        $display("outputs_checked = %0d", outputs_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
