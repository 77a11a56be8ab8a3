# Datasheet plots from a sign-off run

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold_passives_low", "fs_hot_low_supply")
AMPLIFY_NS = 80.0
TEMPS = (("m40", -40.0), ("27", 27.0), ("110", 110.0))


def figures(path):
    """Read the 'name = value' lines that a command bench printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"plots: cannot read {path}: {error}")
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise SystemExit(f"plots: {path}: {name} = {value} is not a number")
    return values


def need(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"plots: {path} lacks {', '.join(missing)}")
    return [values[name] for name in names]


def amplified_output(run, output):
    """Model lines and transistor points of the output before the trigger against the forced offset."""
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    forced = np.linspace(-7.0, 7.0, 141)
    for corner in CORNERS:
        path = run / "model_agreement" / corner / "command.log"
        values = figures(path)
        gm, g, c, offset, plus, minus, forced_plus, forced_minus = need(values, (
            "pair_gm_us", "net_g_us", "side_c_ff", "block_offset_mv", "vout_plus5_transient_mv",
            "vout_minus5_transient_mv", "forced_plus5_mv", "forced_minus5_mv"), path)
        gain = (gm / g) * (1.0 - math.exp(-g * 1e-6 * AMPLIFY_NS * 1e-9 / (c * 1e-15)))
        line, = axes.plot(forced, gain * (forced + offset), label=f"{corner}, model")
        axes.plot([forced_minus, forced_plus], [minus, plus], "o", color=line.get_color())
    axes.set_xlabel("forced offset (mV)")
    axes.set_ylabel("v(sens_n) - v(sens_p) at 90 ns (mV)")
    axes.set_title("Output before the trigger: model lines, transient points", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def preselect(run, output):
    """Forced offset of the 15 pre-selection codes at each corner."""
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for corner in CORNERS:
        path = run / "preselect" / corner / "preselect.dat"
        try:
            table = np.loadtxt(path, comments="#", ndmin=2)
        except (OSError, ValueError) as error:
            raise SystemExit(f"plots: cannot read {path}: {error}")
        if table.shape[0] != 15:
            raise SystemExit(f"plots: {path} holds {table.shape[0]} codes, not 15")
        axes.plot(table[:, 0], table[:, 1], "o-", markersize=3, label=corner)
    axes.set_xlabel("pre-selection code")
    axes.set_ylabel("forced offset (mV)")
    axes.set_title("Pre-selection transfer, schematic bias generator", fontsize=9)
    axes.set_xticks(range(-7, 8))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def error_over_temperature(run, output):
    """Model error after masking and without masking at the three read temperatures."""
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    temps = [temp for _, temp in TEMPS]
    for corner in CORNERS:
        path = run / "model" / corner / "command.log"
        values = figures(path)
        masked = need(values, [f"error_{label}_pct" for label, _ in TEMPS], path)
        unmasked = need(values, [f"error_unmasked_{label}_pct" for label, _ in TEMPS], path)
        line, = axes.plot(temps, masked, "o-", label=f"{corner}, after masking")
        axes.plot(temps, unmasked, "s--", color=line.get_color(), alpha=0.6, label=f"{corner}, no masking")
    axes.axhline(1.0, color="black", linewidth=0.8, linestyle=":", label="limit after masking")
    axes.set_xlabel("read temperature (C), enrolled at 27 C")
    axes.set_ylabel("bit error (%)")
    axes.set_title("Model error of 105,600 cells, calibrated drift term included", fontsize=9)
    axes.set_xticks(temps)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def error_over_drift(run, output):
    """Model error after masking at the worse read temperature against the own tempco sigma."""
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for corner in CORNERS:
        path = run / "model" / corner / "command.log"
        values = figures(path)
        drifts = sorted(int(name.split("_")[2]) for name in values if re.fullmatch(r"error_drift_\d+_pct", name))
        if len(drifts) < 2:
            raise SystemExit(f"plots: {path} holds no drift sweep")
        errors = need(values, [f"error_drift_{drift}_pct" for drift in drifts], path)
        calibrated, = need(values, ["cell_tempco_uv_per_k"], path)
        line, = axes.semilogy(drifts, [max(error, 1e-5) for error in errors], "o-", markersize=3, label=corner)
        axes.axvline(calibrated, color=line.get_color(), linewidth=0.6, alpha=0.6)
    axes.axhline(1.0, color="black", linewidth=0.8, linestyle=":", label="limit")
    axes.set_xlabel("own tempco sigma of a cell pair (uV/K), thin lines calibrated")
    axes.set_ylabel("bit error after masking (%)")
    axes.set_ylim(1e-5, 10)
    axes.set_title("Model error of 105,600 cells against the drift term", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "puf" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    print(f"plots: reading {run}")
    amplified_output(run, out / "amplified_output.png")
    preselect(run, out / "preselect_transfer.png")
    error_over_temperature(run, out / "error_after_masking.png")
    error_over_drift(run, out / "error_over_drift.png")


if __name__ == "__main__":
    sys.exit(main())
