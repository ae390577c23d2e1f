"""The datasheet's curves from signoff's run folders.  Usage: plot_datasheet.py [--out DIR] [SPEC ...]

Each SPEC is a signoff spec folder holding BENCH/CORNER/ (build/signoff/spreadtrim/spec after `signoff run`,
the default, or build/signoff/spreadtrim.sim.BENCH/spec after `signoff sim`). Each bench is read from the first
SPEC that has it. Writes iout_temp.png, dac_steps.png and compliance.png into DIR (default: this folder)."""
import argparse
import glob
import math
import os
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]
HERE = os.path.dirname(os.path.abspath(__file__))


class DataError(Exception):
    pass


def run_folder(specs, bench, corner):
    """The run folder of BENCH at CORNER; a row with `at` runs in CORNER_NAME_VALUE (compliance: tt_vdd_1.08)."""
    for spec in specs:
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        found = [p for p in [os.path.join(spec, bench, corner)] + glob.glob(os.path.join(spec, bench, corner + "_*"))
                 if os.path.isdir(p)]
        if len(found) != 1:
            raise DataError(f"{os.path.join(spec, bench)}: {len(found)} run folders for corner {corner}, expected one")
        return found[0]
    raise DataError(f"no run of bench {bench} in {', '.join(specs)}")


def read_table(path, columns, rows):
    """wrdata's columns as floats: exactly `rows` lines of `columns` finite numbers."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    table = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            parts = line.split()
            if len(parts) != columns:
                raise DataError(f"{path}:{number}: {len(parts)} columns, expected {columns}: {line.strip()!r}")
            try:
                values = [float(x) for x in parts]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(v) for v in values):
                raise DataError(f"{path}:{number}: not finite: {line.strip()!r}")
            table.append(values)
    if len(table) != rows:
        raise DataError(f"{path}: {len(table)} lines, expected {rows}")
    return table


def check_scale(path, got, want):
    for k, (a, b) in enumerate(zip(got, want)):
        if abs(a - b) > 1e-6 * max(1.0, abs(b)):
            raise DataError(f"{path}:{k + 1}: sweep point {a:g}, expected {b:g}")


# drift.dat: temp and i(Vm0..3), each with its own scale column; 0 to 85 C in 5 C steps
def read_drift(folder):
    path = os.path.join(folder, "drift.dat")
    table = read_table(path, 8, 18)
    check_scale(path, [r[0] for r in table], [5.0 * k for k in range(18)])
    return [r[0] for r in table], [r[1] * 1e6 for r in table]


# dac.dat: V(va2) - V(inn2) over codes 0..31 with srch 0, then again with srch 1
def read_dac(folder):
    path = os.path.join(folder, "dac.dat")
    table = read_table(path, 2, 64)
    check_scale(path, [r[0] for r in table], [float(k % 32) for k in range(64)])
    mv = [r[1] * 1e3 for r in table]
    return list(range(32)), mv[:32], mv[32:]


# compliance.dat: output 0's current over its voltage, 0.1 to 0.7 V in 10 mV steps
def read_compliance(folder):
    path = os.path.join(folder, "compliance.dat")
    table = read_table(path, 2, 61)
    check_scale(path, [r[0] for r in table], [0.1 + 0.01 * k for k in range(61)])
    return [r[0] for r in table], [r[1] * 1e6 for r in table]


def read_all(specs):
    data = {}
    for bench, reader in [("drift", read_drift), ("dac", read_dac), ("compliance", read_compliance)]:
        data[bench] = {corner: reader(run_folder(specs, bench, corner)) for corner in CORNERS}
    return data


def finish(fig, ax, xlabel, ylabel, title, path, fontsize=8, ncol=1):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=fontsize, ncol=ncol)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(fig)


def plot_all(data, out):
    # matplotlib only after every file has been read, so that the reader's tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        temp, ua = data["drift"][corner]
        ppm = (max(ua) - min(ua)) / (sum(ua) / len(ua)) / 85 * 1e6
        ax.plot(temp, ua, marker=".", color=colours[corner], label=f"{corner} ({ppm:.0f} ppm/C)")
    finish(fig, ax, "temperature (C)", "iout0 (uA)", "Output current over temperature, code held (bench drift)",
           os.path.join(out, "iout_temp.png"))

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        codes, off, on = data["dac"][corner]
        ax.plot(codes, off, drawstyle="steps-mid", color=colours[corner], label=f"{corner}, srch 0")
        ax.plot(codes, on, drawstyle="steps-mid", color=colours[corner], linestyle="--", label=f"{corner}, srch 1")
    finish(fig, ax, "code", "V(inp) - V(inn) (mV)", "Trim DAC, input-referred transfer (bench dac)",
           os.path.join(out, "dac_steps.png"), fontsize=7, ncol=2)

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    low, high = 0.95, 1.05
    for corner in CORNERS:
        volts, ua = data["compliance"][corner]
        low, high = min(low, min(ua)), max(high, max(ua))
        ax.plot(volts, ua, color=colours[corner], label=corner)
    ax.set_ylim(low, high)
    finish(fig, ax, "V(iout0) (V)", "iout0 (uA)",
           "Output compliance at vdd = 1.08 V, DAC at its zero (bench compliance)", os.path.join(out, "compliance.png"))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=HERE)
    parser.add_argument("specs", nargs="*", default=["build/signoff/spreadtrim/spec"])
    args = parser.parse_args()
    try:
        data = read_all(args.specs)
    except DataError as error:
        sys.exit(f"plot_datasheet: {error}")
    plot_all(data, args.out)


if __name__ == "__main__":
    main()
