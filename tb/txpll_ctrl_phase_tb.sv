// txpll_ctrl phase condition

`timescale 1ns / 1ps

module txpll_ctrl_phase_tb;

    `include "txpll_ctrl_harness.svh"

    // Reference at 225 MHz, band 0 at 212.5 MHz of FB and 1.05% a band
    real ref_period = 4.4444;
    real band0_mhz = 212.5;
    real band_step = 0.0105;
    real fb_period;

    // FB lags REF by lag_ps once the pump runs, and the detector's reset
    // ends both pulses reset_ps after the later edge
    int  lag_ps = 50;
    int  reset_ps = 150;
    bit  expect_lock = 1'b1;

    always #(ref_period / 2) refck = ~refck;

    // Run FB at the band's frequency during the search, then at REF's
    always begin
        if (!en) begin
            fbck = 1'b0;
            #1;
        end else if (!force_vctrl) begin
            @(posedge refck);
            #(lag_ps / 1000.0) fbck = 1'b1;
            #(ref_period / 2) fbck = 1'b0;
        end else begin
            fb_period = 1000.0 / (band0_mhz * (1.0 + band_step * band));
            #(fb_period / 2) fbck = ~fbck;
        end
    end

    // Detector pulses of the locked loop
    always @(posedge refck) begin
        if (en && !force_vctrl) begin
            up = 1'b1;
            #((lag_ps + reset_ps) / 1000.0);
            up = 1'b0;
        end
    end

    always @(posedge fbck) begin
        if (en && !force_vctrl) begin
            dn = 1'b1;
            #(reset_ps / 1000.0);
            dn = 1'b0;
        end
    end

    initial begin
        void'($value$plusargs("lag_ps=%d", lag_ps));
        expect_lock = (lag_ps + reset_ps) < 345;
        $display("FB lags REF by %0d ps, UP pulses of %0d ps against a 345 ps window", lag_ps, lag_ps + reset_ps);
        if (expect_lock) $display("LOCK expected");
        else             $display("LOCK not expected");

        rst_n = 1'b1;
        bus_addr = 4'h1;
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;

        // Wait past the search and nine windows of qualification
        #24000;
        $display("band %0d, lock %b, STATUS %b", band, lock, bus_rdata);
        if (lock !== expect_lock) begin
            $display("FAIL: LOCK %b with %0d ps pulses", lock, lag_ps + reset_ps);
            $fatal(1);
        end
        $display("pass");
        $finish;
    end

endmodule
