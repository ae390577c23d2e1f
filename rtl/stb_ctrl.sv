// stb_ctrl: power-up trim sequencer of SpreadTrim Bias.
//
// After reset it waits for the core to run, holds the mirror gate (hold), turns the loop's op-amp into a
// comparator (trim), finds the op-amp's offset trim code by a 5-bit successive-approximation search, closes
// the loop without a kick, waits for the core to settle and raises valid. Each trial takes three cycles: eq is
// high from the trial's edge to the next falling edge only (x and y shorted for half a cycle), and comp is
// sampled on the third rising edge, where the next trial is set.
//
// DAC convention (stb_trimdac): code c puts c units on tp and 31 - c on tn; the search unit joins tn while
// srch = 1. The DAC's zero, and the reset state, is code 16 with srch = 1. With the search unit in, a trial
// code reads half an LSB low, so the search ends on the nearest code.
// comp = NAND2(out, trim): in trim mode comp = 0 means the op-amp output is high, i.e. the trial code is still
// below the balance: the trial bit is kept.
//
// Stall rules (core_ok low): until VALID is first reached, every stall returns to run mode with the reset
// code and starts a new search, without limit. After that, a stall drops valid, keeps the code and restarts
// SETTLE's count, 16 cycles then (5 after the search). A search that ends on code 0 or 31 gets one more trial
// of three cycles at that code with the search unit out, the DAC's full reach (15.5 steps): an offset within the
// reach keeps its code (with a step of at most 1 mV the search's top trial lies at 15 steps, so an offset of
// 15 mV ends there), one beyond it gets one retry from the reset state.
`timescale 1ns/1ps
module stb_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // the chip's power-on reset, active low, asynchronous
    input  logic       comp,      // NAND2(out, trim), sampled at the end of each decision
    input  logic       core_ok,   // start-up sense: high while M4 conducts; asynchronous to clk
    output logic       hold,      // 1: S_loop open, pg held on C_hold
    output logic       trim,      // 1: comparator mode (Cc out, both inputs on va)
    output logic       eq,        // 1: first-stage outputs shorted (first half cycle of each trial)
    output logic       srch,      // 1: search unit in (half an LSB)
    output logic [4:0] code,      // trim code
    output logic       valid      // bias outputs valid
);
    localparam logic [4:0] CODE_ZERO = 5'd16;  // the DAC's zero with srch = 1
    localparam int WAIT_CYCLES   = 4;          // core_ok high this long before the hold, whose pg sets the DAC's
                                               // current in the search: on the datasheet's power-up the outputs
                                               // are then within 1.3% of settled, the DAC's bias pu within 12 mV
                                               // (trim_powerup bench, nominal, a side run)
    localparam int SETTLE_CYCLES = 2;          // core_ok high this long after closing before valid
    localparam int RESETTLE_CYCLES = 16;       // the same after a stall in VALID: the core restarts from zero
                                               // and its outputs take up to 16 us to come within 1%

    typedef enum logic [2:0] {
        S_WAIT, S_HOLD, S_SAR, S_CLOSE1, S_CLOSE2, S_SETTLE, S_VALID, S_CHECK
    } state_t;

    state_t     state;
    logic [1:0] ok_sync;      // two-flop synchroniser on core_ok
    logic       ok;
    logic [3:0] count;        // WAIT and SETTLE counter
    logic [2:0] bitk;         // bit under trial
    logic [1:0] phase;        // 0: eq cycle of a trial, 1 and 2: decision cycles
    logic       been_valid;   // VALID was reached since reset
    logic       retried;      // the railed-code retry is used
    logic       eq_q;         // eq for the whole first cycle of a trial
    logic       eq_late;      // eq_q half a cycle later

    assign ok = ok_sync[1];

    // eq ends on the falling edge: eq_q and eq_late never change together, so eq has no glitch
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) eq_late <= 1'b0;
        else        eq_late <= eq_q;
    end
    assign eq = eq_q & ~eq_late;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ok_sync <= 2'b00;
        else        ok_sync <= {ok_sync[0], core_ok};
    end

    // run mode with the reset code, waiting for the core: the reset state, and where a stall before VALID goes
    task automatic restart();
        state <= S_WAIT;
        hold  <= 1'b0;
        trim  <= 1'b0;
        eq_q    <= 1'b0;
        srch  <= 1'b1;
        code  <= CODE_ZERO;
        valid <= 1'b0;
        count <= '0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart();
            bitk       <= 3'd4;
            phase      <= 2'd0;
            been_valid <= 1'b0;
            retried    <= 1'b0;
        end else if (!ok && !been_valid && state != S_WAIT) begin
            // Stall before the first VALID: run mode at once, reset code, new search.
            restart();
        end else begin
            case (state)
                S_WAIT: begin
                    if (!ok) count <= '0;
                    else if (count == 4'(WAIT_CYCLES - 1)) begin
                        count <= '0;
                        hold  <= 1'b1;
                        state <= S_HOLD;
                    end else count <= count + 4'd1;
                end
                S_HOLD: begin
                    // first trial, bit 4, which the reset code already holds
                    trim  <= 1'b1;
                    code  <= CODE_ZERO;
                    bitk  <= 3'd4;
                    eq_q    <= 1'b1;
                    phase <= 2'd0;
                    state <= S_SAR;
                end
                S_SAR: begin
                    if (phase != 2'd2) begin
                        eq_q    <= 1'b0;
                        phase <= phase + 2'd1;
                    end else begin
                        // decision on bit k; comp = 1 means out low: trial too high, clear the bit
                        if (comp) code[bitk] <= 1'b0;
                        if (bitk == 3'd0) begin
                            state <= S_CLOSE1;
                        end else begin
                            code[bitk - 3'd1] <= 1'b1;
                            bitk  <= bitk - 3'd1;
                            eq_q    <= 1'b1;
                            phase <= 2'd0;
                        end
                    end
                end
                S_CLOSE1: begin
                    if (!retried && (code == 5'd0 || code == 5'd31)) begin
                        // railed code: one more trial at it with the search unit out, the DAC's full reach
                        srch  <= 1'b0;
                        eq_q  <= 1'b1;
                        phase <= 2'd0;
                        state <= S_CHECK;
                    end else begin
                        // op-amp back in run mode; S_loop closes through its weak path (trim = 0) first
                        srch  <= 1'b0;
                        trim  <= 1'b0;
                        state <= S_CLOSE2;
                    end
                end
                S_CHECK: begin
                    if (phase != 2'd2) begin
                        eq_q  <= 1'b0;
                        phase <= phase + 2'd1;
                    end else if (code == 5'd31 ? !comp : comp) begin
                        // the offset lies beyond the reach (still above code 31, or below code 0): one retry
                        // from the reset state
                        retried <= 1'b1;
                        hold    <= 1'b0;
                        trim    <= 1'b0;
                        srch    <= 1'b1;
                        code    <= CODE_ZERO;
                        count   <= '0;
                        state   <= S_WAIT;
                    end else begin
                        // within the reach: the code stands; op-amp back in run mode as in CLOSE1
                        trim  <= 1'b0;
                        state <= S_CLOSE2;
                    end
                end
                S_CLOSE2: begin
                    hold  <= 1'b0;
                    count <= '0;
                    state <= S_SETTLE;
                end
                S_SETTLE: begin
                    if (!ok) count <= '0;
                    else if (count == (been_valid ? 4'(RESETTLE_CYCLES - 1) : 4'(SETTLE_CYCLES - 1))) begin
                        count      <= '0;
                        valid      <= 1'b1;
                        been_valid <= 1'b1;
                        state      <= S_VALID;
                    end else count <= count + 4'd1;
                end
                S_VALID: begin
                    if (!ok) begin
                        // stall after VALID: code held, SETTLE again
                        valid <= 1'b0;
                        count <= '0;
                        state <= S_SETTLE;
                    end
                end
                default: state <= S_WAIT;
            endcase
        end
    end
endmodule
