// stb_model_powerup: the model under the power-up bench's stimulus, then a temperature sweep with the code held
// Plusargs: +vdd= +vddd= +temp= (the corner). Needs fit.svh (bench/model_fit.py) on the include path.
`timescale 1ns/1ps
`include "fit.svh"
module stb_model_powerup;
    real vdd_c, vddd_c, temp_c;
    real vdd = 0.0, vddd = 0.0;
    logic clk, rst_n = 1'b0;
    real iout0, iout1, iout2, iout3;
    logic valid;

    stb_model `STB_MODEL_FIT dut (
        .vdd(vdd), .vddd(vddd), .vss(0.0), .clk(clk), .rst_n(rst_n),
        .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3), .valid(valid)
    );

    localparam real T0 = 1000.0, TRAMP = 10000.0;    // ns
    real tcross, tvalid, sum0, sum1, sum2, sum3, imax, imin, imean, ik, lsb, dnl, inl;
    real trelease, tlast_off = 0.0, ifinal;
    logic monitor_on = 1'b0;

    // last time output 0 was more than 1% off its settled value, while armed
    always #10 if (monitor_on && (iout0 > 1.01 * ifinal || iout0 < 0.99 * ifinal)) tlast_off = $realtime;
    integer n, k;

    // 1 MHz, first rising edge at 0.5 us as in the transistor bench
    stb_clock u_clock (.clk(clk));

    // both supplies ramp together from T0
    initial begin
        if (!$value$plusargs("vdd=%f", vdd_c) || !$value$plusargs("vddd=%f", vddd_c)
            || !$value$plusargs("temp=%f", temp_c)) begin
            $display("stb_model_powerup: error: +vdd, +vddd and +temp are needed");
            $fatal(1);
        end
        tcross = T0 + TRAMP * 1.08 / vdd_c;
        #1 dut.temp_c = temp_c;
        #(T0 - 1.0);
        for (k = 1; k <= 1000; k = k + 1) begin
            #(TRAMP / 1000.0);
            vdd  = vdd_c * k / 1000.0;
            vddd = vddd_c * k / 1000.0;
        end
    end

    // the chip's power-on reset, released as vdd crosses 1.08 V
    initial begin
        #(T0 + TRAMP * 1.08 / 1.32);
        wait (vdd >= 1.08);
        rst_n = 1'b1;
    end

    initial begin
        tvalid = -1.0;
        @(posedge valid) tvalid = $realtime;
    end

    // settled figures over the last 1 us of a 40 us run, as the transistor bench takes them
    initial begin
        #(T0 + TRAMP * 1.08 / 1.32);
        wait (vdd >= 1.08);
        #(39000.0);
        sum0 = 0.0; sum1 = 0.0; sum2 = 0.0; sum3 = 0.0; n = 0;
        repeat (100) begin
            #10;
            sum0 = sum0 + iout0; sum1 = sum1 + iout1; sum2 = sum2 + iout2; sum3 = sum3 + iout3;
            n = n + 1;
        end
        if (tvalid < 0.0) begin
            $display("stb_model_powerup: error: valid never rose");
            $fatal(1);
        end
        $display("model_t_valid_us = %.4f", (tvalid - tcross) / 1000.0);
        $display("model_code = %0d", dut.code);
        $display("model_iout_ua = %.6f", sum0 / n * 1e6);
        $display("model_iout_ua = %.6f", sum1 / n * 1e6);
        $display("model_iout_ua = %.6f", sum2 / n * 1e6);
        $display("model_iout_ua = %.6f", sum3 / n * 1e6);
        ifinal = sum0 / n;
        monitor_on = 1'b1;

        // a forced collapse for 2 us, as the collapse bench makes it: back within 1% and valid again
        dut.stall = 1'b1;
        #(2000.0);
        dut.stall = 1'b0;
        trelease = $realtime;
        fork
            wait (!valid);
            #(5000.0);
        join_any
        disable fork;
        if (valid) $display("stb_model_powerup: valid stayed high through the collapse");
        else begin
            wait (valid);
            $display("model_t_valid_again_us = %.4f", ($realtime - trelease) / 1000.0);
        end
        #(20000.0);
        $display("model_t_recover_us = %.4f", (tlast_off - trelease) / 1000.0);
        monitor_on = 1'b0;

        // drift with the code held, box method over 0 to 85 C
        imax = 0.0; imin = 1.0; imean = 0.0;
        for (k = 0; k <= 17; k = k + 1) begin
            dut.temp_c = 5.0 * k;
            #(20000.0);
            ik = iout0;
            if (ik > imax) imax = ik;
            if (ik < imin) imin = ik;
            imean = imean + ik / 18.0;
        end
        $display("model_tc_ppm = %.3f", (imax - imin) / imean / 85.0 * 1e6);

        // the DAC's linearity from its fitted weights, srch 0: end-point line, in mean steps
        lsb = (dut.vdac(5'd31, 1'b0) - dut.vdac(5'd0, 1'b0)) / 31.0;
        dnl = 0.0; inl = 0.0;
        for (k = 0; k < 32; k = k + 1) begin
            ik = (dut.vdac(k[4:0], 1'b0) - dut.vdac(5'd0, 1'b0)) / lsb - k;
            if (ik < 0.0) ik = -ik;
            if (ik > inl) inl = ik;
            if (k > 0) begin
                ik = (dut.vdac(k[4:0], 1'b0) - dut.vdac(k[4:0] - 5'd1, 1'b0)) / lsb - 1.0;
                if (ik < 0.0) ik = -ik;
                if (ik > dnl) dnl = ik;
            end
        end
        $display("model_dac_lsb_mv = %.4f", (lsb < 0.0 ? -lsb : lsb) * 1e3);
        $display("model_dac_dnl_lsb = %.4f", dnl);
        $display("model_dac_inl_lsb = %.4f", inl);
        $finish;
    end
endmodule
