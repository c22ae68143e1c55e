module detector_check (
    input  logic rst_n,
    input  logic ref_clk,
    input  logic check,
    input  logic up1,
    input  logic dn1,
    input  logic up2,
    input  logic dn2,
    output logic hold
);

    // an output still high at mid-period means a slip, because every pulse has ended by then
    logic active_mid;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            active_mid <= 1'b0;
        else
            active_mid <= up1 | dn1 | up2 | dn2;
    end

    logic       active;
    logic       streak;
    logic [1:0] hold_timer;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            streak     <= 1'b0;
            hold_timer <= '0;
            hold       <= 1'b0;
        end else begin
            active <= active_mid;

            if (!check) begin
                streak     <= 1'b0;
                hold_timer <= '0;
                hold       <= 1'b0;
            end else if (hold) begin
                streak     <= 1'b0;
                hold_timer <= hold_timer - 1'b1;
                if (hold_timer == 2'd0)
                    hold <= 1'b0;
            end else if (active && streak) begin
                hold       <= 1'b1;
                hold_timer <= 2'd1;
                streak     <= 1'b0;
            end else begin
                streak <= active;
            end
        end
    end

endmodule
