module reference_watchdog (
    input  logic ref_rst_n,
    input  logic fdiv_rst_n,
    input  logic ref_clk,
    input  logic fdiv3,
    input  logic armed,
    output logic stalled
);

    // reference edge count, two-bit gray
    logic [1:0] ref_gray;
    logic       armed_ref;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_gray  <= 2'b00;
            armed_ref <= 1'b0;
        end else begin
            ref_gray  <= {ref_gray[0], ~ref_gray[1]};
            armed_ref <= armed;
        end
    end

    // fdiv domain
    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] gray_last;
    logic       armed_meta;
    logic       armed_sync;
    logic       quiet;
    logic [1:0] resumed;
    logic       moved;

    assign moved = gray_sync != gray_last;

    // A move reaches `moved` three fdiv edges after its reference edge, so two
    // quiet fdiv edges in a row mean four fdiv periods without a reference edge.
    // That also trips on an fdiv over twice the reference, which only a band
    // search can give, so the watchdog is armed while the loop runs.
    always_ff @(posedge fdiv3 or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            gray_meta  <= 2'b00;
            gray_sync  <= 2'b00;
            gray_last  <= 2'b00;
            armed_meta <= 1'b0;
            armed_sync <= 1'b0;
            quiet      <= 1'b0;
            resumed    <= 2'd0;
            stalled    <= 1'b0;
        end else begin
            gray_meta  <= ref_gray;
            gray_sync  <= gray_meta;
            gray_last  <= gray_sync;
            armed_meta <= armed_ref;
            armed_sync <= armed_meta;

            if (!armed_sync) begin
                quiet   <= 1'b0;
                resumed <= 2'd0;
                stalled <= 1'b0;
            end else if (moved) begin
                quiet <= 1'b0;
                if (stalled) begin
                    resumed <= resumed + 1'b1;
                    if (resumed == 2'd3)
                        stalled <= 1'b0;
                end
            end else if (quiet) begin
                stalled <= 1'b1;
                resumed <= 2'd0;
            end else begin
                quiet <= 1'b1;
            end
        end
    end

endmodule
