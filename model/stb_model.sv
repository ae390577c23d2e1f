// stb_model: real-number model of the SpreadTrim Bias macro, for the chip's simulations.
//
// The analog part is a few equations whose parameters the model bench fits from block simulations at one
// corner: the core current as a PTAT term plus a CTAT term, the residual offset that the loop leaves (the
// op-amp's offset plus the trim DAC, whose current in run mode follows the residual through its steering pair),
// the start-up's threshold and the loop's settling. The trim logic is the real stb_ctrl, instanced here, and the
// comparator it reads in trim mode is the same DAC equation at the held bias. Currents are in A, voltages in V,
// temperature in C.
// The defaults are the typical corner's fit (model bench at tt, extracted core and op-amp, a signoff sim run of
// 2026-12-26 with the DAC's steering pair).
`timescale 1ns/1ps
module stb_model #(
    parameter real T_FIT       = 27.0,      // fit temperature
    parameter real VDD_FIT     = 1.2,       // fit supply

    // core, output-referred: Iout = Iptat(T) + G2 Vgs(T) / (1 + TCR dT)
    parameter real IP0         = 360.3e-9,  // PTAT term at T_FIT
    parameter real KP          = 496.2e-6,  // PTAT term's departure from T / T_FIT, per K, K^2, K^3
    parameter real KP2         = 1.931e-6,
    parameter real KP3         = -51.18e-9,
    parameter real VGS0        = 0.2374,    // diode VGS at T_FIT
    parameter real DVGS        = -430.7e-6, // its slope, V/K
    parameter real DVGS2       = -89.04e-9, // its curvature, V/K^2 and V/K^3
    parameter real DVGS3       = -2.63e-9,
    parameter real G2          = 2.667e-6,  // mirror ratio over R2 at T_FIT, A/V
    parameter real TCR         = 170e-6,    // rppd TC1
    parameter real KLINE       = 555.5e-6,  // relative current change per V of vdd

    // loop: residual r = RA + RT dT + RB (VOS + vdac k(r)), current Icore (1 + S r + S2 r^2); k(r) = 1 + KD r +
    // KD2 r^2 is the DAC's current over its value at the zero, which the DAC's steering pair keeps near 1
    parameter real S           = 13.97,     // per V
    parameter real S2          = -104.2,    // per V^2
    parameter real RA          = -19.86e-6,
    parameter real RT          = -1.846e-6, // V/K
    parameter real RB          = 0.9896,
    parameter real KD          = 1.786,     // per V
    parameter real KD2         = -196.1,    // per V^2

    // op-amp offset and trim DAC at the held bias: vid = VOS + vdac(code, srch)
    parameter real VOS_SYS     = 49.65e-6,  // the corner's own offset (no mismatch)
    parameter real VOS_MM      = 0.0,       // a mismatch sample's offset (vos_mm may be set at run time)
    parameter real W0          = 974.8e-6,  // input-referred weight of code bit 0
    parameter real W1          = 1.95e-3,
    parameter real W2          = 3.899e-3,
    parameter real W3          = 7.799e-3,
    parameter real W4          = 15.6e-3,
    parameter real WS          = -487.5e-6, // the search unit

    // start-up and settling
    parameter real VDD_START   = 0.8752,    // the start-up starts the core from here up
    parameter real VDD_ON      = 0.6119,    // a running core keeps within 10% down to here
    parameter real THR         = 0.167,     // core_ok threshold, fraction of the final current
    parameter real TAU         = 1588.8,    // ns, the loop's settling from a supply ramp
    parameter real T_KICK      = 590.5,     // ns, after a collapse, until the start-up's kick moves the core
    parameter real TAU_RESTART = 2614.2,    // ns, the settling after a collapse
    parameter real VDDD_ON     = 0.6,       // logic and interface cells working

    // outputs
    parameter real MATCH0      = 0.0,       // each output's relative error
    parameter real MATCH1      = 0.0,
    parameter real MATCH2      = 0.0,
    parameter real MATCH3      = 0.0,
    parameter real DT          = 10.0       // ns, the analog update step
) (
    input  real  vdd,
    input  real  vddd,
    input  real  vss,
    input  logic clk,
    input  logic rst_n,
    output real  iout0,
    output real  iout1,
    output real  iout2,
    output real  iout3,
    output logic valid
);
    real temp_c = T_FIT;    // a testbench may set these two hierarchically
    real vos_mm = VOS_MM;
    logic stall = 1'b0;     // 1 pulls the core to zero, as a collapse of the mirror gate does

    logic hold, trim, eq, srch, comp, core_ok, valid_int, rst_int;
    logic [4:0] code;
    real i_core;            // the core's state, output-referred
    real i_out;             // what the mirror gives (held during the trim)
    bit  powered;
    bit  after_stall;       // the core restarts from a collapse, not from a supply ramp
    real t_on;

    // ---- equations ----
    function automatic real dtemp();
        return temp_c - T_FIT;
    endfunction

    function automatic real i_ptat();
        real d;
        d = dtemp();
        return IP0 * (temp_c + 273.15) / (T_FIT + 273.15) * (1.0 + d * (KP + d * (KP2 + d * KP3))) / (1.0 + TCR * d);
    endfunction

    function automatic real i_ctat();
        real d;
        d = dtemp();
        return G2 * (VGS0 + d * (DVGS + d * (DVGS2 + d * DVGS3))) / (1.0 + TCR * d);
    endfunction

    // the core with no residual offset
    function automatic real i_ideal();
        return (i_ptat() + i_ctat()) * (1.0 + KLINE * (vdd - vss - VDD_FIT));
    endfunction

    function automatic real vdac(input logic [4:0] c, input logic s);
        return W0 * c[0] + W1 * c[1] + W2 * c[2] + W3 * c[3] + W4 * (c[4] - 1.0) + WS * (s - 1.0);
    endfunction

    // input difference that balances the comparator at the held bias
    function automatic real vid(input logic [4:0] c, input logic s);
        return VOS_SYS + vos_mm + vdac(c, s);
    endfunction

    function automatic real residual(input real vdac_now);
        return RA + RT * dtemp() + RB * (VOS_SYS + vos_mm + vdac_now);
    endfunction

    function automatic real i_loop(input real r);
        return i_ideal() * (1.0 + S * r + S2 * r * r);
    endfunction

    // at the DAC's zero
    function automatic real i_zero();
        return i_loop(residual(0.0));
    endfunction

    // settled current in run mode; the DAC's current follows the residual, so r is found by iteration
    function automatic real i_settled(input logic [4:0] c, input logic s);
        real r, v;
        v = vdac(c, s);
        r = residual(v);
        repeat (6) r = residual(v * (1.0 + KD * r + KD2 * r * r));
        return i_loop(r);
    endfunction

    // with the logic unpowered every line is low and the DAC's two halves carry no code: its zero
    function automatic real i_target();
        if (vddd - vss < VDDD_ON) return i_zero();
        return i_settled(code, srch);
    endfunction

    // comparator: out high (comp = 0) while the trial code is below the balance. An explicit list, because a
    // continuous assignment would not see vos_mm, which the function reads, change at run time.
    always @(trim, code, srch, vos_mm) comp = !(trim && (vid(code, srch) * W4 < 0.0));

    // ---- core, start-up and mirror ----
    initial begin
        i_core  = 0.0;
        i_out   = 0.0;
        powered = 0;
        after_stall = 0;
        t_on    = 0.0;
        core_ok = 1'b0;
    end

    always #(DT) begin
        if (stall) after_stall = 1;
        if (vdd - vss < VDD_ON || stall || (!powered && vdd - vss < VDD_START)) begin
            powered = 0;
            i_core  = 0.0;
        end else begin
            if (!powered) t_on = $realtime;
            powered = 1;
            if (!after_stall)
                i_core = i_core + (i_target() - i_core) * (1.0 - $exp(-DT / TAU));
            else if ($realtime - t_on >= T_KICK)
                i_core = i_core + (i_target() - i_core) * (1.0 - $exp(-DT / TAU_RESTART));
            if (after_stall && i_core >= 0.999 * i_target()) after_stall = 0;
        end

        // the held mirror gate keeps the outputs while the loop is open for the trim
        if (!powered) i_out = 0.0;
        else if (!(hold && vddd - vss >= VDDD_ON)) i_out = i_core;

        core_ok = powered && i_core >= THR * i_target();
        iout0 = i_out * (1.0 + MATCH0);
        iout1 = i_out * (1.0 + MATCH1);
        iout2 = i_out * (1.0 + MATCH2);
        iout3 = i_out * (1.0 + MATCH3);
    end

    // ---- the trim logic, on vddd ----
    assign rst_int = rst_n && vddd - vss >= VDDD_ON;

    stb_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_int), .comp(comp), .core_ok(core_ok),
        .hold(hold), .trim(trim), .eq(eq), .srch(srch), .code(code), .valid(valid_int)
    );

    assign valid = valid_int && vddd - vss >= VDDD_ON;
endmodule
