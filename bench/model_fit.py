#!/usr/bin/env python3
"""Fit the real-number model's parameters from the model bench's block runs, in the run folder given.

Reads fit_code.dat, fit_zero.dat, fit_vdd.dat, fit_start.dat, fit_temp.dat (bench/model_fit.sp) and
fit_dac.dat (bench/dac.sp), with the start-up's threshold in % (bench/startup.sp), writes fit.svh (the parameter list of stb_model) and prints the fit's own
figures. Usage: model_fit.py RUN_DIR VDD VDDD TEMP THR_PCT
"""
import math
import os
import sys

import numpy as np


def table(path, columns):
    """ngspice wrdata: (scale, value) pairs; returns the scale and the values, as arrays"""
    if not os.path.isfile(path):
        sys.exit(f"model_fit: missing {path}")
    rows = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2 * columns:
                sys.exit(f"model_fit: {path}:{number}: {len(parts)} columns, expected {2 * columns}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                sys.exit(f"model_fit: {path}:{number}: not a number: {line.strip()!r}")
    if not rows:
        sys.exit(f"model_fit: {path} holds no data")
    data = np.array(rows)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def lsq(basis, y):
    coef, *_ = np.linalg.lstsq(np.column_stack(basis), y, rcond=None)
    return coef


def crossing(x, y, level, rising=True):
    """first x where y passes level (linear between points), or None"""
    for k in range(1, len(y)):
        a, b = y[k - 1] - level, y[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return x[k - 1] + (x[k] - x[k - 1]) * a / (a - b)
    return None


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    run = sys.argv[1]
    vdd, vddd, temp, thr_pct = (float(v) for v in sys.argv[2:6])
    if not 0 < thr_pct < 100:
        sys.exit(f"model_fit: start-up threshold {thr_pct}% is no fraction")
    p = {"T_FIT": temp, "VDD_FIT": vdd, "TCR": 170e-6}

    # trim DAC at the held bias: vid = V0 + sum Wk ck + WS s over the 64 points (srch 0, then srch 1)
    _, (vid,) = table(os.path.join(run, "fit_dac.dat"), 1)
    if len(vid) != 64:
        sys.exit(f"model_fit: fit_dac.dat has {len(vid)} points, expected 64")
    codes = np.arange(64) % 32
    srch = (np.arange(64) >= 32).astype(float)
    bits = [((codes >> k) & 1).astype(float) for k in range(5)]
    coef = lsq([np.ones(64)] + bits + [srch], vid)
    for k in range(5):
        p[f"W{k}"] = coef[1 + k]
    p["WS"] = coef[6]
    p["VOS_SYS"] = vid[48]
    dac_model = coef[0] + sum(coef[1 + k] * bits[k] for k in range(5)) + coef[6] * srch
    dac_fit_err_uv = np.max(np.abs(dac_model - vid)) * 1e6

    def vdac(code, s):
        c = np.asarray(code)
        return (sum(p[f"W{k}"] * ((c >> k) & 1) for k in range(5)) - p["W4"]
                + p["WS"] * (s - 1.0))

    # loop in run mode: I = Icore (1 + S r + S2 r^2), r = RA + RB (VOS + vdac k(r)). k(r) = 1 + KD r + KD2 r^2 is the
    # DAC's current in run mode over its current at the zero: the DAC's steering pair sees the residual r as va - vb
    _, (i_code, r_code) = table(os.path.join(run, "fit_code.dat"), 2)
    _, (i_zero_v, r_zero_v) = table(os.path.join(run, "fit_zero.dat"), 2)
    if len(i_code) != 32 or len(i_zero_v) != 1:
        sys.exit("model_fit: fit_code.dat needs 32 points and fit_zero.dat one")
    i_zero, r_zero = i_zero_v[0], r_zero_v[0]
    i_all = np.append(i_code, i_zero)
    r_all = np.append(r_code, r_zero)
    a, b, c = lsq([np.ones(33), r_all, r_all * r_all], i_all)
    p["S"], p["S2"] = b / a, c / a
    vd_all = np.append(vdac(np.arange(32), 0.0), 0.0)
    ra, rb, rbkd, rbkd2 = lsq([np.ones(33), p["VOS_SYS"] + vd_all, vd_all * r_all, vd_all * r_all**2], r_all)
    p["RA"], p["RB"], p["KD"], p["KD2"] = ra, rb, rbkd / rb, rbkd2 / rb
    loop_fit_err_pct = np.max(np.abs(a * (1 + p["S"] * r_all + p["S2"] * r_all**2) / i_all - 1)) * 100

    # core over temperature at the DAC's zero
    t, (i_t, r_t, im4_t, va_t) = table(os.path.join(run, "fit_temp.dat"), 4)
    dt = t - temp
    icore_t = i_t / (1 + p["S"] * r_t + p["S2"] * r_t * r_t)
    (p["RT"],) = lsq([dt], r_t - np.interp(temp, t, r_t))
    ptat_shape = (t + 273.15) / (temp + 273.15) / (1 + p["TCR"] * dt)
    im4 = lsq([ptat_shape * dt**k for k in range(4)], im4_t)
    p["KP"], p["KP2"], p["KP3"] = im4[1:] / im4[0]
    p["VGS0"], p["DVGS"], p["DVGS2"], p["DVGS3"] = lsq([dt**k for k in range(4)], va_t)
    vgs_fit = sum(p[k] * dt**n for n, k in enumerate(["VGS0", "DVGS", "DVGS2", "DVGS3"]))
    ptat_fit = ptat_shape * (1 + dt * (p["KP"] + dt * (p["KP2"] + dt * p["KP3"])))
    ratio, p["G2"] = lsq([im4[0] * ptat_fit, vgs_fit / (1 + p["TCR"] * dt)], icore_t)
    p["IP0"] = ratio * im4[0]
    icore_model = p["IP0"] * ptat_fit + p["G2"] * vgs_fit / (1 + p["TCR"] * dt)
    temp_fit_err_pct = np.max(np.abs(icore_model / icore_t - 1)) * 100

    # supply: the line's slope over 1.08 to 1.32 V, and where the current falls 10% short (sweep is downward)
    v, (i_v,) = table(os.path.join(run, "fit_vdd.dat"), 1)
    order = np.argsort(v)
    v, i_v = v[order], i_v[order]
    i_fit = np.interp(vdd, v, i_v)
    p["KLINE"] = (np.interp(1.32, v, i_v) - np.interp(1.08, v, i_v)) / 0.24 / i_fit
    vdd_on = crossing(v, i_v / i_fit, 0.9)
    if vdd_on is None:
        sys.exit("model_fit: the current never falls 10% short in the supply sweep")
    p["VDD_ON"] = vdd_on

    # start: from where the current first passes 5% of its final value (the start-up's kick) to the last
    # point more than 1% off, as one time constant's rise; then the same after the forced collapse, whose
    # window is where the collapse switch's gate is low
    ts, (v_s, i_s, gate) = table(os.path.join(run, "fit_start.dat"), 3)
    low = np.nonzero(gate < vdd / 2)[0]
    low = low[ts[low] > ts[np.argmax(v_s)]]
    if len(low) == 0:
        sys.exit("model_fit: the start run shows no collapse")
    t_col, t_rel = ts[low[0]], ts[low[-1]]

    def rise(t0, t1):
        """start (5%) and settling (last point 1% off) of the current between t0 and t1"""
        window = (ts >= t0) & (ts <= t1)
        t, i = ts[window], i_s[window]
        final = np.mean(i[t >= t[-1] - 1e-6])
        start = crossing(t, i / final, 0.05)
        off = np.nonzero(np.abs(i / final - 1) > 0.01)[0]
        if start is None or len(off) == 0 or t[off[-1]] <= start:
            sys.exit(f"model_fit: no rise of the core between {t0 * 1e6:.1f} and {t1 * 1e6:.1f} us")
        return start, t[off[-1]]

    t_start, t99 = rise(0.0, t_col - 0.5e-6)
    p["VDD_START"] = np.interp(t_start, ts, v_s)
    p["TAU"] = (t99 - t_start) / math.log(100) * 1e9
    t_start, t99 = rise(t_rel, ts[-1])
    p["T_KICK"] = (t_start - t_rel) * 1e9
    p["TAU_RESTART"] = (t99 - t_start) / math.log(100) * 1e9

    # the start-up's threshold, from the startup bench: M4's current where the start-up lets go
    p["THR"] = thr_pct / 100

    order = ["T_FIT", "VDD_FIT", "IP0", "KP", "KP2", "KP3", "VGS0", "DVGS", "DVGS2", "DVGS3", "G2", "TCR", "KLINE", "S", "RA", "RB",
             "RT", "S2", "KD", "KD2", "VOS_SYS", "W0", "W1", "W2", "W3", "W4", "WS", "VDD_START", "VDD_ON", "THR", "TAU", "T_KICK", "TAU_RESTART"]
    with open(os.path.join(run, "fit.svh"), "w") as f:
        f.write("// written by bench/model_fit.py from the model bench's block runs\n")
        f.write("`define STB_MODEL_FIT #( \\\n")
        f.write(", \\\n".join(f"    .{k}({p[k]:.9e})" for k in order))
        f.write(" \\\n)\n")

    print(f"fit_dac_err_uv = {dac_fit_err_uv:.4g}")
    print(f"fit_loop_err_pct = {loop_fit_err_pct:.4g}")
    print(f"fit_temp_err_pct = {temp_fit_err_pct:.4g}")
    print(f"fit_thr_pct = {p['THR'] * 100:.4g}")
    print(f"fit_tau_us = {p['TAU'] / 1e3:.4g}")
    print(f"fit_kick_us = {p['T_KICK'] / 1e3:.4g}")
    print(f"fit_tau_restart_us = {p['TAU_RESTART'] / 1e3:.4g}")


if __name__ == "__main__":
    main()
