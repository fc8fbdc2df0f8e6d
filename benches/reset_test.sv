`timescale 1ns/1ps

module reset_test;

    localparam int OUTPUTS = 17;
    localparam int LONG_RUN = 5000;   // cycles after the start

    logic       clk = 1'b0;
    logic       rst_n;              // x until reset is asserted
    logic       start = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] trim_i, trim_q;
    logic       cal_en, sel_q, az, blk_en, done;
    logic [7:0] noise = 8'hA5;
    int         unknown = 0;

    calctrl dut (.*);

    always #25 clk = ~clk;          // 20 MHz

    // cmp from a fixed LFSR, changed away from the sampling edge
    always @(negedge clk) begin
        noise <= {noise[6:0], noise[7] ^ noise[5] ^ noise[4] ^ noise[3]};
        cmp   <= noise[0];
    end

    function automatic int unknown_bits(input logic [OUTPUTS-1:0] pins);
        int count = 0;
        for (int k = 0; k < OUTPUTS; k++)
            if (pins[k] !== 1'b0 && pins[k] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(input string point);
        int count;
        count = unknown_bits({trim_i, trim_q, cal_en, sel_q, az, blk_en, done});
        $display("%s: %0d of %0d output bits x or z", point, count, OUTPUTS);
        unknown += count;
    endtask

    initial begin
        // RESET WITHOUT A CLOCK EDGE
        #1 rst_n = 1'b0;
        #10 check("reset, before the first clock edge");

        // RESET WITH THE CLOCK RUNNING
        repeat (10) @(negedge clk) start = ~start;
        repeat (10) @(negedge clk);
        check("reset, after 20 cycles");

        // RELEASE
        start = 1'b0;
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check("5 cycles after release");

        // START
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        repeat (10) @(negedge clk);
        check("10 cycles after a start");

        repeat (LONG_RUN) @(negedge clk);
        check($sformatf("%0d cycles after the start", LONG_RUN));

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
