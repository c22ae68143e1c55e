module code_controller (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic [4:0] phase_code,
    input  logic [3:0] trim_code,
    output logic [2:0] coarse_t,
    output logic [6:0] fine_t,
    output logic [3:0] trim,
    output logic [4:0] applied_code
);

    localparam int STEP_CYCLES = 64;

    logic [5:0] ticks;
    logic       step;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ticks <= '0;
            step  <= 1'b0;
        end else begin
            ticks <= ticks + 1'b1;
            step  <= ticks == 6'(STEP_CYCLES - 1);
        end
    end

    // one lsb toward the target, the wrap from 31 to 0 included
    logic [4:0] next_code;
    logic [3:0] next_trim;

    always_comb begin
        next_code = applied_code;
        if (phase_code > applied_code)
            next_code = applied_code + 1'b1;
        else if (phase_code < applied_code)
            next_code = applied_code - 1'b1;

        next_trim = trim;
        if (trim_code > trim)
            next_trim = trim + 1'b1;
        else if (trim_code < trim)
            next_trim = trim - 1'b1;
    end

    // applied at mid-period, when the pumps are idle
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            applied_code <= 5'd0;
            coarse_t     <= 3'b000;
            fine_t       <= 7'b0000000;
            trim         <= 4'd7;
        end else if (step) begin
            applied_code <= next_code;
            trim         <= next_trim;
            for (int i = 0; i < 3; i++)
                coarse_t[i] <= next_code[4:3] > 2'(i);
            for (int i = 0; i < 7; i++)
                fine_t[i] <= next_code[2:0] > 3'(i);
        end
    end

endmodule
