// txpll_ctrl in an ideal loop

`timescale 1ns / 1ps

module txpll_ctrl_loop_tb;

    `include "txpll_ctrl_harness.svh"

    // Reference at 225 MHz, band 0 at 212.5 MHz of FB and 1.05% a band
    real ref_period = 4.4444;
    real band0_mhz = 212.5;
    real band_step = 0.0105;
    real fb_period;

    always #(ref_period / 2) refck = ~refck;

    // FB follows REF once the pump runs, else runs at the band's frequency
    always begin
        if (!en) begin
            fbck = 1'b0;
            #1;
        end else if (!force_vctrl) begin
            @(posedge refck);
            #0.05 fbck = 1'b1;
            #(ref_period / 2) fbck = 1'b0;
        end else begin
            fb_period = 1000.0 / (band0_mhz * (1.0 + band_step * band));
            #(fb_period / 2) fbck = ~fbck;
        end
    end

    // Report each state change
    logic [2:0] last_state = 3'd0;

    always @(posedge ctrl_clk) begin
        if (dut.state != last_state)
            $display("%8.3f us  state %0d  band %0d  force %b  lock %b  count %0d", $realtime / 1000.0,
                     dut.state, band, force_vctrl, lock, dut.count_last);
        last_state <= dut.state;
    end

    initial begin
        rst_n = 1'b1;
        bus_addr = 4'h1;
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #20000;
        $display("band %0d, lock %b, STATUS %b", band, lock, bus_rdata);
        if (!lock || band != 4'd6) begin
            $display("FAIL: wanted LOCK on band 6");
            $fatal(1);
        end
        $display("pass");
        $finish;
    end

endmodule
