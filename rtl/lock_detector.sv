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

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            timer        <= '0;
            window_start <= '0;
            steady       <= '0;
            windows      <= '0;
            drift        <= '0;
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
                locked       <= 1'b0;
            end else begin
                timer <= timer + 1'b1;
                if (timer == 7'(WINDOW - 1)) begin
                    window_start <= fdiv_count;

                    if (locked) begin
                        if (beyond_two) begin
                            drift  <= '0;
                            locked <= 1'b0;
                            lost   <= 1'b1;
                        end else begin
                            drift <= moved[3:0];
                        end
                    end else if (within_one) begin
                        drift   <= moved[3:0];
                        steady  <= steady + 1'b1;
                        windows <= windows + 1'b1;
                        if (steady == 2'(LOCK_WINDOWS - 1))
                            locked <= 1'b1;
                        else if (windows == 4'(MAX_WINDOWS - 1))
                            timed_out <= 1'b1;
                    end else begin
                        // start the four windows again from here
                        drift   <= '0;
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
