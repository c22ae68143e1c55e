module detector_release (
    input  logic fdiv1,
    input  logic arm,
    output logic pfd_en
);

    // arm drives both data and reset, which maps to one falling-edge flop with no tie cell
    always_ff @(negedge fdiv1 or negedge arm) begin
        if (!arm)
            pfd_en <= 1'b0;
        else
            pfd_en <= arm;
    end

endmodule
