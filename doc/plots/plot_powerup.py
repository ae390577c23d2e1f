"""Plot the power-up bench's waveforms (ngspice wrdata columns: time, v(vdd), time, v(valid), time,
i(Vm0), time, v(pg)) into a small PNG for the datasheet.  Usage: plot_powerup.py DATA PNG"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) != 8:
                raise SystemExit(f"{path}: expected 8 columns, got {len(parts)}: {line.strip()!r}")
            rows.append([float(x) for x in parts])
    if not rows:
        raise SystemExit(f"{path}: no data")
    return rows


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    rows = read(sys.argv[1])
    t = [r[0] * 1e6 for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    a1.plot(t, [r[1] for r in rows], label="vdd")
    a1.plot(t, [r[3] for r in rows], label="valid")
    a1.plot(t, [r[7] for r in rows], label="pg")
    a1.set_ylabel("V")
    a1.legend(loc="lower right", fontsize=8)
    a2.plot(t, [r[5] * 1e6 for r in rows], label="iout0")
    a2.set_ylabel("uA")
    a2.set_xlabel("time (us)")
    a2.set_ylim(0, 2)
    a2.legend(loc="lower right", fontsize=8)
    fig.suptitle("SpreadTrim Bias power-up at tt (core and op-amp extracted, bench powerup)", fontsize=9)
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
