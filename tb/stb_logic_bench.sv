// stb_logic_bench: self-checking testbench of the trim logic inside the real-number model (typical fit)
`timescale 1ns/1ps
module stb_logic_bench;
    localparam real PERIOD   = 1000.0;      // ns, 1 MHz
    localparam real T_VALID  = 30000.0;     // ns, from the supply reaching 1.08 V or from rst_n's release
    // A railed code first gets the range trial (3 cycles); an offset beyond the reach then gets the retry, which
    // runs WAIT (core_ok already high), HOLD, the five trials and CLOSE1 once more: 3 + 4 + 1 + 15 + 1 = 24
    // cycles, so a power-up with a retry may take that much longer. An offset within the reach ends on its code
    // after the range trial, 3 cycles later than a search that ends elsewhere, still within T_VALID.
    localparam real T_RETRY  = 24000.0;
    localparam int  RESETTLE = 16;
    localparam int  RANDOM_CASES = 200;
    localparam int  SPLIT = 150;            // the random cases of the first half, for even halves
    localparam real VOS_SPAN = 25e-3;       // the DAC reaches about 15.1 mV either way

    // stb_ctrl's state encoding
    localparam logic [2:0] S_WAIT = 3'd0, S_HOLD = 3'd1, S_SAR = 3'd2, S_CLOSE1 = 3'd3, S_CLOSE2 = 3'd4,
                           S_SETTLE = 3'd5, S_VALID = 3'd6, S_CHECK = 3'd7;

    // kinds of miss, each reported once a case
    localparam int M_UNKNOWN = 0, M_RESET = 1, M_NO_VALID = 2, M_LATE = 3, M_CODE = 4, M_RETRY = 5,
                   M_VALID_STALLED = 6, M_RESTART = 7, M_KEPT = 8, M_RUN_MODE = 9, M_DROP = 10,
                   M_RESETTLE = 11, M_UNSEEN = 12, M_COVERAGE = 13, M_STIMULUS = 14;

    // state labels for the stall cases: SETTLE before and after the first VALID are told apart
    localparam int N_LABELS = 25;

    real vdd = 0.0, vddd = 0.0;
    logic clk, rst_n = 1'b0;
    real iout0, iout1, iout2, iout3;
    logic valid;

    stb_model dut (
        .vdd(vdd), .vddd(vddd), .vss(0.0), .clk(clk), .rst_n(rst_n),
        .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3), .valid(valid)
    );

    integer seed;
    integer failures = 0, cases = 0, retries = 0;
    string  case_name;
    logic [31:0] case_misses;
    real    tie;
    real    t_ref, t_valid_max = -1.0, t_valid_retry_max = -1.0;

    // The model's steps fall on multiples of 10 ns and the clock's edges 3 ns past them. Every change the
    // bench makes lands 4 or 7 ns past, so no input changes in the same time step as a clock edge.
    stb_clock #(.FIRST(503.0)) u_clock (.clk(clk));

    // ---- monitor ----
    // The stall rules are judged on core_ok as the logic reads it, two edges late through its synchroniser.
    // A stall that starts within those two cycles before valid's edge can't hold valid back, so there valid
    // rises and then must drop within 3 cycles, as after VALID.
    logic [1:0]  ok_flops = 2'b00;     // the bench's own synchroniser on core_ok
    logic        ok_seen;              // core_ok as the logic read it at the last rising edge
    integer      ok_run = 0;           // rising edges in a row with ok_seen high
    integer      edges = 0;            // rising edges since the release of reset
    bit          been_valid = 0;
    logic [4:0]  valid_code;
    integer      retries_now = 0;
    real         t_core_fall = 0.0, t_valid_rise = 0.0;
    bit          stall_armed = 0, stall_seen = 0;
    integer      seen_label;
    bit          x_armed = 0;

    function automatic integer label_of(input logic [2:0] s, input logic [2:0] b, input logic [1:0] p,
                                        input bit after);
        case (s)
            S_WAIT:   return 0;
            S_HOLD:   return 1;
            S_SAR:    return 2 + 3 * (4 - b) + p;
            S_CLOSE1: return 17;
            S_CLOSE2: return 18;
            S_SETTLE: return after ? 21 : 19;
            S_VALID:  return 20;
            S_CHECK:  return 22 + p;
            default:  return N_LABELS;
        endcase
    endfunction

    function automatic string label_name(input integer k);
        if (k == 0) return "S_WAIT";
        if (k == 1) return "S_HOLD";
        if (k >= 2 && k <= 16) return $sformatf("S_SAR bit %0d phase %0d", 4 - (k - 2) / 3, (k - 2) % 3);
        if (k == 17) return "S_CLOSE1";
        if (k == 18) return "S_CLOSE2";
        if (k == 19) return "S_SETTLE";
        if (k == 20) return "S_VALID";
        if (k == 21) return "S_SETTLE after VALID";
        if (k >= 22 && k <= 24) return $sformatf("S_CHECK phase %0d", k - 22);
        return "an unknown state";
    endfunction

    function automatic integer label_now();
        return label_of(dut.u_ctrl.state, dut.u_ctrl.bitk, dut.u_ctrl.phase, been_valid);
    endfunction

    function automatic string outputs_text();
        return $sformatf("hold %b trim %b eq %b srch %b code %0d valid %b",
                         dut.hold, dut.trim, dut.eq, dut.srch, dut.code, dut.valid_int);
    endfunction

    function automatic bit in_reset_state();
        return dut.hold === 1'b0 && dut.trim === 1'b0 && dut.eq === 1'b0 && dut.srch === 1'b1
            && dut.code === 5'd16 && dut.valid_int === 1'b0;
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    task automatic miss(input integer kind, input string text);
        if (!case_misses[kind]) begin
            case_misses[kind] = 1'b1;
            failures = failures + 1;
            $display("miss: %s: %s", case_name, text);
        end
    endtask

    always @(negedge dut.core_ok) t_core_fall = $realtime;

    always @(negedge dut.rst_int) begin
        ok_flops    = 2'b00;
        edges       = 0;
        ok_run      = 0;
        been_valid  = 0;
        retries_now = 0;
    end

    always @(posedge clk) begin : edge_check
        bit active, valid_before, trim_before, was_valid, comp_wrong;
        integer label_before;
        active       = dut.rst_int;
        ok_seen      = ok_flops[1];
        valid_before = dut.valid_int;
        trim_before  = dut.trim;
        label_before = label_now();
        comp_wrong   = dut.trim === 1'b1 && dut.comp !== (dut.vid(dut.code, dut.srch) >= 0.0);
        if (active) ok_flops <= {ok_flops[0], dut.core_ok};
        #1;
        if (active) begin
            edges = edges + 1;
            ok_run = ok_seen ? ok_run + 1 : 0;
            was_valid = been_valid;
            if (comp_wrong)
                miss(M_STIMULUS, $sformatf("the model's comp disagrees with vid(%0d, %b)", dut.code, dut.srch));

            // valid's rise
            if (!valid_before && dut.valid_int === 1'b1) begin
                t_valid_rise = $realtime - 1.0;
                if (!ok_seen)
                    miss(M_VALID_STALLED, "valid rose on an edge where the synchronised core_ok was low");
                else if (was_valid && ok_run != RESETTLE)
                    miss(M_RESETTLE, $sformatf("valid came back after %0d cycles of core_ok high, not %0d",
                                               ok_run, RESETTLE));
                if (!was_valid) valid_code = dut.code;
                been_valid = 1;
            end

            // the railed-code retry: trim falls with the search unit still in while the core runs
            if (trim_before && dut.trim === 1'b0 && dut.srch === 1'b1 && ok_seen) retries_now = retries_now + 1;

            // stall rules, on core_ok as the logic reads it
            if (!ok_seen) begin
                if (stall_armed) begin
                    stall_armed = 0;
                    stall_seen  = 1;
                    seen_label  = label_before;
                end
                if (!was_valid && !in_reset_state())
                    miss(M_RESTART, $sformatf("core_ok read low in %s before VALID, then %s (not run mode with code 16)",
                                              label_name(label_before), outputs_text()));
            end
            if (was_valid) begin
                if (dut.code !== valid_code)
                    miss(M_KEPT, $sformatf("code %0d after VALID, not the trimmed %0d", dut.code, valid_code));
                if (dut.hold !== 1'b0 || dut.trim !== 1'b0 || dut.srch !== 1'b0)
                    miss(M_RUN_MODE, $sformatf("after VALID in %s: %s", label_name(label_before), outputs_text()));
                if (!ok_seen && dut.valid_int !== 1'b0)
                    miss(M_DROP, "valid still high on an edge where the synchronised core_ok was low");
            end
            if (dut.valid_int === 1'b1 && !dut.core_ok && $realtime - 1.0 - t_core_fall > 3.0 * PERIOD)
                miss(M_DROP, "valid still high 3 cycles after core_ok fell");
        end
    end

    // no unknown output from the first clock edge under reset on (Icarus drops the time-zero reset edge)
    // $isunknown of a concatenation reads 1 in Icarus 13 even with every bit known, so a vector is checked
    task automatic check_known();
        logic [9:0] outputs;
        outputs = {dut.hold, dut.trim, dut.eq, dut.srch, dut.code, dut.valid_int};
        if ($isunknown(outputs))
            miss(M_UNKNOWN, $sformatf("unknown output at %.3f us: %s", $realtime / 1000.0, outputs_text()));
    endtask

    initial begin
        @(posedge clk);
        #1 x_armed = 1;
        check_known();
    end

    always @(dut.hold, dut.trim, dut.eq, dut.srch, dut.code, dut.valid_int)
        if (x_armed) check_known();

    always @(posedge clk or negedge clk)
        if (x_armed) begin
            #1 check_known();
        end

    // ---- case steps ----
    task automatic draw(input real low, input real high, output real x);
        x = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endtask

    // The model's comp takes a new vos_mm only when code or srch next changes (Icarus keeps the function's
    // result), so the offset is set ahead of the reset, which moves srch from 0 to 1.
    task automatic set_offset(input real vos, input real temp);
        dut.vos_mm = vos;
        dut.temp_c = temp;
    endtask

    task automatic begin_case(input string name);
        case_name   = name;
        case_misses = '0;
    endtask

    // a reset pulse with the supplies up; release 'offset' ns after a rising edge
    task automatic pulse_reset(input real vos, input real temp, input real supply, input real offset);
        @(posedge clk);
        #201;
        set_offset(vos, temp);
        vdd  = supply;
        vddd = supply;
        rst_n = 1'b0;
        #2000;
        if (!in_reset_state() || dut.u_ctrl.state !== S_WAIT)
            miss(M_RESET, $sformatf("under reset: %s", outputs_text()));
        @(posedge clk);
        #(offset);
        rst_n = 1'b1;
        t_ref = $realtime;
    endtask

    task automatic wait_valid(input real limit, output bit rose);
        real t_end;
        t_end = $realtime + limit;
        rose = dut.valid_int === 1'b1;
        while (!rose && $realtime < t_end) begin
            @(posedge clk);
            #2;
            rose = dut.valid_int === 1'b1;
        end
    endtask

    // the code that minimises |vid| with the search unit out, within the tie
    task automatic check_code();
        integer c, best;
        real d, d_best, d_final;
        d_best = 1.0;
        best = -1;
        for (c = 0; c < 32; c = c + 1) begin
            d = magnitude(dut.vid(5'(c), 1'b0));
            if (d < d_best) begin
                d_best = d;
                best = c;
            end
        end
        d_final = magnitude(dut.vid(dut.code, 1'b0));
        if (d_final > d_best + tie)
            miss(M_CODE, $sformatf("code %0d, nearest %0d (|vid| %.4f mV against %.4f mV)",
                                   dut.code, best, d_final * 1e3, d_best * 1e3));
    endtask

    task automatic end_case(input bit rose);
        if (!rose) miss(M_NO_VALID, "valid never rose");
        else begin
            repeat (3) @(posedge clk);
            #2;
            check_code();
            // a retry only for an offset beyond the DAC's reach: past code 31 or code 0 with the search unit out
            if (retries_now != ((dut.code == 5'd31 && dut.vid(5'd31, 1'b0) < 0.0)
                                || (dut.code == 5'd0 && dut.vid(5'd0, 1'b0) >= 0.0) ? 1 : 0))
                miss(M_RETRY, $sformatf("%0d retries, ending on code %0d", retries_now, dut.code));
        end
        cases = cases + 1;
    endtask

    // valid's time from t_ref, against 30 us plus the retry's 24 us
    task automatic check_time();
        real t;
        t = t_valid_rise - t_ref;
        if (retries_now > 0) begin
            if (t > t_valid_retry_max) t_valid_retry_max = t;
            retries = retries + 1;
        end else if (t > t_valid_max) t_valid_max = t;
        if (t > T_VALID + retries_now * T_RETRY)
            miss(M_LATE, $sformatf("valid %.3f us after the reference, %0d retries", t / 1000.0, retries_now));
    endtask

    // a power-up by rst_n with the supplies up
    task automatic reset_case(input string name, input real vos, input real temp, input real supply,
                              input real offset);
        bit rose;
        begin_case(name);
        pulse_reset(vos, temp, supply, offset);
        wait_valid(T_VALID + T_RETRY + 5000.0, rose);
        if (rose) check_time();
        end_case(rose);
    endtask

    // a full supply ramp from zero, both supplies together, reset released as vdd reaches 1.08 V
    task automatic ramp_case(input string name, input real vos, input real temp, input real supply,
                             input real ramp);
        bit rose, released;
        integer k;
        begin_case(name);
        @(posedge clk);
        #201;
        set_offset(vos, temp);
        rst_n = 1'b0;
        #3;
        vdd  = 0.0;
        vddd = 0.0;
        #20000;
        released = 0;
        for (k = 1; k <= 1000; k = k + 1) begin
            #(ramp / 1000.0);
            vdd  = supply * k / 1000.0;
            vddd = supply * k / 1000.0;
            if (!released && vdd >= 1.08 - 1e-9) begin
                rst_n = 1'b1;
                t_ref = $realtime;
                released = 1;
            end
        end
        wait_valid(T_VALID + T_RETRY + 5000.0, rose);
        if (rose) check_time();
        end_case(rose);
    endtask

    bit     label_set  [N_LABELS];
    bit     label_read [N_LABELS];

    // stall the core after the given count of rising edges since the release, for 2 to 6 us
    task automatic stall_after(input integer count, input string name);
        real hold_time, t_set;
        integer label;
        wait (edges >= count);
        #199;
        label = label_now();
        if (label < N_LABELS) label_set[label] = 1;
        case_name = $sformatf("%s, stall set in %s", name, label_name(label));
        draw(2000.0, 6000.0, hold_time);
        hold_time = 10.0 * $floor(hold_time / 10.0) + 1.0;
        stall_seen  = 0;
        stall_armed = 1;
        dut.stall = 1'b1;
        t_set = $realtime;
        #(hold_time);
        dut.stall = 1'b0;
        while (!stall_seen && $realtime < t_set + 4.0 * PERIOD) begin
            @(posedge clk);
            #2;
        end
        if (!stall_seen) miss(M_UNSEEN, "the logic never read core_ok low");
        else begin
            if (seen_label < N_LABELS) label_read[seen_label] = 1;
            case_name = $sformatf("%s, read in %s", case_name, label_name(seen_label));
        end
        stall_armed = 0;
    endtask

    // a power-up by rst_n at 1.2 V and 27 C, with one stall or two; the second counts edges from the first's end
    task automatic stall_case(input string name, input real vos, input integer first, input integer second);
        bit rose;
        integer now;
        begin_case(name);
        pulse_reset(vos, 27.0, 1.2, 201.0);
        stall_after(first, name);
        if (second >= 0) begin
            now = edges;
            stall_after(now + second, case_name);
        end
        wait_valid(T_VALID + T_RETRY + 5000.0, rose);
        end_case(rose);
    endtask

    // a group: one plain power-up gives the edge count to VALID, then a stall after each edge up to it and past it
    task automatic stall_group(input string name, input real vos);
        bit rose;
        integer last, e;
        begin_case($sformatf("%s, no stall", name));
        pulse_reset(vos, 27.0, 1.2, 201.0);
        wait_valid(T_VALID + T_RETRY + 5000.0, rose);
        last = edges;
        end_case(rose);
        for (e = 0; e <= last + 2; e = e + 1)
            stall_case($sformatf("%s, stall after edge %0d", name, e), vos, e, -1);
        stall_case($sformatf("%s, stall deep in VALID", name), vos, last + 20, -1);
    endtask

    // ---- the run ----
    real steps [5];
    real ramp_vos [3], ramp_temp [3];
    real random_vos [RANDOM_CASES], random_temp [RANDOM_CASES], random_supply [RANDOM_CASES],
         random_offset [RANDOM_CASES];
    integer k, half;

    // +half=1 or +half=2 runs one half of the cases, so that two processes can share the run; every draw
    // is made first, so a case gets the same values whichever way the run is split
    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("half=%d", half)) half = 0;
        if (half < 0 || half > 2) begin
            $display("stb_logic_bench: error: +half=%0d, not 1 or 2", half);
            $fatal(1);
        end

        // The search moves to the next code where vid(c, 0) reaches -WS, while the true midpoint lies half a
        // step above. The fitted steps differ from 2 |WS| by up to 1 uV, so near a midpoint the code found may
        // be that much farther from the balance than the other one.
        steps[0] = dut.W0;
        steps[1] = dut.W1 - dut.W0;
        steps[2] = dut.W2 - dut.W1 - dut.W0;
        steps[3] = dut.W3 - dut.W2 - dut.W1 - dut.W0;
        steps[4] = dut.W4 - dut.W3 - dut.W2 - dut.W1 - dut.W0;
        tie = 0.0;
        for (k = 0; k < 5; k = k + 1)
            if (magnitude(steps[k] + 2.0 * dut.WS) > tie) tie = magnitude(steps[k] + 2.0 * dut.WS);
        tie = tie + 1e-9;

        // draws
        for (k = 0; k < 3; k = k + 1) begin
            draw(-VOS_SPAN, VOS_SPAN, ramp_vos[k]);
            draw(0.0, 85.0, ramp_temp[k]);
        end
        for (k = 0; k < RANDOM_CASES; k = k + 1) begin
            draw(-VOS_SPAN, VOS_SPAN, random_vos[k]);
            draw(0.0, 85.0, random_temp[k]);
            draw(1.08, 1.32, random_supply[k]);
            draw(1.0, 99.0, random_offset[k]);
            random_offset[k] = 10.0 * $floor(random_offset[k]) + 1.0;
        end

        if (half != 2) begin
            run_ramps();
            run_fixed();
            run_random(0, SPLIT);
        end
        if (half != 1) begin
            ramp_case("ramp to 1.2 V in 10 us, vos_mm +3 mV", 3e-3, 27.0, 1.2, 10000.0);
            run_random(SPLIT, RANDOM_CASES);
            run_stalls();
        end

        $display("cases = %0d", cases);
        $display("retries = %0d", retries);
        if (t_valid_max > 0.0) $display("t_valid_max_us = %.3f", t_valid_max / 1000.0);
        if (t_valid_retry_max > 0.0) $display("t_valid_retry_max_us = %.3f", t_valid_retry_max / 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

    // supply ramps
    task automatic run_ramps();
        ramp_case("ramp to 1.2 V in 10 us, vos_mm 0", 0.0, 27.0, 1.2, 10000.0);
        ramp_case("ramp to 1.08 V in 10 us, vos_mm -5.1 mV", -5.1e-3, 0.0, 1.08, 10000.0);
        ramp_case("ramp to 1.32 V in 10 us, vos_mm +7.7 mV", 7.7e-3, 85.0, 1.32, 10000.0);
        ramp_case("ramp to 1.08 V in 100 us, vos_mm +22 mV", 22e-3, 85.0, 1.08, 100000.0);
        ramp_case("ramp to 1.32 V in 100 us, vos_mm -22 mV", -22e-3, 0.0, 1.32, 100000.0);
        for (k = 0; k < 3; k = k + 1)
            ramp_case($sformatf("ramp %0d to 1.2 V in 40 us, vos_mm %+.4f mV, %.1f C", k, ramp_vos[k] * 1e3,
                                ramp_temp[k]), ramp_vos[k], ramp_temp[k], 1.2, 40000.0);
    endtask

    // fixed offsets: the DAC's zero, its two ends and past them
    task automatic run_fixed();
        reset_case("fixed, vos_mm 0", 0.0, 27.0, 1.2, 501.0);
        reset_case("fixed, vos_mm -VOS_SYS", -dut.VOS_SYS, 27.0, 1.2, 501.0);
        reset_case("fixed, vos_mm -15.0 mV", -15.0e-3, 27.0, 1.2, 501.0);
        reset_case("fixed, vos_mm +15.0 mV", 15.0e-3, 27.0, 1.2, 501.0);
        reset_case("fixed, vos_mm -15.5 mV", -15.5e-3, 27.0, 1.2, 501.0);
        reset_case("fixed, vos_mm +15.5 mV", 15.5e-3, 27.0, 1.2, 501.0);
        reset_case("fixed, vos_mm -25 mV", -25e-3, 27.0, 1.2, 501.0);
        reset_case("fixed, vos_mm +25 mV", 25e-3, 27.0, 1.2, 501.0);
    endtask

    // seeded random offsets, temperatures, supplies and release phases
    task automatic run_random(input integer first, input integer last);
        integer n;
        for (n = first; n < last; n = n + 1)
            reset_case($sformatf("random %0d, vos_mm %+.4f mV, %.1f C, %.3f V", n, random_vos[n] * 1e3,
                                 random_temp[n], random_supply[n]),
                       random_vos[n], random_temp[n], random_supply[n], random_offset[n]);
    endtask

    task automatic run_stalls();
        // core_ok dropped after every edge of a power-up, with the offset in reach and past it
        stall_group("stall, vos_mm -3.3 mV", -3.3e-3);
        stall_group("stall, vos_mm +20 mV", 20e-3);

        // two stalls in a row
        stall_case("two stalls, both in the search", -3.3e-3, 10, 12);
        stall_case("two stalls, the second as the core restarts", -3.3e-3, 8, 1);
        stall_case("two stalls, the second near CLOSE", -3.3e-3, 20, 22);
        stall_case("two stalls, the first in the retry's search", 20e-3, 30, 24);
        stall_case("two stalls, the second in the resettle", -3.3e-3, 30, 6);

        // every state had a stall set in it and read in it
        begin_case("coverage");
        for (k = 0; k < N_LABELS; k = k + 1) begin
            case_misses = '0;
            if (!label_set[k]) miss(M_COVERAGE, $sformatf("no stall set in %s", label_name(k)));
            case_misses = '0;
            if (!label_read[k]) miss(M_COVERAGE, $sformatf("no stall read in %s", label_name(k)));
        end
    endtask

    // a hung case ends the run, which then prints no figures
    initial begin
        #200_000_000;
        $display("stb_logic_bench: error: still running after 200 ms of simulated time");
        $fatal(1);
    end
endmodule
