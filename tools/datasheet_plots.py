#!/usr/bin/env python3
import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
RANGE_NAMES = {"A": "Range A", "B": "Range B"}
SIZE_IN = (6.0, 3.6)
DPI = 100


@dataclass(frozen=True)
class CurveSet:
    prefix: str  # doc/data/<prefix>_<plot>.csv
    label: str
    line: str


# Another set (a model, say) is plotted beside the transistor curves by adding it here with its own
# line style, once its CSV files have the same columns.
CURVE_SETS = [
    CurveSet("transistor", "transistor level", "-"),
]
# The model's files hold other columns, so its curves are drawn by their own lines of each plot
MODEL_SET = CurveSet("model", "model", "--")
MODEL_LINE = MODEL_SET.line


# TABLES
@dataclass
class Table:
    path: Path
    notes: dict
    rows: list

    def column(self, name, **match):
        values = [row[name] for row in self.rows if all(row[key] == value for key, value in match.items())]
        if not values:
            raise ValueError(f"{self.path}: no rows with {match}")
        return [float(value) for value in values]


def read_table(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing, run make datasheet-data")
    notes, failures, body = {}, [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            key, _, value = line[1:].strip().partition(": ")
            if key == "failed":
                failures.append(value)
            else:
                notes[key] = value
        elif line.strip():
            body.append(line)
    if failures:
        raise ValueError(f"{path} records failed runs: {'; '.join(failures)}")
    for key in ("command", "commit", "source"):
        if key not in notes:
            raise ValueError(f"{path} has no {key} line")
    rows = list(csv.DictReader(body))
    if not rows:
        raise ValueError(f"{path} has no rows")
    return Table(path, notes, rows)


def tables(name, data_dir):
    return [(curve_set, read_table(data_dir / f"{curve_set.prefix}_{name}.csv")) for curve_set in CURVE_SETS]


# FIGURES
def label(curve_set, text):
    return text if len(CURVE_SETS) == 1 else f"{text}, {curve_set.label}"


def footnote(sets):
    # Each figure says which runs it shows and what they simulated
    lines = []
    for curve_set, table in sets:
        lines.append(table.notes["source"] if len(sets) == 1 else f"{curve_set.label}, {table.notes['source']}")
        lines.append(f"{table.notes['command']} on commit {table.notes['commit']}")
    return "\n".join(lines)


def save(figure, path, sets):
    note = footnote(sets)
    lines = note.count("\n") + 1
    figure.text(0.01, 0.01, note, fontsize=6, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.035 * lines + 0.01, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Comment": note})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def vref_temp(data_dir, path):
    sets = tables("vref_temp", data_dir)
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    for axis, (range_name, title) in zip(axes, RANGE_NAMES.items()):
        for curve_set, table in sets:
            for corner, colour in CORNERS.items():
                temps = table.column("temp_c", corner=corner, range=range_name)
                vref = table.column("vref_v", corner=corner, range=range_name)
                code = int(table.column("code", corner=corner, range=range_name)[0])
                axis.plot(temps, vref, curve_set.line, color=colour, label=label(curve_set, f"{corner}, code {code}"))
        axis.set_title(f"{title}, trimmed at 27 C", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VREF (V)")
    axes[0].ticklabel_format(axis="y", useOffset=False)
    axes[1].legend(fontsize=7)
    save(figure, path, sets)


def trim(data_dir, path):
    sets = tables("trim_codes", data_dir)
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for curve_set, table in sets:
        for corner, colour in CORNERS.items():
            axis.plot(table.column("code", corner=corner), table.column("vref_v", corner=corner), curve_set.line,
                      marker=".", color=colour, label=label(curve_set, corner))
    axis.axhline(1.2, color="0.5", linewidth=0.8)
    axis.set_title("Trim transfer at 27 C, Range A", fontsize=9)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF (V)")
    axis.set_xticks(range(0, 32, 4))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path, sets)


def spectrum(data_dir, path, name, column, model_column, ylabel, title, draw, codes, model_match=None):
    sets = tables(name, data_dir)
    figure, axis = plt.subplots(figsize=SIZE_IN)
    plot = getattr(axis, draw)
    for curve_set, table in sets:
        for corner, colour in CORNERS.items():
            plot(table.column("freq_hz", corner=corner), table.column(column, corner=corner), curve_set.line,
                 color=colour, label=f"{corner}, transistors")
    model = read_table(data_dir / f"model_{name}.csv")
    for corner, colour in CORNERS.items():
        match = dict(model_match or {}, corner=corner)
        plot(model.column("freq_hz", **match), model.column(model_column, **match), MODEL_LINE, color=colour,
             label=f"{corner}, model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(f"{title}, Range A, 5 pF load ({codes})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(figure, path, sets + [(MODEL_SET, model)])


def noise(data_dir, path):
    spectrum(data_dir, path, "noise", "noise_nv_rthz", "noise_nv", "VREF noise (nV/rtHz)", "Output noise", "loglog",
             "trimmed code", {"source": "model"})


def psrr(data_dir, path):
    spectrum(data_dir, path, "psrr", "rejection_db", "psrr_db", "supply rejection (dB)", "Supply to VREF",
             "semilogx", "transistors code 16, model trimmed code")


def startup(data_dir, path):
    sets = tables("startup", data_dir)
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    for axis, (range_name, title) in zip(axes, RANGE_NAMES.items()):
        for curve_set, table in sets:
            for corner, colour in CORNERS.items():
                time = table.column("time_us", corner=corner, range=range_name)
                axis.plot(time, table.column("vdd_v", corner=corner, range=range_name), ":", color=colour,
                          linewidth=0.9)
                axis.plot(time, table.column("vref_v", corner=corner, range=range_name), curve_set.line,
                          color=colour, label=label(curve_set, corner))
        axis.set_title(f"{title}, VREF solid, VDD dotted", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[1].legend(fontsize=7, loc="lower right")
    save(figure, path, sets)


def model_agreement(data_dir, path):
    table = read_table(data_dir / "model_compare.csv")
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN)
    for corner, colour in CORNERS.items():
        temps = table.column("temp_c", corner=corner)
        transistors = table.column("transistors_v", corner=corner)
        model = table.column("model_v", corner=corner)
        axes[0].plot(temps, transistors, "o", markersize=3, color=colour, label=f"{corner}, transistors")
        axes[0].plot(temps, model, MODEL_LINE, color=colour, label=f"{corner}, model")
        axes[1].plot(temps, [(b - a) * 1e3 for a, b in zip(transistors, model)], "-", marker=".", color=colour,
                     label=corner)
    axes[0].set_title("Range B at the trimmed code", fontsize=9)
    axes[0].set_ylabel("VREF (V)")
    axes[0].ticklabel_format(axis="y", useOffset=False)
    axes[1].set_title("model less transistors", fontsize=9)
    axes[1].set_ylabel("error (mV)")
    for axis in axes:
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6)
    axes[1].legend(fontsize=7)
    save(figure, path, [(MODEL_SET, table)])


PLOTS = {
    "datasheet_vref_temp.png": vref_temp,
    "datasheet_trim.png": trim,
    "datasheet_noise.png": noise,
    "datasheet_psrr.png": psrr,
    "datasheet_startup.png": startup,
    "datasheet_model.png": model_agreement,
}


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet_plots.py")
    parser.add_argument("--data-dir", type=Path, default=Path("doc/data"))
    parser.add_argument("--output-dir", type=Path, default=Path("doc"))
    args = parser.parse_args()

    failed = False
    for name, plot in PLOTS.items():
        try:
            plot(args.data_dir, args.output_dir / name)
        except (ValueError, KeyError, OSError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
