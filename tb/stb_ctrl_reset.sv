// stb_ctrl_reset: stb_ctrl alone, reset with its inputs unknown, then run on known inputs
`timescale 1ns/1ps
module stb_ctrl_reset;
    localparam int RUN_CYCLES = 600;

    logic clk, rst_n = 1'b1, comp = 1'bx, core_ok = 1'bx;
    logic hold, trim, eq, srch, valid;
    logic [4:0] code;

    stb_ctrl dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .core_ok(core_ok),
        .hold(hold), .trim(trim), .eq(eq), .srch(srch), .code(code), .valid(valid)
    );

    integer seed, samples = 0, unknown = 0, valid_rises = 0;
    bit armed = 0;

    stb_clock u_clock (.clk(clk));

    // $isunknown of a concatenation reads 1 in Icarus 13 even with every bit known, so a vector is checked
    task automatic sample(input string when);
        logic [9:0] outputs;
        outputs = {hold, trim, eq, srch, code, valid};
        samples = samples + 1;
        if ($isunknown(outputs)) begin
            unknown = unknown + 1;
            if (unknown <= 20)
                $display("miss: unknown output %s at %.3f us: hold %b trim %b eq %b srch %b code %b valid %b",
                         when, $realtime / 1000.0, hold, trim, eq, srch, code, valid);
        end
    endtask

    always @(posedge clk or negedge clk)
        if (armed) begin
            #1 sample(rst_n ? "after reset" : "in reset");
        end

    always @(posedge valid) valid_rises = valid_rises + 1;

    // known inputs between edges: core_ok mostly high with a few drops, comp random
    task automatic run(input integer cycles);
        integer n, low;
        low = 0;
        for (n = 0; n < cycles; n = n + 1) begin
            @(posedge clk);
            #200;
            comp = $random(seed);
            if (low > 0) low = low - 1;
            else if ($unsigned($random(seed)) % 40 == 0) low = 1 + $unsigned($random(seed)) % 6;
            core_ok = low == 0;
        end
    endtask

    task automatic reset_unknown(input integer cycles);
        @(posedge clk);
        #200;
        rst_n = 1'b0;
        comp = 1'bx;
        core_ok = 1'bx;
        #1 sample("at the reset edge");
        repeat (cycles) @(posedge clk);
        #200;
        rst_n = 1'b1;
        comp = 1'b0;
        core_ok = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        // a few cycles with nothing known, then the first reset edge
        repeat (3) @(posedge clk);
        fork
            begin
                @(negedge rst_n);
                armed = 1;
            end
            reset_unknown(5);
        join
        run(RUN_CYCLES);

        // reset again in the middle of a run, with the inputs unknown once more
        reset_unknown(3);
        run(RUN_CYCLES / 2);

        if (valid_rises == 0) begin
            $display("stb_ctrl_reset: error: valid never rose, so the run did not cover the sequence");
            $fatal(1);
        end
        $display("reset_samples = %0d", samples);
        $display("x_after_reset = %0d", unknown);
        $finish;
    end
endmodule
