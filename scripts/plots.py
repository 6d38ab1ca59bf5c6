# ============================================================================
# plots.py  datasheet plots from signoff sim run folders
# ============================================================================
# Tcl has no plotting library here, so this script is Python with
# matplotlib, as layout/plot.py is Python for KLayout's renderer.
#   python3 scripts/plots.py build/plots doc
#   python3 scripts/plots.py --estimate build/model/estimate doc

import csv
import glob
import io
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss", "ff", "ss_hot"]
COLOURS = {"tt": "#1f77b4", "ss": "#2ca02c", "ff": "#d62728", "ss_hot": "#9467bd"}
BANDS = [("tune_lo", "low band", "-"), ("tune_hi", "high band", "--")]
PN_COLUMNS = ["offset_hz", "leeson_gate_dbc_hz", "eq3_gate_dbc_hz"]

# Points come from the benches' own measurement package, so each plotted
# frequency is the one that the sign-off judged. tclsh goes on after an
# error in a script read from stdin, so the script exits on its own.
POINTS_TCL = r"""
try {
    source [file join $env(LAITUNE_PROJECT) meas post.tcl]
    set datasets [::laitune::post::load $env(LAITUNE_BENCH) $env(LAITUNE_RUN)]
    foreach file {tune_coarse.dat tune_fine.dat} {
        foreach point [::laitune::post::tune_points [dict get $datasets $file]] {
            puts "[file rootname $file] [join $point { }]"
        }
    }
} on error message {
    puts stderr $message
    exit 1
}
exit 0
"""


# ---------------------------------------------------------------- run folders
def corner_order(name):
    return (CORNERS.index(name), name) if name in CORNERS else (len(CORNERS), name)


# ROOT/spec/BENCH/CORNER from one signoff sim, or ROOT/*/spec/BENCH/CORNER
# from several beside each other
def run_folders(root, bench):
    found = {}
    for pattern in (os.path.join(root, "spec", bench, "*"),
                    os.path.join(root, "*", "spec", bench, "*")):
        for folder in glob.glob(pattern):
            if not os.path.isdir(folder):
                continue
            corner = os.path.basename(folder)
            if corner in found:
                sys.exit(f"plots.py: two {bench} runs at {corner}: "
                         f"{found[corner]} and {folder}")
            found[corner] = folder
    return {corner: found[corner] for corner in sorted(found, key=corner_order)}


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"plots.py: {path} has {len(names)} names but not as many columns")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------- tuning
def tune_points(bench, folder):
    environment = dict(os.environ, LAITUNE_PROJECT=PROJECT,
                       LAITUNE_BENCH=bench, LAITUNE_RUN=folder)
    result = subprocess.run(["tclsh"], input=POINTS_TCL, text=True,
                            capture_output=True, env=environment)
    if result.returncode != 0:
        sys.exit(f"plots.py: points of {folder}: {result.stderr.strip()}")
    passes = {"tune_coarse": [], "tune_fine": []}
    for line in result.stdout.splitlines():
        name, vtune, frequency, amplitude = line.split()
        passes[name].append((float(vtune), float(frequency), float(amplitude)))
    for name, points in passes.items():
        if len(points) < 2:
            sys.exit(f"plots.py: {folder} gave {len(points)} {name} points")
    return passes["tune_coarse"], passes["tune_fine"]


def slopes(points):
    return [((v0 + v1) / 2, abs(f1 - f0) / (v1 - v0) / 1e6)
            for (v0, f0, _), (v1, f1, _) in zip(points, points[1:])]


