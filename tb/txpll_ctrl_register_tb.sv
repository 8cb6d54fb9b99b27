// txpll_ctrl register test

`timescale 1ns / 1ps

module txpll_ctrl_register_tb;

    `include "txpll_ctrl_harness.svh"

    int errors = 0;
    logic [7:0] at_reset [16];
    logic [7:0] readback [16];

    always #2.222 refck = ~refck;
    always #2.3 fbck = ~fbck;

    // Write on one control clock edge, as the host does
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ctrl_clk);
        bus_addr = address;
        bus_wdata = data;
        bus_write = 1'b1;
        @(negedge ctrl_clk);
        bus_write = 1'b0;
    endtask

    // Read every address into readback
    task automatic read_all;
        for (int address = 0; address < 16; address++) begin
            bus_addr = 4'(address);
            #1 readback[address] = bus_rdata;
        end
    endtask

    task automatic expect_value(input string what, input logic [7:0] got, input logic [7:0] wanted);
        if (got !== wanted) begin
            errors++;
            $display("FAIL %s: read %h, wanted %h", what, got, wanted);
        end
    endtask

    initial begin
        // Reset, then stop the sequencer so that no register moves on its own
        rst_n = 1'b0;
        bus_addr = 4'd0;
        #30 rst_n = 1'b1;
        #40 write(4'h0, 8'h00);
        repeat (4) @(negedge ctrl_clk);

        // Reset values of the registers that the host sets
        read_all;
        for (int address = 0; address < 16; address++)
            at_reset[address] = readback[address];
        $display("reset values read");
        expect_value("ICP at reset", at_reset[3], 8'h01);
        expect_value("CAL_MARGIN at reset", at_reset[4], 8'h02);
        expect_value("LOCK_CFG at reset", at_reset[7], 8'h54);
        expect_value("ID", at_reset[15], 8'hA7);

        // Write every unused address, then read everything back
        $display("writing unused addresses 8 to 14");
        for (int address = 8; address < 15; address++)
            write(4'(address), 8'hFF);
        repeat (4) @(negedge ctrl_clk);
        read_all;
        for (int address = 0; address < 16; address++) begin
            if (address >= 8 && address < 15)
                expect_value($sformatf("unused address %0d", address), readback[address], 8'h00);
            else
                expect_value($sformatf("address %0d after unused writes", address), readback[address],
                             at_reset[address]);
        end

        // Each writable register takes its value
        $display("writing the host registers");
        write(4'h2, 8'h0A);
        write(4'h3, 8'h03);
        write(4'h4, 8'h05);
        write(4'h7, 8'h21);
        write(4'hF, 8'h00);
        read_all;
        expect_value("BAND manual value", readback[2] & 8'h0F, 8'h0A);
        expect_value("ICP", readback[3], 8'h03);
        expect_value("CAL_MARGIN", readback[4], 8'h05);
        expect_value("LOCK_CFG", readback[7], 8'h21);
        expect_value("ID after a write", readback[15], 8'hA7);

        // Manual values act only while selected
        expect_value("band output, not selected", 8'(band), 8'h00);
        expect_value("icp output, not selected", 8'(icp), 8'h01);
        write(4'h0, 8'h07);
        repeat (2) @(negedge ctrl_clk);
        expect_value("band output, selected", 8'(band), 8'h0A);
        expect_value("icp output, selected", 8'(icp), 8'h03);

        $display("register_errors = %0d", errors);
        $finish;
    end

endmodule
