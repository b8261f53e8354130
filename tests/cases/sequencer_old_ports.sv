// ============================================================================
// sequencer_old_ports.sv  earlier sequencer behind the present ports
// ============================================================================

// For a run of the logic bench on the sequencer before vctl_mon, freeze and
// oe (commit 0f4df03), renamed sequencer_core. The monitor inputs go
// nowhere, freeze and ref_lost are tied low and oe high, as the buffer ran
// before it had an enable.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       vctl_hi,
    input  logic       vctl_lo,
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

    assign freeze   = 1'b0;
    assign oe       = 1'b1;
    assign ref_lost = 1'b0;

    sequencer_core core (
        .clk, .rst_n, .fb_clk, .band, .p_sel, .hold, .div_rstb, .en,
        .addr, .wdata, .we, .rdata, .locked, .cal_fail
    );

endmodule
