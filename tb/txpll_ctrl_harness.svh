// txpll_ctrl testbench signals and instance

    // The testbench drives rst_n and bus_addr from time 0
    logic       rst_n;
    logic       refck = 1'b0;
    logic       fbck = 1'b0;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic       vctrl_high = 1'b0;
    logic       vctrl_low = 1'b0;
    logic       bus_write = 1'b0;
    logic [3:0] bus_addr;
    logic [7:0] bus_wdata = 8'd0;
    logic       ctrl_clk;
    logic [7:0] bus_rdata;
    logic       en;
    logic [3:0] band;
    logic [1:0] icp;
    logic       force_vctrl;
    logic       lock;

    txpll_ctrl dut (
        .rst_n, .refck, .fbck, .up, .dn, .vctrl_high, .vctrl_low,
        .bus_write, .bus_addr, .bus_wdata, .ctrl_clk, .bus_rdata, .en, .band, .icp,
        .\force (force_vctrl), .lock
    );
