module ctrl (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       fdiv3,
    input  logic       up1,
    input  logic       dn1,
    input  logic       up2,
    input  logic       dn2,

    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    output logic [3:0] band,
    output logic [2:0] coarse_t,
    output logic [6:0] fine_t,
    output logic [3:0] trim,
    output logic       preset,
    output logic       pump_en,
    output logic       pfd_en,
    output logic       osc_en,
    output logic       bias_en,
    output logic       locked,
    output logic       search_fail
);

    localparam int COUNT_WIDTH = 10;

    logic [4:0]             phase_code;
    logic [3:0]             trim_code;
    logic                   enable;
    logic                   override;
    logic [3:0]             override_band;

    logic [COUNT_WIDTH-1:0] fdiv_count;
    logic                   search_start;
    logic [3:0]             search_band;
    logic                   search_done;
    logic                   search_in_reach;
    logic                   lock_run;
    logic                   lock_locked;
    logic                   lock_lost;
    logic                   lock_timed_out;
    logic                   stalled;
    logic                   detector_hold;

    logic                   sequence_locked;
    logic                   sequence_pump_en;
    logic                   sequence_arm;
    logic                   stopped;
    logic [1:0]             failed_tries;
    logic [4:0]             applied_code;
    logic                   detector_arm;

    // each clock domain leaves reset on its own clock
    logic                   ref_rst_n;
    logic                   fdiv_rst_n;

    reset_synchroniser ref_reset (
        .clk(ref_clk), .rst_n, .synced_rst_n(ref_rst_n)
    );

    reset_synchroniser fdiv_reset (
        .clk(fdiv3), .rst_n, .synced_rst_n(fdiv_rst_n)
    );

    registers registers (
        .rst_n(ref_rst_n), .ref_clk, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .locked, .search_fail, .stopped, .failed_tries, .band, .applied_code,
        .phase_code, .trim_code, .enable, .override, .override_band
    );

    fdiv_counter #(.WIDTH(COUNT_WIDTH)) fdiv_counter (
        .ref_rst_n, .fdiv_rst_n, .fdiv3, .ref_clk, .count(fdiv_count)
    );

    band_search #(.COUNT_WIDTH(COUNT_WIDTH)) band_search (
        .rst_n(ref_rst_n), .ref_clk, .start(search_start), .fdiv_count,
        .band(search_band), .done(search_done), .in_reach(search_in_reach)
    );

    lock_detector #(.COUNT_WIDTH(COUNT_WIDTH)) lock_detector (
        .rst_n(ref_rst_n), .ref_clk, .run(lock_run), .fdiv_count,
        .locked(lock_locked), .lost(lock_lost), .timed_out(lock_timed_out)
    );

    reference_watchdog reference_watchdog (
        .ref_rst_n, .fdiv_rst_n, .ref_clk, .fdiv3, .armed(lock_run), .stalled
    );

    detector_check detector_check (
        .rst_n(ref_rst_n), .fdiv_rst_n, .ref_clk, .fdiv3, .check(lock_run), .pfd_en,
        .up1, .dn1, .up2, .dn2, .hold(detector_hold)
    );

    sequencer sequencer (
        .rst_n(ref_rst_n), .ref_clk, .enable, .override, .override_band,
        .search_start, .search_band, .search_done, .search_in_reach,
        .lock_run, .lock_locked, .lock_lost, .lock_timed_out, .stalled,
        .detector_hold,
        .band, .bias_en, .osc_en, .preset, .pump_en(sequence_pump_en),
        .detector_arm(sequence_arm), .locked(sequence_locked), .search_fail,
        .stopped, .failed_tries
    );

    code_controller code_controller (
        .rst_n(ref_rst_n), .ref_clk, .phase_code, .trim_code, .coarse_t, .fine_t, .trim, .applied_code
    );

    // the watchdog runs without the reference clock and gates these outputs directly
    assign locked       = sequence_locked & ~stalled;
    assign pump_en      = sequence_pump_en & ~stalled;
    assign detector_arm = sequence_arm & ~stalled;

    detector_release detector_release (
        .fdiv3, .arm(detector_arm), .pfd_en
    );

endmodule
