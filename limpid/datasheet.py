"""Datasheet tables and plots"""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from limpid.model import MODES, fir_gain, first_zero_hz

ROOT = Path(__file__).resolve().parent.parent

# Record labels are the mode names with spaces replaced
MODE_OF_LABEL = {label.replace(" ", "_"): mode for mode, (label, _) in MODES.items()}

REJECTION_DB = 30.0
SPEC_DNL_LSB = 0.7
SPEC_INL_LSB = 1.0
SPEC_REJECTION_4TAP_DB = 30.0

# Plots of about 800 by 500 pixels
FIGURE_SIZE = (8.0, 5.0)
FIGURE_DPI = 100

STATUS_WORDS = ("not measured", "measured", "met", "missed")


class DatasheetError(Exception):
    """An input that is missing, unreadable or not in the expected form."""


def report(line):
    print(line, flush=True)


def number(text, where):
    """A finite float, or an error that names the file and line."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from error


# sign-off tables


def read_configuration(path):
    """Rows of a sign-off configuration and the files it includes, in order."""
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, "the configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_configuration(ROOT / name if not Path(name).is_absolute() else name)["rows"]
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
        rows.append({
            "name": entry["name"],
            "text": entry.get("about") or entry["name"],
            "bench": entry["figure"].split(".")[0],
            "min": entry.get("min"),
            "max": entry.get("max"),
            "stretch": bool(entry.get("stretch", False)),
            "unit": entry.get("unit", ""),
        })
    return {"kind": data.get("kind"), "rows": rows}


def read_values(path):
    """Every value of values.csv, by row name, as (value, where, netlist)."""
    text = read_text(path, "the values table")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the first line is not row,where,value,unit,netlist")
    values = {}
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise DatasheetError(f"{path}:{index}: expected 5 fields, found {len(line)}")
        name, where, value, _, netlist = line
        if not name or not where:
            raise DatasheetError(f"{path}:{index}: a value without its row or place")
        values.setdefault(name, []).append((number(value, f"{path}:{index}"), where, netlist))
    return values


def read_table(path):
    """Rows of table.md by their text: limit, worst, where and status."""
    text = read_text(path, "the results table")
    lines = [line for line in text.splitlines() if line.strip()]
    heading = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 2 or lines[0].strip() != heading:
        raise DatasheetError(f"{path}: the first line is not the heading {heading}")
    table = {}
    for index, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{index}: expected 8 cells, found {len(cells)}")
        row_text = cells[0].replace(r"\|", "|")
        table[row_text] = {"limit": cells[1], "worst": cells[2], "where": cells[4], "status": cells[7]}
    return table


def parse_status(text, where):
    """signoff's status as (word, stretch), refusing any other wording."""
    stretch = text.endswith(" (stretch)")
    word = text.removesuffix(" (stretch)").removesuffix(" on the schematic")
    if word not in STATUS_WORDS:
        raise DatasheetError(f"{where}: unknown status {text!r}")
    return word, stretch


def limit_text(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def margin(value, low, high):
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins, default=-abs(value))


def worst_value(values, low, high):
    """The value nearest to failing its limits, or the largest magnitude for a row without any."""
    if not values:
        raise DatasheetError("no values to choose from")
    return min(values, key=lambda entry: margin(entry[0], low, high))


def short_where(where):
    """'typical mode=1.0' as 'typical, mode 1'."""
    words = []
    for word in where.split():
        name, _, value = word.partition("=")
        if value:
            value = f"{float(value):g}" if re.fullmatch(r"[-+0-9.e]+", value) else value
            words.append(f", {name} {value}")
        else:
            words.append(f" {word}")
    return "".join(words).strip(" ,").replace(" sample", ", sample")


def figure_text(value):
    return f"{value:.4g}"


def spread_text(values):
    numbers = [value for value, _, _ in values]
    if len(numbers) == 1:
        return figure_text(numbers[0])
    return f"{figure_text(min(numbers))} to {figure_text(max(numbers))} ({len(numbers)} runs)"


def bench_cells(folder, bench):
    """Cells of a bench's runs, each marked True where it was extracted."""
    cells = {}
    for path in sorted((Path(folder) / "spec" / bench).glob("*/cells.spice")):
        for line in read_text(path, "the cells of a run").splitlines():
            found = re.fullmatch(r"\* (\w+)(, extracted.*)?", line.strip())
            if found and not line.startswith("* The cells"):
                cells[found.group(1)] = cells.get(found.group(1), False) or bool(found.group(2))
    return cells


