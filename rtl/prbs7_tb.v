`default_nettype none

module prbs7_tb;

    reg clk = 1'b0;
    reg reset = 1'b1;
    wire data;
    integer count;
    integer index;

    prbs7 dut (
        .clk(clk),
        .reset(reset),
        .data(data)
    );

    always #1 clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%d", count))
            count = 127;
        if (count < 1)
            $fatal(1, "bits must be at least 1, got %0d", count);

        // hold the reset over the first rising edge and release it halfway to the next
        @(negedge clk);
        reset = 1'b0;

        for (index = 0; index < count; index = index + 1) begin
            if (data !== 1'b0 && data !== 1'b1)
                $fatal(1, "bit %0d is %b", index, data);
            $write("%b", data);
            @(negedge clk);
        end
        $write("\n");
        $finish(0);
    end

endmodule

`default_nettype wire
