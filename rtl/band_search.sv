module band_search #(
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   rst_n,
    input  logic                   ref_clk,
    input  logic                   start,
    input  logic [COUNT_WIDTH-1:0] fdiv_count,
    output logic [3:0]             band,
    output logic                   done,
    output logic                   in_reach
);

    localparam int WINDOW = 128;
    localparam int SETTLE = 8;
    localparam int REACH_LOW = 107;
    localparam int REACH_HIGH = 154;

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, CHOOSING} state_t;

    state_t                 state;
    logic [6:0]             timer;
    logic [COUNT_WIDTH-1:0] window_start;
    logic [COUNT_WIDTH-1:0] count;

    // unknown bands lie in [low, high)
    logic [4:0] low;
    logic [4:0] high;
    logic [4:0] probe;

    // bracket, kept by count
    logic                   fast_seen;
    logic [3:0]             fast_band;
    logic [COUNT_WIDTH-1:0] fast_count;
    logic                   slow_seen;
    logic [3:0]             slow_band;
    logic [COUNT_WIDTH-1:0] slow_count;

    logic                   take_fast;
    logic [3:0]             chosen_band;
    logic [COUNT_WIDTH-1:0] chosen_count;

    assign probe = (low + high) >> 1;
    assign count = fdiv_count - window_start;

    // nearer side of the bracket, or the only side counted
    always_comb begin
        if (!slow_seen)
            take_fast = 1'b1;
        else if (!fast_seen)
            take_fast = 1'b0;
        else
            take_fast = (fast_count - COUNT_WIDTH'(WINDOW)) <= (COUNT_WIDTH'(WINDOW) - slow_count);
        chosen_band  = take_fast ? fast_band : slow_band;
        chosen_count = take_fast ? fast_count : slow_count;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            window_start <= '0;
            low          <= 5'd0;
            high         <= 5'd16;
            fast_seen    <= 1'b0;
            fast_band    <= 4'd0;
            fast_count   <= '0;
            slow_seen    <= 1'b0;
            slow_band    <= 4'd0;
            slow_count   <= '0;
            band         <= 4'd0;
            done         <= 1'b0;
            in_reach     <= 1'b0;
        end else begin
            done <= 1'b0;

            // a start also abandons a search cut short by the enable bit
            if (start) begin
                low       <= 5'd0;
                high      <= 5'd16;
                fast_seen <= 1'b0;
                slow_seen <= 1'b0;
                band      <= 4'd8;
                timer     <= '0;
                state     <= SETTLING;
            end else begin
                case (state)
                    IDLE: ;

                    // let the ring and the synchroniser follow the new band
                    SETTLING: begin
                        timer <= timer + 1'b1;
                        if (timer == 7'(SETTLE - 1)) begin
                            timer        <= '0;
                            window_start <= fdiv_count;
                            state        <= COUNTING;
                        end
                    end

                    // a fast count moves the search to a higher code, since band 0 is the fastest
                    COUNTING: begin
                        timer <= timer + 1'b1;
                        if (timer == 7'(WINDOW - 1)) begin
                            if (count >= COUNT_WIDTH'(WINDOW)) begin
                                low <= probe + 1'b1;
                                if (!fast_seen || count < fast_count) begin
                                    fast_seen  <= 1'b1;
                                    fast_band  <= probe[3:0];
                                    fast_count <= count;
                                end
                            end else begin
                                high <= probe;
                                if (!slow_seen || count > slow_count) begin
                                    slow_seen  <= 1'b1;
                                    slow_band  <= probe[3:0];
                                    slow_count <= count;
                                end
                            end
                            state <= CHOOSING;
                        end
                    end

                    CHOOSING: begin
                        timer <= '0;
                        if (low < high) begin
                            band  <= probe[3:0];
                            state <= SETTLING;
                        end else begin
                            band     <= chosen_band;
                            in_reach <= chosen_count >= COUNT_WIDTH'(REACH_LOW)
                                        && chosen_count <= COUNT_WIDTH'(REACH_HIGH);
                            done     <= 1'b1;
                            state    <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