def on_model(row):
    # A figure of the model bench comes from the model, whatever its row's text begins with.
    return row["bench"] == "model" or re.match(r"(stretch, )?model\b", row["text"].lower()) is not None


def source_of(row, values, folder):
    """model, schematic, extracted layout or logic, from the row's text and its runs."""
    text = row["text"].lower()
    if on_model(row):
        return "model"
    netlists = {netlist for _, _, netlist in values}
    cells = bench_cells(folder, row["bench"])
    if netlists == {"layout"}:
        transistors = "extracted layout"
    elif any(cells.values()):
        transistors = "extracted layout (" + ", ".join(sorted(name for name, drawn in cells.items() if drawn)) + ")"
    elif cells:
        transistors = "schematic"
    elif netlists == {"configured"} and re.search(r"icarus|openroad|sequencer", text):
        return "logic"
    else:
        raise DatasheetError(f"{folder}: cannot tell the source of row {row['name']}: "
                             f"no cells under spec/{row['bench']} and netlist {sorted(netlists)}")
    if "the model" in text:
        return f"model against {transistors}"
    return transistors


def configuration_of(folder):
    """signoff/NAME.toml for build/signoff/NAME."""
    path = ROOT / "signoff" / f"{Path(folder).name}.toml"
    if not path.is_file():
        raise DatasheetError(f"no configuration {path} for {folder}; give it as {folder}=CONFIG")
    return path


def result_rows(folder, configuration, partial=False):
    """The table's rows of one configuration's sign-off output.

    A whole run lists every row of the configuration. Output of signoff sim
    holds only the rows of the benches that ran, and partial leaves out the
    others.
    """
    folder = Path(folder)
    rows = read_configuration(configuration)["rows"]
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")

    # refuse rows that the configuration does not hold
    names = {row["name"] for row in rows}
    texts = {row["text"] for row in rows}
    for name in values:
        if name not in names:
            raise DatasheetError(f"{folder}/spec/values.csv: unknown row {name}")
    for text in table:
        if text not in texts:
            raise DatasheetError(f"{folder}/spec/table.md: unknown row {text!r}")

    results = []
    for row in rows:
        where = f"{folder}/spec/table.md, row {row['name']}"
        if row["text"] not in table:
            if partial:
                continue
            raise DatasheetError(f"{where}: missing")
        entry = table[row["text"]]
        status, stretch = parse_status(entry["status"], where)
        if stretch != row["stretch"]:
            raise DatasheetError(f"{where}: stretch in one file and not in the other")
        found = values.get(row["name"], [])
        if status == "not measured":
            if found:
                raise DatasheetError(f"{where}: not measured, but values.csv holds {len(found)} values")
            source = "model" if on_model(row) else "not measured"
            results.append([row["name"], limit_text(row), "not measured", "not measured", row["unit"] or "none",
                            source, "not measured (stretch)" if stretch else "not measured"])
            continue
        if not found:
            raise DatasheetError(f"{where}: {status}, but values.csv holds no value")

        # cross-check the worst against signoff's own table
        value, place, _ = worst_value(found, row["min"], row["max"])
        if row["min"] is not None or row["max"] is not None:
            listed = number(entry["worst"], where)
            if not math.isclose(listed, float(f"{value:.5g}"), rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"{where}: worst {value:.5g} in values.csv but {entry['worst']} in table.md")
        typical = [one for one in found if one[1].split()[0] == "typical"]
        typical_text = spread_text(typical) if typical else "not run at typical"
        worst_text = f"{figure_text(value)} at {short_where(place)}"
        if len(found) > 1:
            worst_text += f" (of {len(found)} runs)"
        if status == "measured":
            status = "reported"
        elif stretch:
            status = f"stretch, {status}"
        results.append([row["name"], limit_text(row), typical_text, worst_text, row["unit"] or "none",
                        source_of(row, found, folder), status])
    return results


def rst_cell(text):
    # Escape a cell of punctuation alone (a unit of %), which reStructuredText would read as a transition
    return "\\" + text if re.fullmatch(r"[^\w\s]+", text) else text


