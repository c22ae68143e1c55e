module reference_watchdog (
    input  logic rst_n,
    input  logic ref_clk,
    input  logic fdiv1,
    output logic stalled
);

    // reference edge count, two-bit gray
    logic [1:0] ref_gray;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_gray <= 2'b00;
        else
            ref_gray <= {ref_gray[0], ~ref_gray[1]};
    end

    // fdiv domain
    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] gray_last;
    logic [1:0] quiet;
    logic [1:0] resumed;
    logic       moved;

    assign moved = gray_sync != gray_last;

    always_ff @(posedge fdiv1 or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 2'b00;
            gray_sync <= 2'b00;
            gray_last <= 2'b00;
            quiet     <= 2'd0;
            resumed   <= 2'd0;
            stalled   <= 1'b0;
        end else begin
            gray_meta <= ref_gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;

            if (moved) begin
                quiet <= 2'd0;
                if (stalled) begin
                    resumed <= resumed + 1'b1;
                    if (resumed == 2'd3)
                        stalled <= 1'b0;
                end
            end else if (quiet == 2'd3) begin
                stalled <= 1'b1;
                resumed <= 2'd0;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule
