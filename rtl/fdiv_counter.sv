module fdiv_counter #(
    parameter int WIDTH = 10
) (
    input  logic             ref_rst_n,
    input  logic             fdiv_rst_n,
    input  logic             fdiv3,
    input  logic             ref_clk,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] next_binary;

    // fdiv domain
    assign next_binary = binary + 1'b1;

    always_ff @(posedge fdiv3 or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= next_binary;
            gray   <= next_binary ^ (next_binary >> 1);
        end
    end

    // crossing into the reference domain
    // a sample taken while the gray count moves reads either the old or the new value
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign decoded[i] = ^gray_sync[WIDTH-1:i];
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            count <= '0;
        else
            count <= decoded;
    end

endmodule
