`timescale 1ns/1ps

// Unknown output bits of hoist_seq under reset and after release
module hoist_seq_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       stop;
    logic [2:0] code;
    wire  [6:0] on;
    wire  [2:0] pre;
    wire        oen;
    wire        shtn;
    wire        tmo;

    integer unknown_bits = 0;
    integer samples = 0;

    hoist_seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .stop(stop), .code(code),
        .on(on), .pre(pre), .oen(oen), .shtn(shtn), .tmo(tmo)
    );

    always #5 clk = ~clk;

    task automatic sample(input string where);
        logic [14:0] outputs;
        integer found;
        outputs = {on, pre, oen, shtn, tmo};
        found = 0;
        for (int bit_index = 0; bit_index < 15; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                found = found + 1;
        if (found > 0)
            $display("unknown %s at %0t: on=%b pre=%b oen=%b shtn=%b tmo=%b",
                     where, $time, on, pre, oen, shtn, tmo);
        unknown_bits = unknown_bits + found;
        samples = samples + 1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        start = 1'b1;
        stop = 1'b0;
        code = 3'd7;
        // Drive reset low after every process has reached its event control, because a
        // change inside the first time step could otherwise be missed by the flops.
        #0 rst_n = 1'b0;

        // Before the first clock edge only the asynchronous reset can define the outputs.
        #2 sample("before the first edge");

        repeat (8) begin
            @(negedge clk);
            start = ~start;
            stop = ~stop;
            code = code + 3'd3;
            #1 sample("in reset");
        end

        // Release with defined inputs
        start = 1'b0;
        stop = 1'b0;
        code = 3'd0;
        @(negedge clk);
        #1 rst_n = 1'b1;
        repeat (5) begin
            @(negedge clk);
            sample("after release");
        end

        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish(0);
    end

endmodule
