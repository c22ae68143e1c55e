module reset_synchroniser (
    input  logic clk,
    input  logic rst_n,
    output logic synced_rst_n
);

    // asserted at once, released on the second clock edge after rst_n rises
    logic released;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released     <= 1'b0;
            synced_rst_n <= 1'b0;
        end else begin
            released     <= 1'b1;
            synced_rst_n <= released;
        end
    end

endmodule
