// Single registers of types that the written libraries do and do not hold.
module rising (
    input  wire clk,
    input  wire d,
    output reg  q
);
    always @(posedge clk)
        q <= d;
endmodule

module falling (
    input  wire clk,
    input  wire d,
    output reg  q
);
    always @(negedge clk)
        q <= d;
endmodule

module reset_high (
    input  wire clk,
    input  wire reset,
    input  wire d,
    output reg  q
);
    always @(posedge clk or posedge reset)
        if (reset)
            q <= 1'b0;
        else
            q <= d;
endmodule

module enabled (
    input  wire clk,
    input  wire enable,
    input  wire d,
    output reg  q
);
    always @(posedge clk)
        if (enable)
            q <= d;
endmodule
