#!/usr/bin/env python3
"""Plot VLCD, K1 and LOW from the regulation bench's waveform files of one corner."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hueboostpump import circuit
from hueboostpump.waveform import load_wrdata


def main(run_folder, output, corner):
    names = ["time"] + [f"v({node})" for node in circuit.SAVED] + ["i(vsupply)"]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for name, label in (("load", "20 uA"), ("noload", "0 uA")):
        waves = load_wrdata(Path(run_folder) / f"{name}.txt", names)
        keep = (waves["time"] > 4e-6) & (waves["time"] < 16e-6)
        axes[0].plot(1e6 * waves["time"][keep], waves["v(vlcd)"][keep], label=label, lw=0.8)
        if name == "load":
            axes[1].plot(1e6 * waves["time"][keep], waves["v(xdut.k1)"][keep], lw=0.6, label="K1")
            axes[1].plot(1e6 * waves["time"][keep], waves["v(xdut.low)"][keep] + 2.2, lw=0.6,
                         label="LOW + 2.2 V")
    axes[0].set_ylabel("VLCD (V)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(f"Whole circuit at {corner}, held trim code, extracted pumps", fontsize=9)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "scripts/plot_regulation.py"})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_regulation.py RUN_FOLDER OUTPUT.png CORNER")
    main(*sys.argv[1:])
