module sequencer #(
    parameter int PRESET_WAIT = 512
) (
    input  logic       rst_n,
    input  logic       ref_clk,

    // registers
    input  logic       enable,
    input  logic       override,
    input  logic [3:0] override_band,

    // band search
    output logic       search_start,
    input  logic [3:0] search_band,
    input  logic       search_done,
    input  logic       search_in_reach,

    // lock detector and watchdog
    output logic       lock_run,
    input  logic       lock_locked,
    input  logic       lock_lost,
    input  logic       lock_timed_out,
    input  logic       stalled,

    // detector check
    input  logic       detector_hold,

    output logic [3:0] band,
    output logic       bias_en,
    output logic       osc_en,
    output logic       preset,
    output logic       pump_en,
    output logic       detector_arm,
    output logic       locked,
    output logic       search_fail,
    output logic       stopped,
    output logic [1:0] failed_tries
);

    typedef enum logic [2:0] {IDLE, SETTLING, SEARCHING, ACQUIRING, LOCKED, STOPPED} state_t;

    localparam int RETRIES = 3;

    state_t     state;
    logic [9:0] timer;

    // stall flag from the fdiv domain
    logic stall_meta;
    logic stall_seen;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            stall_meta <= 1'b0;
            stall_seen <= 1'b0;
        end else begin
            stall_meta <= stalled;
            stall_seen <= stall_meta;
        end
    end

    logic try_failed;

    assign try_failed = (state == SEARCHING && search_done && !search_in_reach)
                     || (state == ACQUIRING && lock_timed_out);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            band         <= 4'd0;
            bias_en      <= 1'b0;
            osc_en       <= 1'b0;
            preset       <= 1'b1;
            pump_en      <= 1'b0;
            detector_arm <= 1'b0;
            locked       <= 1'b0;
            search_fail  <= 1'b0;
            failed_tries <= 2'd0;
            search_start <= 1'b0;
        end else begin
            search_start <= 1'b0;

            if (!enable) begin
                state        <= IDLE;
                bias_en      <= 1'b0;
                osc_en       <= 1'b0;
                preset       <= 1'b1;
                pump_en      <= 1'b0;
                detector_arm <= 1'b0;
                locked       <= 1'b0;
                search_fail  <= 1'b0;
                failed_tries <= 2'd0;
            end else begin
                case (state)
                    IDLE: begin
                        bias_en <= 1'b1;
                        osc_en  <= 1'b1;
                        timer   <= '0;
                        state   <= SETTLING;
                    end

                    // every search waits for the filter to reach the preset voltage
                    SETTLING: begin
                        timer <= timer + 1'b1;
                        if (timer == 10'(PRESET_WAIT - 1)) begin
                            if (override) begin
                                band         <= override_band;
                                preset       <= 1'b0;
                                pump_en      <= 1'b1;
                                detector_arm <= 1'b1;
                                state        <= ACQUIRING;
                            end else begin
                                search_start <= 1'b1;
                                state        <= SEARCHING;
                            end
                        end
                    end

                    SEARCHING: begin
                        band <= search_band;
                        if (search_done && search_in_reach) begin
                            preset       <= 1'b0;
                            pump_en      <= 1'b1;
                            detector_arm <= 1'b1;
                            state        <= ACQUIRING;
                        end
                    end

                    ACQUIRING: begin
                        detector_arm <= !detector_hold;
                        if (lock_locked) begin
                            locked       <= 1'b1;
                            search_fail  <= 1'b0;
                            failed_tries <= 2'd0;
                            state        <= LOCKED;
                        end
                    end

                    LOCKED: begin
                        detector_arm <= !detector_hold;
                    end

                    default: ;
                endcase

                // a failed try reruns the search from preset, three times at most
                if (try_failed) begin
                    search_fail <= 1'b1;
                    preset      <= 1'b1;
                    pump_en     <= 1'b0;
                    detector_arm <= 1'b0;
                    timer       <= '0;
                    if (failed_tries == 2'(RETRIES)) begin
                        state <= STOPPED;
                    end else begin
                        failed_tries <= failed_tries + 1'b1;
                        state        <= SETTLING;
                    end
                end

                // a lost lock or a stopped reference reruns the search
                if ((state == LOCKED && lock_lost) || (stall_seen && (state == ACQUIRING || state == LOCKED))) begin
                    locked       <= 1'b0;
                    preset       <= 1'b1;
                    pump_en      <= 1'b0;
                    detector_arm <= 1'b0;
                    timer        <= '0;
                    state        <= SETTLING;
                end
            end
        end
    end

    assign lock_run = state == ACQUIRING || state == LOCKED;
    assign stopped  = state == STOPPED;

endmodule