# The fine pass refines one coarse interval, which it replaces. Slopes
# stay within one pass, as in the benches' own KVCO.
def tune_curve(bench, folder):
    coarse, fine = tune_points(bench, folder)
    window = 5e-3
    refined = [index for index in range(len(coarse) - 1)
               if abs(coarse[index][0] - fine[0][0]) <= window
               and abs(coarse[index + 1][0] - fine[-1][0]) <= window]
    if len(refined) != 1:
        sys.exit(f"plots.py: the fine points of {folder} refine no coarse interval")
    kvco = [point for index, point in enumerate(slopes(coarse)) if index != refined[0]]
    kvco = sorted(kvco + slopes(fine))

    curve = list(coarse)
    for point in fine:
        if all(abs(point[0] - known[0]) > window for known in coarse):
            curve.append(point)
    curve.sort()

    # same figures as the bench printed
    printed = read_figures(os.path.join(folder, "post.log"))
    for vtune, frequency, _ in curve:
        text = f"{vtune:.3f}"
        name = "f_ghz_at_" + (text[:-1] if text.endswith("0") else text).replace(".", "p")
        if name not in printed or abs(printed[name] - frequency / 1e9) > 2e-6:
            sys.exit(f"plots.py: {folder} point {vtune} V disagrees with post.log")
    peak = max(value for _, value in kvco)
    if abs(peak - printed.get("kvco_peak_mhz_v", 0.0)) > 1e-6 * peak:
        sys.exit(f"plots.py: {folder} peak KVCO {peak:.4f} MHz/V against "
                 f"{printed.get('kvco_peak_mhz_v')} in post.log")
    print(f"{bench} {os.path.basename(folder)}: {len(curve)} points, "
          f"peak KVCO {peak:.1f} MHz/V, {folder}")
    return curve, kvco


def plot_tuning(root, target):
    runs = {bench: run_folders(root, bench) for bench, _, _ in BANDS}
    for bench, folders in runs.items():
        if not folders:
            sys.exit(f"plots.py: no {bench} run under {root}")
    curves = {(bench, corner): tune_curve(bench, folder)
              for bench, folders in runs.items() for corner, folder in folders.items()}

    # tuning curves
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for bench, band, style in BANDS:
        for corner in runs[bench]:
            curve, _ = curves[(bench, corner)]
            axes.plot([p[0] for p in curve], [p[1] / 1e9 for p in curve], style,
                      marker=".", color=COLOURS.get(corner), label=f"{corner}, {band}")
    for edge in (2.36, 2.52):
        axes.axhline(edge, color="grey", linestyle=":", linewidth=1,
                     label="2.36 and 2.52 GHz" if edge == 2.36 else None)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves")
    axes.grid(True, linewidth=0.3)
    axes.legend(ncol=2, fontsize=7)
    save(figure, os.path.join(target, "laitune_tuning.png"))

    # KVCO
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.6), sharey=True)
    for panel, (bench, band, _) in zip(panels, BANDS):
        for corner in runs[bench]:
            _, kvco = curves[(bench, corner)]
            panel.plot([p[0] for p in kvco], [p[1] for p in kvco], "-", marker=".",
                       color=COLOURS.get(corner), label=corner)
        panel.set_xlabel("vtune (V)")
        panel.set_title(band.capitalize())
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=7)
    panels[0].set_ylabel("KVCO (MHz/V)")
    save(figure, os.path.join(target, "laitune_kvco.png"))


# ---------------------------------------------------------------- start-up
def enable_edge(data):
    time, enable = data["time"], data["v(en_src)"]
    level = (enable.min() + enable.max()) / 2
    above = np.nonzero((enable[:-1] < level) & (enable[1:] >= level))[0]
    if enable.max() - enable.min() < 0.1 or len(above) == 0:
        sys.exit("plots.py: v(en_src) has no rising edge")
    index = above[0]
    return time[index] + (level - enable[index]) * (time[index + 1] - time[index]) \
        / (enable[index + 1] - enable[index])


# peak |v| of each half cycle
def envelope(time, values):
    sign = np.signbit(values)
    starts = np.concatenate(([0], np.nonzero(sign[1:] != sign[:-1])[0] + 1, [len(values)]))
    peaks = [start + np.argmax(np.abs(values[start:end]))
             for start, end in zip(starts, starts[1:]) if end > start]
    return time[peaks], np.abs(values[peaks])


