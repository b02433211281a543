// pll_ctrl reset test

`timescale 1ns / 1ps

module reset_tb;
    localparam int OUTPUT_BITS = 27;

    logic       clk_ref2 = 1'b0, clk_fb2 = 1'b0, rst_n;
    logic       ref_running = 1'b0, fb_running = 1'b0;
    logic       pherr = 1'b1, in_hi = 1'b0, in_lo = 1'b0, out_hi = 1'b0, out_lo = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic       sampling = 1'b0;

    wire [7:0] rdata;
    wire       vco_en, preset, cp_en, locked, lol, lor, search_fail, vco_dead;
    wire [5:0] band;
    wire [3:0] lane_en;

    pll_ctrl dut (.*);

    wire [OUTPUT_BITS-1:0] outputs = {rdata, vco_en, preset, cp_en, band, lane_en,
                                      locked, lol, lor, search_fail, vco_dead};

    logic [OUTPUT_BITS-1:0] unknown_bits = '0;
    int unknown_samples = 0;
    int value_errors = 0;

    // Free-running clocks that can be stopped, at slightly different rates
    always #4.0 if (ref_running) clk_ref2 = !clk_ref2;
    always #4.3 if (fb_running) clk_fb2 = !clk_fb2;

    // Step the register address so every read path is sampled
    always @(posedge clk_ref2) addr <= addr + 1'b1;

    // Sample the outputs every nanosecond once the reset has been asserted
    always #1.0 if (sampling) begin
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_bits[i] = 1'b1;
                unknown_samples++;
            end
    end

    task automatic check_reset_values(input string when);
        if (vco_en !== 1'b0 || preset !== 1'b1 || cp_en !== 1'b0 || lane_en !== 4'b0 || band !== 6'd32
                || locked !== 1'b0 || lor !== 1'b0) begin
            value_errors++;
            $display("reset_tb: %s: wrong reset values vco_en %b preset %b cp_en %b lane_en %b band %0d",
                     when, vco_en, preset, cp_en, lane_en, band);
        end
    endtask

    initial begin
        // Assert the reset with both clocks stopped; rst_n leaves X as at power-up
        #0.1 rst_n = 1'b0;
        #0.4 sampling = 1'b1;
        $display("reset_tb: reset held with clocks stopped");
        #100 check_reset_values("clocks stopped");

        // Release with the clocks still stopped, then start them
        rst_n = 1'b1;
        #100 check_reset_values("released, clocks stopped");
        $display("reset_tb: clocks started after release");
        ref_running = 1'b1;
        fb_running  = 1'b1;
        #5000;

        // Assert the reset with the clocks running
        $display("reset_tb: reset held with clocks running");
        rst_n = 1'b0;
        #1 check_reset_values("asserted, clocks running");
        #200 check_reset_values("held, clocks running");
        rst_n = 1'b1;
        #20000;

        // Stop the feedback clock, then reset and release without it
        $display("reset_tb: feedback clock stopped");
        fb_running = 1'b0;
        #3000 rst_n = 1'b0;
        #100 check_reset_values("held, feedback stopped");
        rst_n = 1'b1;
        #10000;

        // Reset once more with the reference stopped and the feedback running
        $display("reset_tb: reference clock stopped");
        fb_running  = 1'b1;
        ref_running = 1'b0;
        #2000 rst_n = 1'b0;
        #100 check_reset_values("held, reference stopped");
        rst_n = 1'b1;
        #2000 ref_running = 1'b1;
        #10000;

        $display("reset_tb: %0d unknown output samples", unknown_samples);
        $display("reset_unknowns = %0d", $countones(unknown_bits));
        $display("reset_value_errors = %0d", value_errors);
        $finish;
    end
endmodule
