// PFD pulse-width check

`timescale 1ns / 1ps

module txpll_phase_check #(
    parameter int WINDOW_PS = 345
) (
    input  logic clk,
    input  logic rst_n,
    input  logic up,
    input  logic dn,
    output logic late
);

    logic up_delayed;
    logic dn_delayed;
    logic wide;
    logic caught;

    // Delay up and dn by the phase window. In synthesis one kit delay cell
    // each, and WINDOW_PS is unused. The flow must keep these instances and
    // leave the two paths unconstrained. In simulation a delay of WINDOW_PS,
    // which the benches take from the cell's Liberty delay at their corner.
`ifdef SYNTHESIS
    sg13g2_dlygate4sd3_1 up_delay (.A(up), .X(up_delayed));
    sg13g2_dlygate4sd3_1 dn_delay (.A(dn), .X(dn_delayed));
`else
    localparam realtime WINDOW = WINDOW_PS * 1ps;

    // Give each edge its own delayed assignment. In this form a pulse
    // shorter than the delay keeps both its edges in the Verilator model.
    initial begin
        up_delayed = 1'b0;
        dn_delayed = 1'b0;
    end
    always @(posedge up) up_delayed <= #(WINDOW) 1'b1;
    always @(negedge up) up_delayed <= #(WINDOW) 1'b0;
    always @(posedge dn) dn_delayed <= #(WINDOW) 1'b1;
    always @(negedge dn) dn_delayed <= #(WINDOW) 1'b0;
`endif

    // Flag a pump pulse longer than the window
    assign wide = (up & up_delayed) | (dn & dn_delayed);

    // Catch the pulse until the next control edge
    // The set is asynchronous to the control clock. The two stages behind the
    // catching flop absorb its metastability.
    always_ff @(posedge clk or posedge wide) begin
        if (wide) caught <= 1'b1;
        else      caught <= 1'b0;
    end

    txpll_sync catch_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (caught),
        .q    (late)
    );

endmodule
