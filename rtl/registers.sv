module registers (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    // status
    input  logic       locked,
    input  logic       search_fail,
    input  logic       stopped,
    input  logic [1:0] failed_tries,
    input  logic [3:0] band,
    input  logic [4:0] applied_code,

    output logic [4:0] phase_code,
    output logic [3:0] trim_code,
    output logic       enable,
    output logic       override,
    output logic [3:0] override_band
);

    localparam logic [2:0] PHASE    = 3'd0;
    localparam logic [2:0] TRIM     = 3'd1;
    localparam logic [2:0] CONTROL  = 3'd2;
    localparam logic [2:0] OVERRIDE = 3'd3;
    localparam logic [2:0] STATUS   = 3'd4;
    localparam logic [2:0] BAND     = 3'd5;
    localparam logic [2:0] APPLIED  = 3'd6;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_code    <= 5'd0;
            trim_code     <= 4'd7;
            enable        <= 1'b1;
            override      <= 1'b0;
            override_band <= 4'd0;
        end else if (reg_write) begin
            case (reg_addr)
                PHASE:    phase_code <= reg_wdata[4:0];
                TRIM:     trim_code <= reg_wdata[3:0];
                CONTROL: begin
                    enable   <= reg_wdata[0];
                    override <= reg_wdata[1];
                end
                OVERRIDE: override_band <= reg_wdata[3:0];
                default: ;
            endcase
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 8'd0;
        end else begin
            case (reg_addr)
                PHASE:    reg_rdata <= {3'd0, phase_code};
                TRIM:     reg_rdata <= {4'd0, trim_code};
                CONTROL:  reg_rdata <= {6'd0, override, enable};
                OVERRIDE: reg_rdata <= {4'd0, override_band};
                STATUS:   reg_rdata <= {3'd0, failed_tries, stopped, search_fail, locked};
                BAND:     reg_rdata <= {4'd0, band};
                APPLIED:  reg_rdata <= {3'd0, applied_code};
                default:  reg_rdata <= 8'd0;
            endcase
        end
    end

endmodule
