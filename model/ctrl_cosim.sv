// txpll_ctrl wrapper for d_cosim

`timescale 1ns / 1ps

module txpll_ctrl_cosim #(
    parameter int WINDOW_PS = 345
) (
    input  logic [19:0] din,
    output logic [17:0] dout
);

    txpll_ctrl #(.WINDOW_PS(WINDOW_PS)) ctrl (
        .rst_n     (din[0]),
        .refck     (din[1]),
        .fbck      (din[2]),
        .up        (din[3]),
        .dn        (din[4]),
        .vctrl_high(din[5]),
        .vctrl_low (din[6]),
        .bus_write (din[7]),
        .bus_addr  (din[11:8]),
        .bus_wdata (din[19:12]),
        .ctrl_clk  (dout[0]),
        .en        (dout[1]),
        .band      (dout[5:2]),
        .icp       (dout[7:6]),
        .\force    (dout[8]),
        .lock      (dout[9]),
        .bus_rdata (dout[17:10])
    );

endmodule
