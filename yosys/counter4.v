// 4-bit counter with enable
module counter4 (
    input  wire       clk,
    input  wire       en,
    output reg  [3:0] count,
    output wire       wrap
);

    // Flag the cycle that takes the count from 15 to 0
    assign wrap = en & (&count);

    always @(posedge clk)
        if (en)
            count <= count + 4'd1;

endmodule
