module detector_release (
    input  logic fdiv3,
    input  logic arm,
    output logic pfd_en
);

    // arm drives both data and reset, which maps to one falling-edge flop with no tie cell
    always_ff @(negedge fdiv3 or negedge arm) begin
        if (!arm)
            pfd_en <= 1'b0;
        else
            pfd_en <= arm;
    end

endmodule
