// ============================================================================
// sequencer_f5527bb_ports.sv  sequencer of f5527bb behind the phase_ok port
// ============================================================================

// For a run of the logic bench on the sequencer before the phase test
// (commit f5527bb), renamed sequencer_core. phase_ok goes nowhere.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       vctl_hi,
    input  logic       vctl_lo,
    input  logic       phase_ok,
    output logic [2:0] band,
    output logic [3:0] p_sel,
    output logic       hold,
    output logic       freeze,
    output logic       oe,
    output logic       div_rstb,
    output logic       en,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       locked,
    output logic       cal_fail,
    output logic       ref_lost
);

    sequencer_core core (
        .clk, .rst_n, .fb_clk, .vctl_hi, .vctl_lo, .band, .p_sel, .hold, .freeze, .oe,
        .div_rstb, .en, .addr, .wdata, .we, .rdata, .locked, .cal_fail, .ref_lost
    );

endmodule
