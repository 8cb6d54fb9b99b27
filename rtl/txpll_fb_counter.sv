// Feedback Gray counter

`timescale 1ns / 1ps

module txpll_fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fbck,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic             fb_half;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    // Reset straight from the pin. The count is only ever read as a difference
    // of two samples taken after the start-up wait, so a release that lands
    // near an FB edge costs nothing.

    // Divide FB by 2
    always_ff @(posedge fbck or negedge rst_n) begin
        if (!rst_n) fb_half <= 1'b0;
        else        fb_half <= ~fb_half;
    end

    // Count FB/2, registered Gray output
    assign binary_next = binary + 1'b1;

    always_ff @(posedge fb_half or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
