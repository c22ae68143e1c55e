module detector_check (
    input  logic rst_n,
    input  logic fdiv_rst_n,
    input  logic ref_clk,
    input  logic fdiv3,
    input  logic check,
    input  logic pfd_en,
    input  logic up1,
    input  logic dn1,
    input  logic up2,
    input  logic dn2,
    output logic hold
);

    // Compare each detector with its twin rather than look for any active
    // output. Paired on one reference edge, the two differ only in the VCO
    // period after fdiv1, whatever their error in acquisition. A cycle apart,
    // they differ everywhere but in that period.
    logic differ;

    assign differ = (up1 ^ up2) | (dn1 ^ dn2);

    // First instant, the reference's falling edge. The late sample's second
    // stage takes the same edge, half a period after its first, so a slip
    // seen only at fdiv3 drops the detectors a period sooner.
    logic differ_mid;
    logic late_meta;
    logic late_seen;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            differ_mid <= 1'b0;
            late_seen  <= 1'b0;
        end else begin
            differ_mid <= differ;
            late_seen  <= late_meta;
        end
    end

    // Second instant, fdiv3's falling edge, twelve VCO periods after fdiv1.
    // It sees the slips that fall between up1's end and dn2's start at coarse 2,
    // through up1 of the next reference period. A sample is kept only once the
    // detectors have run a whole fdiv period since their release.
    logic differ_late;

    always_ff @(negedge fdiv3 or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n)
            differ_late <= 1'b0;
        else
            differ_late <= differ & pfd_en;
    end

    // crossings into the reference domain
    logic enable_meta;
    logic enable_seen;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            late_meta   <= 1'b0;
            enable_meta <= 1'b0;
            enable_seen <= 1'b0;
        end else begin
            late_meta   <= differ_late;
            enable_meta <= pfd_en;
            enable_seen <= enable_meta;
        end
    end

    // two periods in a row drop the detectors, held until their reset is seen
    logic active;
    logic streak;

    assign active = enable_seen & (differ_mid | late_seen);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            streak <= 1'b0;
            hold   <= 1'b0;
        end else if (!check) begin
            streak <= 1'b0;
            hold   <= 1'b0;
        end else if (hold) begin
            streak <= 1'b0;
            if (!enable_seen)
                hold <= 1'b0;
        end else if (active && streak) begin
            streak <= 1'b0;
            hold   <= 1'b1;
        end else begin
            streak <= active;
        end
    end

endmodule
