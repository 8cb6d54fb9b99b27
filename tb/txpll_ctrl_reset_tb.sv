// txpll_ctrl reset test

`timescale 1ns / 1ps

module txpll_ctrl_reset_tb;

    `include "txpll_ctrl_harness.svh"

    int unknowns;

    always #2.222 refck = ~refck;
    always #2.3 fbck = ~fbck;

    // Mark each output unknown at either look, count it once
    logic [6:0] seen;

    task automatic look(input string when);
        logic [7:0] rdata_unknown;

        rdata_unknown = '0;
        for (int address = 0; address < 16; address++) begin
            bus_addr = 4'(address);
            #1 rdata_unknown |= {7'd0, $isunknown(bus_rdata)};
        end
        if ($isunknown(ctrl_clk))    seen[0] = 1'b1;
        if ($isunknown(en))          seen[1] = 1'b1;
        if ($isunknown(band))        seen[2] = 1'b1;
        if ($isunknown(icp))         seen[3] = 1'b1;
        if ($isunknown(force_vctrl)) seen[4] = 1'b1;
        if ($isunknown(lock))        seen[5] = 1'b1;
        if (rdata_unknown[0])        seen[6] = 1'b1;
        $display("%s: ctrl_clk %b en %b band %b icp %b force %b lock %b rdata unknown %b", when, ctrl_clk, en,
                 band, icp, force_vctrl, lock, rdata_unknown[0]);
    endtask

    initial begin
        seen = '0;

        // Look in reset, with both clocks running
        $display("reset asserted");
        rst_n = 1'b0;
        bus_addr = 4'd0;
        #60 look("in reset");

        // Look again after the release
        rst_n = 1'b1;
        $display("reset released");
        #40 look("after release");

        unknowns = $countones(seen);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
