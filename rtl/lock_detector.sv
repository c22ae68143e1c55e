module lock_detector #(
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   rst_n,
    input  logic                   ref_clk,
    input  logic                   run,
    input  logic [COUNT_WIDTH-1:0] fdiv_count,
    output logic                   locked,
    output logic                   lost,
    output logic                   timed_out
);

    localparam int WINDOW = 128;
    localparam int LOCK_WINDOWS = 4;
    localparam int MAX_WINDOWS = 16;
    localparam int RECENT = 5;

    logic [6:0]             timer;
    logic [COUNT_WIDTH-1:0] window_start;
    logic [COUNT_WIDTH-1:0] count;
    logic [1:0]             steady;
    logic [3:0]             windows;

    // running difference of divider edges and reference cycles, from its starting value
    logic signed [3:0]             drift;
    logic signed [COUNT_WIDTH+1:0] moved;
    logic                          within_one;
    logic                          beyond_two;

    assign count      = fdiv_count - window_start;
    assign moved      = {{(COUNT_WIDTH-2){drift[3]}}, drift} + $signed({2'b00, count})
                      - (COUNT_WIDTH+2)'(WINDOW);
    assign within_one = moved >= -1 && moved <= 1;
    assign beyond_two = moved >= 3 || moved <= -3;

    // From lock on, the difference counts from its value at lock. A ring
    // that starts to slip from one below that value would need 4 counts to
    // pass 3 from it, so a move of 3 within five windows is a loss too.
    // Single reference glitches step the difference by 1 and stay locked.
    // Every kept value lies within 2 of the reference, and a larger move is
    // lost anyway, so four bits hold the comparisons.
    logic [RECENT-1:0][3:0]        recent;
    logic [RECENT-1:0][3:0]        kept;
    logic [RECENT-1:0][3:0]        rebased;
    logic                          fast_move;

    assign kept = {recent[RECENT-2:0], moved[3:0]};

    always_comb begin
        logic signed [3:0] step;
        fast_move = 1'b0;
        for (int i = 0; i < RECENT; i++) begin
            step = $signed(moved[3:0]) - $signed(recent[i]);
            if (step >= 3 || step <= -3)
                fast_move = 1'b1;
            rebased[i] = kept[i] - moved[3:0];
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            timer        <= '0;
            window_start <= '0;
            steady       <= '0;
            windows      <= '0;
            drift        <= '0;
            recent       <= '0;
            locked       <= 1'b0;
            lost         <= 1'b0;
            timed_out    <= 1'b0;
        end else begin
            lost      <= 1'b0;
            timed_out <= 1'b0;

            if (!run) begin
                timer        <= '0;
                window_start <= fdiv_count;
                steady       <= '0;
                windows      <= '0;
                drift        <= '0;
                recent       <= '0;
                locked       <= 1'b0;
            end else begin
                timer <= timer + 1'b1;
                if (timer == 7'(WINDOW - 1)) begin
                    window_start <= fdiv_count;

                    if (locked) begin
                        if (beyond_two || fast_move) begin
                            drift  <= '0;
                            recent <= '0;
                            locked <= 1'b0;
                            lost   <= 1'b1;
                        end else begin
                            drift  <= moved[3:0];
                            recent <= kept;
                        end
                    end else if (within_one) begin
                        steady  <= steady + 1'b1;
                        windows <= windows + 1'b1;
                        if (steady == 2'(LOCK_WINDOWS - 1)) begin
                            drift  <= '0;
                            recent <= rebased;
                            locked <= 1'b1;
                        end else begin
                            drift  <= moved[3:0];
                            recent <= kept;
                            if (windows == 4'(MAX_WINDOWS - 1))
                                timed_out <= 1'b1;
                        end
                    end else begin
                        // start the four windows again from here
                        drift   <= '0;
                        recent  <= '0;
                        steady  <= '0;
                        windows <= windows + 1'b1;
                        if (windows == 4'(MAX_WINDOWS - 1))
                            timed_out <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