def plot_startup(root, target):
    folders = run_folders(root, "startup")
    if "tt" not in folders:
        sys.exit(f"plots.py: no startup run at tt under {root}")
    folder = folders["tt"]
    printed = read_figures(os.path.join(folder, "post.log"))

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for file, sign, style in (("startup_pos.dat", "+1 mV", "-"),
                              ("startup_neg.dat", "−1 mV", "--")):
        data = read_wrdata(os.path.join(folder, file))
        time = (data["time"] - enable_edge(data)) * 1e9
        differential = data["v(tank_p)"] - data["v(tank_n)"]
        if style == "-":
            axes.plot(time, differential, color="#c8c8c8", linewidth=0.3,
                      label=f"tank_p − tank_n, {sign}")
        peak_time, peak = envelope(time, differential)
        axes.plot(peak_time, peak, style, color="#1f77b4" if style == "-" else "#d62728",
                  linewidth=1.2, label=f"envelope, {sign} imbalance")
    axes.axvline(printed["t90_ns"], color="black", linestyle=":", linewidth=1,
                 label=f"t90 = {printed['t90_ns']:.2f} ns")
    axes.set_xlim(-2.0, time[-1])
    axes.set_xlabel("time after the EN edge (ns)")
    axes.set_ylabel("differential tank voltage (V)")
    axes.set_title("Start-up at tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    print(f"startup tt: t90 {printed['t90_ns']:.3f} ns, {folder}")
    save(figure, os.path.join(target, "laitune_startup.png"))


# ---------------------------------------------------------------- phase noise
# Curves of one run, by point where the file names points, as arrays of
# offset, Leeson and equation 3, each with the varactor gate-bias term
def read_pn_curves(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        fields = [name.strip() for name in reader.fieldnames or []]
        if not set(PN_COLUMNS) <= set(fields):
            sys.exit(f"plots.py: {path} lacks one of the columns {', '.join(PN_COLUMNS)}")
        curves = {}
        for row in reader:
            row = {key.strip(): value for key, value in row.items()}
            curves.setdefault(row.get("point", ""), []).append(
                [float(row[name]) for name in PN_COLUMNS])
    curves = {point: np.array(sorted(rows)) for point, rows in curves.items()}
    if not curves or min(len(rows) for rows in curves.values()) < 2:
        sys.exit(f"plots.py: {path} holds fewer than 2 offsets for a point")
    return curves


# At each corner the point with the highest total at 1 MHz is
# drawn, because that point sets the row.
def plot_phase_noise(root, target):
    folders = run_folders(root, "model")
    if not folders:
        sys.exit(f"plots.py: no model run under {root}")

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner, folder in folders.items():
        path = os.path.join(folder, "pn_curve.csv")
        if not os.path.isfile(path):
            sys.exit(f"plots.py: the model run {folder} wrote no pn_curve.csv")
        curves = read_pn_curves(path)
        point = max(curves, key=lambda name: np.interp(
            6.0, np.log10(curves[name][:, 0]), curves[name][:, 1]))
        values = curves[point]
        name = f"{corner}, {point}" if point else corner
        colour = COLOURS.get(corner)
        axes.semilogx(values[:, 0], values[:, 1], "-", color=colour,
                      label=f"{name}, Leeson with gate bias")
        axes.semilogx(values[:, 0], values[:, 2], "--", color=colour,
                      label=f"{name}, equation 3 with gate bias")
        print(f"model {name}: {len(values)} offsets, {folder}")
    axes.plot([1e6], [-112], "kx", label="−112 dBc/Hz at 1 MHz (stretch)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase-noise estimate")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(ncol=2, fontsize=7)
    save(figure, os.path.join(target, "laitune_phase_noise.png"))


# ---------------------------------------------------------------- whole estimate
ESTIMATE_OFFSETS = [("100khz", 1e5), ("1mhz", 1e6), ("3mhz", 3e6)]
ESTIMATE_TERMS = [("pn_leeson_{label}_dbc_hz_{point}", "model_noise", "tank and core (Leeson)"),
                  ("pn_gate_bias_{label}_dbc_hz_{point}", "model_noise", "varactor gate bias"),
                  ("pn_tail_{label}_dbc_hz_{point}", "tail_noise", "tail path"),
                  ("pn_band_{label}_dbc_hz_{point}", "tail_noise", "band-switch bias")]
TERM_COLOURS = ["#8c564b", "#e377c2", "#17becf", "#bcbd22"]
TUNE_TERM = "pn_tune_line_{label}_dbc_hz_{point}"


def power_sum(values):
    return 10 * np.log10(sum(10 ** (value / 10) for value in values))


def estimate_points(root):
    models = run_folders(root, "model_noise")
    tails = run_folders(root, "tail_noise")
    if not models or set(models) != set(tails):
        sys.exit(f"plots.py: {root} needs model_noise and tail_noise runs at the same corners")
    points = {}
    for corner in models:
        figures = {bench: read_figures(os.path.join(folder[corner], "command.log"))
                   for bench, folder in (("model_noise", models), ("tail_noise", tails))}
        names = {re.sub(r"^pn_tail_1mhz_dbc_hz_", "", key)
                 for key in figures["tail_noise"] if key.startswith("pn_tail_1mhz_dbc_hz_")}
        if len(names) != 6:
            sys.exit(f"plots.py: the tail_noise run at {corner} printed {len(names)} points, 6 expected")
        for point in sorted(names):
            terms = []
            for pattern, bench, _ in ESTIMATE_TERMS + [(TUNE_TERM, "model_noise", "")]:
                row = []
                for label, _ in ESTIMATE_OFFSETS:
                    key = pattern.format(label=label, point=point)
                    if key not in figures[bench]:
                        sys.exit(f"plots.py: the {bench} run at {corner} printed no {key}")
                    row.append(figures[bench][key])
                terms.append(row)
            points[(corner, point)] = np.array(terms)
    return points


# The point with the highest total at 1 MHz is drawn with every term, and
# the worst point of each other corner with its total only.
def plot_estimate(root, target):
    points = estimate_points(root)
    totals = {key: [power_sum(column) for column in terms[:-1].T] for key, terms in points.items()}
    worst = max(totals, key=lambda key: totals[key][1])
    offsets = [offset for _, offset in ESTIMATE_OFFSETS]

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    terms = points[worst]
    for row, (_, _, label), colour in zip(terms[:-1], ESTIMATE_TERMS, TERM_COLOURS):
        axes.semilogx(offsets, row, "o-", color=colour, markersize=3, label=label)
    axes.semilogx(offsets, terms[-1], "o:", color="grey", markersize=3,
                  label="tune-line resistor (apart)")
    axes.semilogx(offsets, totals[worst], "ks-", linewidth=2, markersize=4,
                  label=f"total, {worst[0]}, {worst[1]}")
    for corner in sorted({key[0] for key in points} - {worst[0]}, key=corner_order):
        key = max((key for key in totals if key[0] == corner), key=lambda key: totals[key][1])
        axes.semilogx(offsets, totals[key], "--", color=COLOURS.get(corner),
                      label=f"total, {corner}, {key[1]}")
    axes.plot([1e6], [-112], "kx", markersize=8, label="−112 dBc/Hz at 1 MHz (stretch)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Whole phase-noise estimate, worst point")
    axes.grid(True, which="both", linewidth=0.3)
    low = min(terms.min(), min(min(values) for values in totals.values()))
    axes.set_ylim(low - 30, None)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    print(f"estimate: worst point {worst[0]}, {worst[1]}, {totals[worst][1]:.1f} dBc/Hz at 1 MHz")
    save(figure, os.path.join(target, "laitune_noise_terms.png"))


# ---------------------------------------------------------------- output
# A 128-colour palette keeps a plot near a third of its full-colour size.
def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def main(arguments):
    estimate = arguments[:1] == ["--estimate"]
    if estimate:
        arguments = arguments[1:]
    if len(arguments) != 2:
        sys.exit("usage: plots.py [--estimate] RUN_ROOT OUT_DIR")
    root, target = arguments
    if not os.path.isdir(root):
        sys.exit(f"plots.py: no folder {root}")
    os.makedirs(target, exist_ok=True)
    if estimate:
        plot_estimate(root, target)
        return
    plot_tuning(root, target)
    plot_startup(root, target)
    plot_phase_noise(root, target)


if __name__ == "__main__":
    main(sys.argv[1:])