def rst_table(rows, heading):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heading] + rows:
        lines.append(f"   * - {rst_cell(row[0])}")
        lines += [f"     - {rst_cell(cell)}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def tables(folders, output, partial=False):
    pairs = []
    for argument in folders:
        folder, _, configuration = argument.partition("=")
        pairs.append((Path(folder), Path(configuration) if configuration else configuration_of(folder)))
    rows = []
    for folder, configuration in pairs:
        report(f"reading {folder} against {configuration}")
        found = result_rows(folder, configuration, partial)
        report(f"{len(found)} rows from {folder}")
        rows += found

    command = ("python3 -m limpid.datasheet tables " + " ".join(folders) + " --partial" * partial
               + f" --out {output}")
    names = ", ".join(str(folder) for folder, _ in pairs)
    heading = ["Row", "Limit", "Typical", "Worst, where", "Unit", "Source", "Status"]
    text = (f".. Generated by {command}\n"
            f".. from the sign-off output in {names}. Do not edit: run make tables.\n\n"
            f"Generated by ``{command}`` from the sign-off output in {names}.\n\n"
            + rst_table(rows, heading))
    Path(output).write_text(text)
    report(f"wrote {output} with {len(rows)} rows")


# model records


def read_record(path, columns):
    """Header lines and the rows under the column line of a model record."""
    text = read_text(path, "the record")
    lines = text.splitlines()
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not comments or not comments[0].startswith("# python3 -m limpid.model "):
        raise DatasheetError(f"{path}: the first line does not name the model command")
    if not body or body[0].split() != columns:
        raise DatasheetError(f"{path}: the column line is not '{' '.join(columns)}'")
    rows = []
    for index, line in enumerate(body[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise DatasheetError(f"{path}: data line {index} has {len(words)} fields, not {len(columns)}")
        rows.append(words)
    if not rows:
        raise DatasheetError(f"{path}: no data")
    return comments, rows


def record_source(path, comments):
    """'model, corner typical, sample 1' from the parameter file named in the header."""
    for line in comments:
        if line.startswith("# parameters: "):
            found = re.search(r"(\w+?)_sample_(\d+)", line)
            if not found:
                raise DatasheetError(f"{path}: no corner and sample in {line!r}")
            return f"model, corner {found.group(1)}, sample {found.group(2)}"
    raise DatasheetError(f"{path}: no parameters line in the header")


def mode_of(label, where):
    if label not in MODE_OF_LABEL:
        raise DatasheetError(f"{where}: unknown mode {label!r}")
    return MODE_OF_LABEL[label]


def read_notch_sweep(path):
    """Per mode: frequencies in Hz, model and ideal response in dB, and the floor flags."""
    comments, rows = read_record(path, ["mode", "frequency_khz", "model_db", "ideal_fir_db", "floor"])
    sweep = {}
    for index, (label, frequency, model_db, ideal_db, flag) in enumerate(rows, start=2):
        where = f"{path}: data line {index}"
        if flag not in ("floor", "-"):
            raise DatasheetError(f"{where}: floor flag {flag!r}")
        entry = sweep.setdefault(mode_of(label, where), {"hz": [], "model_db": [], "ideal_db": [], "floor": []})
        entry["hz"].append(1e3 * number(frequency, where))
        entry["model_db"].append(number(model_db, where))
        entry["ideal_db"].append(number(ideal_db, where))
        entry["floor"].append(flag == "floor")
    for mode, entry in sweep.items():
        for key in entry:
            entry[key] = np.asarray(entry[key])
        if np.any(np.diff(entry["hz"]) <= 0):
            raise DatasheetError(f"{path}: the frequencies of {MODES[mode][0]} do not rise")
    if set(sweep) != set(MODES):
        raise DatasheetError(f"{path}: holds modes {sorted(sweep)}, not all four")
    return record_source(path, comments), sweep


def read_linearity(path):
    """Codes and, per mode, DNL and INL in LSB."""
    columns = ["code"] + [f"{name}{mode}" for mode in MODES for name in ("dnl", "inl")]
    comments, rows = read_record(path, columns)
    table = np.array([[number(word, f"{path}: data line {index}") for word in words]
                      for index, words in enumerate(rows, start=2)])
    codes = table[:, 0]
    if not np.array_equal(codes, np.arange(1, len(codes) + 1)):
        raise DatasheetError(f"{path}: the codes do not run 1, 2, 3 and on")
    linearity = {mode: (table[:, 1 + 2 * index], table[:, 2 + 2 * index]) for index, mode in enumerate(MODES)}
    return record_source(path, comments), codes.astype(int), linearity


def read_spectra(path):
    """Per mode: tone frequency in kHz, filter gain, SNDR, SFDR, HD2, HD3 and ENOB."""
    names = ["frequency_khz", "filter_gain", "sndr_db", "sfdr_db", "hd2_dbc", "hd3_dbc", "enob_bits"]
    comments, rows = read_record(path, ["mode"] + names)
    spectra = {}
    for index, words in enumerate(rows, start=2):
        where = f"{path}: data line {index}"
        spectra[mode_of(words[0], where)] = {name: number(word, where) for name, word in zip(names, words[1:])}
    if set(spectra) != set(MODES):
        raise DatasheetError(f"{path}: holds modes {sorted(spectra)}, not all four")
    return record_source(path, comments), spectra


def read_spectrum(path):
    """Bin frequencies in kHz and levels in dBFS of one record."""
    comments, rows = read_record(path, ["frequency_khz", "dbfs"])
    table = np.array([[number(word, f"{path}: data line {index}") for word in words]
                      for index, words in enumerate(rows, start=2)])
    if len(table) < 8 or np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: the bins are too few or do not rise")
    return record_source(path, comments), table[:, 0], table[:, 1]


def rejection_band(frequencies, response_db, zero_hz, ideal_db=None, depth_db=REJECTION_DB):
    """Edges in Hz of the band around zero_hz where the response stays depth_db down.

    Each edge lies between the last point inside and the first outside.
    Around a filter's zero the sweep is fine but its log grid outside is
    coarse, so where ideal_db (a function of frequency) is given, the edge is
    found on the ideal response plus the departure from it, interpolated
    against log frequency. Otherwise the response itself is interpolated.
    Returns None where the point nearest the zero is not depth_db down.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    response_db = np.asarray(response_db, dtype=float)
    inside = response_db <= -depth_db
    centre = int(np.argmin(np.abs(np.log(frequencies / zero_hz))))
    if not inside[centre]:
        return None

    def edge(step):
        index = centre
        while 0 <= index + step < len(frequencies) and inside[index + step]:
            index += step
        if not 0 <= index + step < len(frequencies):
            raise DatasheetError(f"the {depth_db:g} dB band around {zero_hz / 1e3:.1f} kHz reaches the end of the sweep")
        near, far = frequencies[index], frequencies[index + step]
        grid = np.exp(np.linspace(np.log(near), np.log(far), 2001))
        fraction = (np.log(grid) - np.log(near)) / (np.log(far) - np.log(near))
        if ideal_db is None:
            levels = response_db[index] + fraction * (response_db[index + step] - response_db[index])
        else:
            departure = (response_db[index] - ideal_db(near),
                         response_db[index + step] - ideal_db(far))
            levels = np.array([ideal_db(frequency) for frequency in grid])
            levels += departure[0] + fraction * (departure[1] - departure[0])
        outside = np.nonzero(levels > -depth_db)[0]
        if len(outside) == 0:
            raise DatasheetError(f"no edge of the {depth_db:g} dB band between {near:.0f} and {far:.0f} Hz")
        return float(grid[outside[0]])

    return edge(-1), edge(1)


def ideal_response_db(mode):
    return lambda frequency: 20 * math.log10(max(fir_gain(mode, frequency), 1e-12))


# plots


def pyplot():
    try:
        import matplotlib
    except ImportError as error:
        raise DatasheetError("matplotlib is not installed in this Python") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    from PIL import Image

    # Store the plot with a palette, which keeps it well under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=FIGURE_DPI, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = Path(path).stat().st_size
    report(f"wrote {path} ({size / 1e3:.0f} kB)")


def plot_notch(source, sweep, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for mode, entry in sweep.items():
        label = MODES[mode][0]
        line, = axes.semilogx(entry["hz"], entry["model_db"], marker=".", markersize=3, linewidth=1.2,
                              label=f"{label} ({4e6 / (len(MODES[mode][1]) + 12) / 1e3:.1f} kS/s)")
        axes.semilogx(entry["hz"], entry["ideal_db"], linestyle=":", linewidth=1.0, color=line.get_color())
        bounded = entry["floor"]
        if bounded.any():
            axes.plot(entry["hz"][bounded], entry["model_db"][bounded], linestyle="none", marker="v",
                      markersize=4, color=line.get_color())
    axes.axhline(-SPEC_REJECTION_4TAP_DB, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(10e3, 2e6)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("input frequency (Hz)")
    axes.set_ylabel("response against the passband (dB)")
    axes.set_title(f"Notch response, {source}\nsolid: model, dotted: ideal FIR, "
                   f"triangles: under half an LSB (a bound)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_linearity(source, codes, linearity, path):
    plt = pyplot()
    worst_mode = max(linearity, key=lambda mode: np.max(np.abs(linearity[mode][1])))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for axes, column in ((upper, 0), (lower, 1)):
        for mode in linearity:
            if mode != worst_mode:
                axes.plot(codes, linearity[mode][column], linewidth=0.5, color="0.75",
                          label="other modes" if mode == min(set(linearity) - {worst_mode}) else None)
        axes.plot(codes, linearity[worst_mode][column], linewidth=0.7, color="tab:blue", label=MODES[worst_mode][0])
    for axes, limit, name in ((upper, SPEC_DNL_LSB, "DNL"), (lower, SPEC_INL_LSB, "INL")):
        for sign in (-1, 1):
            axes.axhline(sign * limit, color="grey", linewidth=0.8, linestyle="--")
        axes.set_ylabel(f"{name} (LSB)")
        axes.set_ylim(-1.3 * limit, 1.3 * limit)
        axes.grid(True, linewidth=0.3)
    lower.set_xlabel("code")
    lower.set_xlim(0, 511)
    upper.legend(fontsize=8, ncol=2, loc="upper right")
    dnl, inl = linearity[worst_mode]
    upper.set_title(f"DNL and INL from a ramp histogram, {source}\n{MODES[worst_mode][0]} (largest |INL|): "
                    f"|DNL| {np.max(np.abs(dnl)):.3f} LSB, |INL| {np.max(np.abs(inl)):.3f} LSB; dashed: limits",
                    fontsize=10)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_spectrum(source, frequencies_khz, levels_dbfs, summary, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(frequencies_khz[1:], levels_dbfs[1:], linewidth=0.6)
    axes.set_xlim(0, frequencies_khz[-1])
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"No-filter spectrum, {len(levels_dbfs) * 2 - 2} conversions at 307.7 kS/s, {source}\n"
                   f"{summary['frequency_khz']:.2f} kHz tone at -1 dBFS: SNDR {summary['sndr_db']:.2f} dB, "
                   f"SFDR {summary['sfdr_db']:.2f} dB, HD3 {summary['hd3_dbc']:.2f} dBc", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plots(results, output):
    results, output = Path(results), Path(output)

    # notch response and the 30 dB bands
    source, sweep = read_notch_sweep(results / "notch_sweep.txt")
    report(f"notch sweep: {sum(len(entry['hz']) for entry in sweep.values())} points, {source}")
    for mode in (1, 2, 3):
        zero = first_zero_hz(mode)
        band = rejection_band(sweep[mode]["hz"], sweep[mode]["model_db"], zero, ideal_response_db(mode))
        if band is None:
            report(f"{MODES[mode][0]}: first zero {zero / 1e3:.1f} kHz, not {REJECTION_DB:g} dB down on the model")
        else:
            report(f"{MODES[mode][0]}: first zero {zero / 1e3:.1f} kHz, {REJECTION_DB:g} dB from "
                   f"{band[0] / 1e3:.1f} to {band[1] / 1e3:.1f} kHz")
    plot_notch(source, sweep, output / "notch_response.png")

    # linearity
    source, codes, linearity = read_linearity(results / "linearity.txt")
    for mode, (dnl, inl) in linearity.items():
        report(f"{MODES[mode][0]}: worst |DNL| {np.max(np.abs(dnl)):.3f} LSB, worst |INL| {np.max(np.abs(inl)):.3f} LSB")
    plot_linearity(source, codes, linearity, output / "linearity.png")

    # spectrum, checked against the summary of the same record
    spectra_source, spectra = read_spectra(results / "spectra.txt")
    source, frequencies, levels = read_spectrum(results / "spectrum_no_filter.txt")
    summary = spectra[0]
    tone = frequencies[int(np.argmax(levels[1:])) + 1]
    if spectra_source != source or abs(tone - summary["frequency_khz"]) > 1e-3 * max(1.0, tone):
        raise DatasheetError(f"spectrum_no_filter.txt ({source}, tone at {tone:.3f} kHz) is not the record of "
                             f"spectra.txt ({spectra_source}, {summary['frequency_khz']:.3f} kHz)")
    plot_spectrum(source, frequencies, levels, summary, output / "spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limpid.datasheet", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("tables", help="results table from sign-off output folders")
    command.add_argument("folders", nargs="+", metavar="CONFIG_DIR",
                         help="build/signoff/NAME, or FOLDER=signoff/NAME.toml")
    command.add_argument("--out", required=True)
    command.add_argument("--partial", action="store_true",
                         help="leave out rows that a folder does not hold, as after signoff sim")
    command = commands.add_parser("plots", help="plots of the model records")
    command.add_argument("--results", default="doc/results")
    command.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    try:
        if args.command == "tables":
            tables(args.folders, args.out, args.partial)
        else:
            plots(args.results, args.out)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
