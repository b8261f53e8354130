// ============================================================================
// reset_top.sv           sequencer with rst_n low from time zero
// ============================================================================

// rst_n is a variable initialised to 0, so it never has a falling edge.
module reset_top (
    input  logic       clk,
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

    logic rst_n = 1'b0;

    sequencer core (.*);

endmodule
