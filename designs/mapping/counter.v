// Counter, scan register and latch for checking that synthesis maps onto the written cells.
module counter (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       enable,
    input  wire       scan_enable,
    input  wire       scan_in,
    input  wire       data_in,
    input  wire       latch_enable,
    input  wire       latch_data,
    output reg  [3:0] count,
    output reg        data_out,
    output reg        latch_out
);

    // COUNTER
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

    // SCAN REGISTER
    always @(posedge clk)
        data_out <= scan_enable ? scan_in : data_in;

    // LATCH
    always @(*)
        if (latch_enable)
            latch_out = latch_data;

endmodule
