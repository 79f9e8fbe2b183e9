"""Datasheet table and record tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from limpid import datasheet, model
from limpid.datasheet import DatasheetError

CONFIGURATION = """\
kind = "models"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
min = -3.0
max = 3.0
unit = "mV"
about = "offset after trim, on transistors"

[[spec]]
name = "before"
figure = "trim.offset_before_mv"
stretch = true
unit = "mV"
about = "offset before trim, on transistors"

[[spec]]
name = "rejection"
figure = "model.rejection_db"
min = 30.0
unit = "dB"
about = "model, 4-tap mode: a 1 MHz tone"

[[spec]]
name = "droop"
figure = "sampler.droop_lsb"
max = 0.25
unit = "LSB"
about = "droop of a held bank, on transistors"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 52.0
unit = "dB"
stretch = true
about = "stretch, model, no-filter mode"
"""

HEADING = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

PARAMETERS = "build/records/spec/model/typical_sample_1/model_parameters.txt"


def write_run(folder, values, table):
    """A sign-off output folder with its two tables, its configuration and the cells of each bench."""
    folder = Path(folder)
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    (folder / "spec" / "table.md").write_text(HEADING + "".join(f"{line}\n" for line in table))
    for bench, cells in (("trim", "* comparator\n"), ("sampler", "* cdac_core, extracted by Magic\n* comparator\n")):
        run = folder / "spec" / bench / "typical"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells}")
    configuration = folder / "config.toml"
    configuration.write_text(CONFIGURATION)
    return folder, configuration


def clean_run(folder, droop_values=("typical,0.11", "fast_hot sample 3,1.12")):
    values = ["offset,typical sample 1,-1.2,mV,schematic", "offset,fast_hot sample 2,1.6,mV,schematic",
              "before,typical sample 1,4.8,mV,schematic", "before,fast_hot sample 2,-8.5,mV,schematic",
              "rejection,typical sample 1,41.5,dB,schematic", "rejection,slow_cold sample 4,35.2,dB,schematic"]
    values += [f"droop,{entry},LSB,schematic" for entry in droop_values]
    table = ["| offset after trim, on transistors | at least -3, at most 3 | 1.6 | mV | fast_hot sample 2 | -1.2 | 1.6 | met on the schematic |",
             "| offset before trim, on transistors | no limit | 4.8 | mV | typical sample 1 | -8.5 | 4.8 | measured on the schematic (stretch) |",
             "| model, 4-tap mode: a 1 MHz tone | at least 30 | 35.2 | dB | slow_cold sample 4 | 35.2 | 41.5 | met |",
             "| droop of a held bank, on transistors | at most 0.25 | 1.12 | LSB | fast_hot sample 3 | 0.11 | 1.12 | missed |",
             "| stretch, model, no-filter mode | at least 52 |  | dB |  |  |  | not measured (stretch) |"]
    return write_run(folder, values, table)


def rows_by_name(folder, configuration):
    print(f"reading {folder}")
    return {row[0]: row for row in datasheet.result_rows(folder, configuration)}


# results table


def test_rows_carry_limit_figures_source_and_status(tmp_path):
    rows = rows_by_name(*clean_run(tmp_path / "run"))
    assert rows["offset"] == ["offset", "-3 to 3", "-1.2", "1.6 at fast_hot, sample 2 (of 2 runs)", "mV",
                              "schematic", "met"]
    assert rows["before"] == ["before", "none", "4.8", "-8.5 at fast_hot, sample 2 (of 2 runs)", "mV",
                              "schematic", "reported"]
    assert rows["rejection"][1:4] == ["at least 30", "41.5", "35.2 at slow_cold, sample 4 (of 2 runs)"]
    assert rows["rejection"][5:] == ["model", "met"]
    assert rows["droop"][5:] == ["extracted layout (cdac_core)", "missed"]
    assert rows["sndr"][2:] == ["not measured", "not measured", "dB", "model", "not measured (stretch)"]


@pytest.mark.parametrize("order", [("typical,0.11", "fast_hot sample 3,1.12"),
                                   ("fast_hot sample 3,1.12", "typical,0.11")])
def test_worst_of_a_maximum_is_the_largest_in_either_order(tmp_path, order):
    rows = rows_by_name(*clean_run(tmp_path / "run", order))
    assert rows["droop"][3] == "1.12 at fast_hot, sample 3 (of 2 runs)"
    assert rows["droop"][2] == "0.11"


@pytest.mark.parametrize("values", [[(41.5, "typical"), (35.2, "slow_cold")], [(35.2, "slow_cold"), (41.5, "typical")]])
def test_worst_of_a_minimum_is_the_smallest_in_either_order(values):
    entries = [(value, where, "schematic") for value, where in values]
    assert datasheet.worst_value(entries, 30.0, None)[:2] == (35.2, "slow_cold")


@pytest.mark.parametrize("values", [[-1.2, 1.6], [1.6, -1.2], [2.9, -2.5], [-2.5, 2.9]])
def test_worst_of_a_window_is_nearest_its_bound(values):
    entries = [(value, f"run {index}", "schematic") for index, value in enumerate(values)]
    expected = max(values, key=abs)
    assert datasheet.worst_value(entries, -3.0, 3.0)[0] == expected


def test_worst_without_a_limit_is_the_largest_magnitude():
    entries = [(4.8, "typical", "schematic"), (-8.5, "fast_hot", "schematic"), (1.0, "slow_cold", "schematic")]
    assert datasheet.worst_value(entries, None, None)[:2] == (-8.5, "fast_hot")


def test_missing_values_file_fails(tmp_path):
    folder, configuration = clean_run(tmp_path / "run")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.result_rows(folder, configuration)
    status = datasheet.main(["tables", f"{folder}={configuration}", "--out", str(tmp_path / "rows.rst")])
    assert status == 1
    assert not (tmp_path / "rows.rst").exists()


def test_missing_table_file_fails(tmp_path):
    folder, configuration = clean_run(tmp_path / "run")
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md"):
        datasheet.result_rows(folder, configuration)


def test_garbled_number_fails(tmp_path):
    folder, configuration = clean_run(tmp_path / "run", ("typical,0.11", "fast_hot sample 3,1.1.2"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.result_rows(folder, configuration)


def test_unknown_row_fails(tmp_path):
    folder, configuration = clean_run(tmp_path / "run")
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write("gain,typical,0.1,%,schematic\n")
    with pytest.raises(DatasheetError, match="unknown row gain"):
        datasheet.result_rows(folder, configuration)


def test_row_missing_from_a_whole_run_fails(tmp_path):
    folder, configuration = clean_run(tmp_path / "run")
    table = folder / "spec" / "table.md"
    table.write_text("".join(line + "\n" for line in table.read_text().splitlines() if "no-filter mode" not in line))
    with pytest.raises(DatasheetError, match="row sndr: missing"):
        datasheet.result_rows(folder, configuration)
    assert "sndr" not in {row[0] for row in datasheet.result_rows(folder, configuration, partial=True)}


def test_unknown_status_fails(tmp_path):
    folder, configuration = clean_run(tmp_path / "run")
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| missed |", "| waived |"))
    with pytest.raises(DatasheetError, match="unknown status"):
        datasheet.result_rows(folder, configuration)


def test_worst_that_disagrees_with_signoff_fails(tmp_path):
    folder, configuration = clean_run(tmp_path / "run")
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 1.12 | LSB | fast_hot sample 3", "| 0.11 | LSB | typical"))
    with pytest.raises(DatasheetError, match="worst"):
        datasheet.result_rows(folder, configuration)


def test_written_table_names_its_command_and_folders(tmp_path):
    folder, configuration = clean_run(tmp_path / "run")
    output = tmp_path / "rows.rst"
    assert datasheet.main(["tables", f"{folder}={configuration}", "--out", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith(".. Generated by python3 -m limpid.datasheet tables")
    assert str(folder) in lines[1]
    assert "   * - droop" in lines
    assert not any(line.strip() == "-" for line in lines)


# model records


def write_record(path, command, columns, rows, parameters=PARAMETERS):
    lines = [f"# python3 -m limpid.model {command} {parameters} {path}", f"# parameters: {parameters}", columns]
    Path(path).write_text("\n".join(lines + rows) + "\n")
    return path


def notch_rows():
    rows = []
    for mode, (label, _) in model.MODES.items():
        for frequency in model.sweep_frequencies(mode, count=12):
            ideal = 20 * math.log10(max(model.fir_gain(mode, frequency), 1e-12))
            rows.append(f"{label.replace(' ', '_')} {frequency / 1e3:.3f} {max(ideal, -60):.2f} {ideal:.2f} "
                        + ("floor" if ideal < -60 else "-"))
    return rows


def linearity_rows(peak_inl=0.4):
    rows = []
    for code in range(1, 511):
        inl = peak_inl * math.sin(math.pi * code / 510)
        rows.append(f"{code} " + " ".join(f"{0.01:+.4f} {inl * (mode + 1) / 4:+.4f}" for mode in model.MODES))
    return rows


def test_notch_sweep_is_read_per_mode(tmp_path):
    path = write_record(tmp_path / "notch_sweep.txt", "notch-sweep", "mode frequency_khz model_db ideal_fir_db floor",
                        notch_rows())
    source, sweep = datasheet.read_notch_sweep(path)
    assert source == "model, corner typical, sample 1"
    assert set(sweep) == {0, 1, 2, 3}
    zero = np.argmin(np.abs(sweep[1]["hz"] - 1e6))
    assert sweep[1]["hz"][zero] == pytest.approx(1e6, rel=1e-4)
    assert sweep[1]["floor"][zero]
    assert sweep[0]["model_db"] == pytest.approx(0, abs=0.01)


def test_garbled_notch_sweep_fails(tmp_path):
    rows = notch_rows()
    rows[5] = rows[5].rsplit(" ", 1)[0] + " bound"
    path = write_record(tmp_path / "notch_sweep.txt", "notch-sweep", "mode frequency_khz model_db ideal_fir_db floor", rows)
    with pytest.raises(DatasheetError):
        datasheet.read_notch_sweep(path)


def test_notch_sweep_with_an_unknown_mode_fails(tmp_path):
    rows = [row.replace("filter_B", "filter_C") for row in notch_rows()]
    path = write_record(tmp_path / "notch_sweep.txt", "notch-sweep", "mode frequency_khz model_db ideal_fir_db floor", rows)
    with pytest.raises(DatasheetError, match="unknown mode"):
        datasheet.read_notch_sweep(path)


def test_record_without_its_parameters_fails(tmp_path):
    path = write_record(tmp_path / "notch_sweep.txt", "notch-sweep", "mode frequency_khz model_db ideal_fir_db floor",
                        notch_rows(), parameters="build/params.txt")
    with pytest.raises(DatasheetError, match="corner and sample"):
        datasheet.read_notch_sweep(path)


def test_linearity_is_read_per_mode(tmp_path):
    columns = "code " + " ".join(f"dnl{mode} inl{mode}" for mode in model.MODES)
    path = write_record(tmp_path / "linearity.txt", "linearity", columns, linearity_rows())
    _, codes, linearity = datasheet.read_linearity(path)
    assert codes[0] == 1 and codes[-1] == 510
    assert np.max(np.abs(linearity[3][1])) == pytest.approx(0.4, abs=1e-3)
    assert np.max(np.abs(linearity[0][1])) == pytest.approx(0.1, abs=1e-3)


def test_garbled_linearity_fails(tmp_path):
    columns = "code " + " ".join(f"dnl{mode} inl{mode}" for mode in model.MODES)
    rows = linearity_rows()
    rows[100] = rows[100].replace("+0.0100", "+0.01O0", 1)
    path = write_record(tmp_path / "linearity.txt", "linearity", columns, rows)
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_linearity(path)
    rows = linearity_rows()
    del rows[200]
    path = write_record(tmp_path / "linearity.txt", "linearity", columns, rows)
    with pytest.raises(DatasheetError, match="codes"):
        datasheet.read_linearity(path)


def test_spectra_and_spectrum_are_read(tmp_path):
    rows = ["no_filter 153.697 1.0000 52.43 66.10 -70.00 -64.39 8.25", "4-tap 31.128 0.8200 50.00 60.00 -70.00 -65.00 8.00",
            "filter_A 20.752 0.9000 50.00 60.00 -70.00 -65.00 8.00", "filter_B 20.752 0.8000 50.00 60.00 -70.00 -65.00 8.00"]
    path = write_record(tmp_path / "spectra.txt", "spectra",
                        "mode frequency_khz filter_gain sndr_db sfdr_db hd2_dbc hd3_dbc enob_bits", rows)
    _, spectra = datasheet.read_spectra(path)
    assert spectra[0]["sndr_db"] == 52.43
    assert spectra[1]["filter_gain"] == 0.82

    bins = [f"{index * 0.15:.4f} {-1.0 if index == 1024 // 2 else -100.0:.2f}" for index in range(1025)]
    path = write_record(tmp_path / "spectrum.txt", "spectrum", "frequency_khz dbfs", bins)
    _, frequencies, levels = datasheet.read_spectrum(path)
    assert len(frequencies) == 1025 and levels.max() == -1.0

    bins[3] = "0.45"
    path = write_record(tmp_path / "spectrum.txt", "spectrum", "frequency_khz dbfs", bins)
    with pytest.raises(DatasheetError, match="fields"):
        datasheet.read_spectrum(path)


def test_garbled_spectra_fails(tmp_path):
    rows = ["no_filter 153.697 1.0000 52.43 66.10 -70.00 -64.39 8.25", "4-tap 31.128 0.8200 nan 60.00 -70.00 -65.00 8.00",
            "filter_A 20.752 0.9000 50.00 60.00 -70.00 -65.00 8.00", "filter_B 20.752 0.8000 50.00 60.00 -70.00 -65.00 8.00"]
    path = write_record(tmp_path / "spectra.txt", "spectra",
                        "mode frequency_khz filter_gain sndr_db sfdr_db hd2_dbc hd3_dbc enob_bits", rows)
    with pytest.raises(DatasheetError, match="finite"):
        datasheet.read_spectra(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_linearity(tmp_path / "linearity.txt")
    assert datasheet.main(["plots", "--results", str(tmp_path), "--out", str(tmp_path)]) == 1


# rejection band


def ideal_band(mode, depth_db=30.0):
    """Edges where the ideal FIR crosses -depth_db, by bisection."""
    zero = model.first_zero_hz(mode)

    def crossing(low, high):
        for _ in range(60):
            middle = 0.5 * (low + high)
            inside = 20 * math.log10(max(model.fir_gain(mode, middle), 1e-15)) <= -depth_db
            if inside == (20 * math.log10(max(model.fir_gain(mode, low), 1e-15)) <= -depth_db):
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    return crossing(0.8 * zero, zero), crossing(zero, 1.2 * zero)


@pytest.mark.parametrize("mode", [1, 2, 3])
def test_band_of_the_ideal_filter_matches_its_crossings(mode):
    frequencies = np.array(model.sweep_frequencies(mode))
    ideal = datasheet.ideal_response_db(mode)
    response = np.array([ideal(frequency) for frequency in frequencies])
    low, high = datasheet.rejection_band(frequencies, response, model.first_zero_hz(mode), ideal)
    expected_low, expected_high = ideal_band(mode)
    print(f"{model.MODES[mode][0]}: {low / 1e3:.2f} to {high / 1e3:.2f} kHz, "
          f"ideal {expected_low / 1e3:.2f} to {expected_high / 1e3:.2f} kHz")
    assert low == pytest.approx(expected_low, rel=1e-3)
    assert high == pytest.approx(expected_high, rel=1e-3)
    assert low < model.first_zero_hz(mode) < high


def test_band_follows_a_departure_from_the_ideal_filter():
    frequencies = np.array(model.sweep_frequencies(1))
    ideal = datasheet.ideal_response_db(1)
    response = np.array([max(ideal(frequency), -40.0) + 3.0 for frequency in frequencies])
    low, high = datasheet.rejection_band(frequencies, response, 1e6, ideal)
    expected_low, expected_high = ideal_band(1, depth_db=33.0)
    assert low == pytest.approx(expected_low, rel=2e-3)
    assert high == pytest.approx(expected_high, rel=2e-3)
    assert (low, high) == pytest.approx(datasheet.rejection_band(frequencies, response, 1e6), rel=0.01)


def test_no_band_where_the_zero_is_shallow():
    frequencies = np.array([0.9e6, 1e6, 1.1e6])
    assert datasheet.rejection_band(frequencies, np.array([-10.0, -25.0, -10.0]), 1e6) is None


def test_band_that_reaches_the_end_of_the_sweep_fails():
    frequencies = np.array([0.9e6, 1e6, 1.1e6])
    with pytest.raises(DatasheetError, match="end of the sweep"):
        datasheet.rejection_band(frequencies, np.array([-10.0, -40.0, -35.0]), 1e6)


# spectrum record of the model


def test_spectrum_of_an_ideal_converter_puts_its_tone_at_minus_1_dbfs(tmp_path):
    parameters = tmp_path / "typical_sample_1" / "ideal.txt"
    parameters.parent.mkdir()
    parameters.write_text(model.ideal_parameters())
    output = tmp_path / "spectrum.txt"
    print("running 2048 no-filter conversions on the ideal model")
    model.spectrum(parameters, output, tmp_path / "work")
    _, frequencies, levels = datasheet.read_spectrum(output)
    cycles = model.coherent_cycles(model.SPECTRUM_RECORD)
    assert len(levels) == model.SPECTRUM_RECORD // 2 + 1
    assert int(np.argmax(levels[1:])) + 1 == cycles
    assert levels[cycles] == pytest.approx(-1.0, abs=0.05)
    assert frequencies[cycles] == pytest.approx(cycles / model.SPECTRUM_RECORD * model.sample_rate_hz(0) / 1e3, abs=1e-3)
    noise = (10 ** (np.delete(levels[1:], cycles - 1) / 10)).sum()
    assert 10 * math.log10(10 ** (levels[cycles] / 10) / noise) == pytest.approx(6.02 * 9 + 1.76 - 1.0, abs=1.5)


# plots


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_plots_are_small_pngs_of_the_records(tmp_path):
    write_record(tmp_path / "notch_sweep.txt", "notch-sweep", "mode frequency_khz model_db ideal_fir_db floor", notch_rows())
    columns = "code " + " ".join(f"dnl{mode} inl{mode}" for mode in model.MODES)
    write_record(tmp_path / "linearity.txt", "linearity", columns, linearity_rows())
    rows = ["no_filter 153.600 1.0000 52.43 66.10 -70.00 -64.39 8.25", "4-tap 31.128 0.8200 50.00 60.00 -70.00 -65.00 8.00",
            "filter_A 20.752 0.9000 50.00 60.00 -70.00 -65.00 8.00", "filter_B 20.752 0.8000 50.00 60.00 -70.00 -65.00 8.00"]
    write_record(tmp_path / "spectra.txt", "spectra",
                 "mode frequency_khz filter_gain sndr_db sfdr_db hd2_dbc hd3_dbc enob_bits", rows)
    bins = [f"{index * 0.15:.4f} {-1.0 if index == 1024 else -100.0 - index % 7:.2f}" for index in range(1025)]
    write_record(tmp_path / "spectrum_no_filter.txt", "spectrum", "frequency_khz dbfs", bins)
    assert datasheet.main(["plots", "--results", str(tmp_path), "--out", str(tmp_path)]) == 0
    for name in ("notch_response.png", "linearity.png", "spectrum.png"):
        assert png_size(tmp_path / name) == (800, 500)
        assert (tmp_path / name).stat().st_size < 100e3


def test_spectrum_of_another_record_fails(tmp_path):
    write_record(tmp_path / "notch_sweep.txt", "notch-sweep", "mode frequency_khz model_db ideal_fir_db floor", notch_rows())
    columns = "code " + " ".join(f"dnl{mode} inl{mode}" for mode in model.MODES)
    write_record(tmp_path / "linearity.txt", "linearity", columns, linearity_rows())
    rows = ["no_filter 140.000 1.0000 52.43 66.10 -70.00 -64.39 8.25", "4-tap 31.128 0.8200 50.00 60.00 -70.00 -65.00 8.00",
            "filter_A 20.752 0.9000 50.00 60.00 -70.00 -65.00 8.00", "filter_B 20.752 0.8000 50.00 60.00 -70.00 -65.00 8.00"]
    write_record(tmp_path / "spectra.txt", "spectra",
                 "mode frequency_khz filter_gain sndr_db sfdr_db hd2_dbc hd3_dbc enob_bits", rows)
    bins = [f"{index * 0.15:.4f} {-1.0 if index == 1024 else -100.0:.2f}" for index in range(1025)]
    write_record(tmp_path / "spectrum_no_filter.txt", "spectrum", "frequency_khz dbfs", bins)
    assert datasheet.main(["plots", "--results", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_extracted_block_and_logic_rows_name_their_source(tmp_path):
    folder, configuration = write_run(
        tmp_path / "run", ["droop,typical,0.11,LSB,layout"],
        ["| droop of a held bank, on transistors | at most 0.25 | 0.11 | LSB | typical | 0.11 | 0.11 | met |"])
    rows = {row[0]: row for row in datasheet.result_rows(folder, configuration, partial=True)}
    assert rows["droop"][5:] == ["extracted layout", "met"]

    logic = tmp_path / "logic.toml"
    logic.write_text('[[spec]]\nname = "reset"\nfigure = "sequencer_reset.unknown_outputs"\nmax = 0\n'
                     'about = "Icarus: outputs still unknown after reset"\n')
    folder = tmp_path / "logic"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nreset,typical,0.0,,configured\n")
    (folder / "spec" / "table.md").write_text(
        HEADING + "| Icarus: outputs still unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met |\n")
    assert datasheet.result_rows(folder, logic) == [["reset", "at most 0", "0", "0 at typical", "none", "logic", "met"]]


def test_model_bench_row_is_a_model_figure_whatever_its_text(tmp_path):
    folder, configuration = write_run(
        tmp_path / "run", ["nominal,typical,0.62,LSB,layout"],
        ["| nominal part, model: largest INL | at most 1 | 0.62 | LSB | typical | 0.62 | 0.62 | met |"])
    configuration.write_text('[[spec]]\nname = "nominal"\nfigure = "model.inl_lsb"\nmax = 1.0\nunit = "LSB"\n'
                             'about = "nominal part, model: largest INL"\n')
    rows = {row[0]: row for row in datasheet.result_rows(folder, configuration, partial=True)}
    assert rows["nominal"][5:] == ["model", "met"]

