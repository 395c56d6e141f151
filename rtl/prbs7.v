`default_nettype none

module prbs7 (
    input  wire clk,
    input  wire reset,
    output wire data
);

    reg [7:1] q;

    // x^7 + x^6 + 1 from the all-ones seed, shifting q1 towards q7
    always @(posedge clk or posedge reset) begin
        if (reset)
            q <= 7'b1111111;
        else
            q <= {q[6:1], q[7] ^ q[6]};
    end

    assign data = q[7];

endmodule

`default_nettype wire
