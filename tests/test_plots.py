# ==========================================================================
# test_plots.py    Record reading and table of the datasheet script
# ==========================================================================
import hashlib
import importlib.util
import json
import os
import pathlib
import shutil
import struct
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
RUN = CASES / "run"
CORNERS = ["tt", "ss_cold", "ff_hot"]

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def config():
    return plots.read_config("tests/cases/plots/config.toml", root=str(ROOT))


def entries(*pairs):
    return [{"row": "row", "where": where, "value": value, "unit": "LSB", "netlist": "schematic"}
            for where, value in pairs]


# --------------------------------------------------------------------------
# Configuration
# --------------------------------------------------------------------------

def test_config_with_include():
    found = config()
    assert [corner["name"] for corner in found["corners"]] == CORNERS
    names = [row["name"] for row in found["rows"]]
    # the included rows come first, as the sign-off reads them
    assert names[:4] == ["linearity", "power", "sndr", "linearity_mismatch"]
    assert names[4:] == ["track", "ron", "charge_1v08", "offset_sigma"]
    assert plots.typical_corner(found) == "tt"
    assert "model" in found["benches"] and "preamp" in found["cells"]


def test_missing_config_fails():
    with pytest.raises(plots.PlotError):
        plots.read_config("tests/cases/plots/no_such.toml", root=str(ROOT))


def test_limit_text():
    assert plots.limit_text({"min": 55}) == "at least 55"
    assert plots.limit_text({"max": 0.1}) == "at most 0.1"
    assert plots.limit_text({"min": 20, "max": 40}) == "20 to 40"
    assert plots.limit_text({}) == "none"


# --------------------------------------------------------------------------
# Values table
# --------------------------------------------------------------------------

def test_values_known():
    values = plots.read_values(RUN)
    assert len(values) == 13
    assert values[1] == {"row": "linearity", "where": "ss_cold", "value": 0.61, "unit": "LSB",
                         "netlist": "schematic"}
    assert values[-1]["where"] == "tt, sigma of 30 samples"


@pytest.mark.parametrize("folder", ["bad_header", "bad_value", "short_row", "no_such_run"])
def test_bad_values_fail(folder):
    with pytest.raises(plots.PlotError):
        plots.read_values(CASES / folder)


@pytest.mark.parametrize("pairs", [(("tt", 0.42), ("ss_cold", 0.61), ("ff_hot", 0.33)),
                                   (("ff_hot", 0.61), ("tt", 0.42), ("ss_cold", 0.33))])
def test_min_typ_max_either_order(pairs):
    assert plots.characteristic("row", entries(*pairs), CORNERS, "tt") == (0.33, 0.42, 0.61)


def test_samples_have_no_typical():
    found = entries(("tt sample 2", 0.2), ("tt sample 1", 1.3), ("tt sample 3", 0.5))
    assert plots.characteristic("row", found, CORNERS, "tt") == (0.2, None, 1.3)
    assert plots.conditions(found, CORNERS) == "3 mismatch samples at tt"


def test_statistic_is_typical():
    found = entries(("tt, sigma of 30 samples", 2.2))
    assert plots.characteristic("row", found, CORNERS, "tt") == (2.2, 2.2, 2.2)
    assert plots.conditions(found, CORNERS) == "sigma of 30 samples at tt"


def test_crossing_is_not_typical():
    found = entries(("ff_hot vdd=1.08", 0.26))
    assert plots.characteristic("row", found, CORNERS, "tt") == (0.26, None, 0.26)
    assert plots.conditions(found, CORNERS) == "ff_hot, vdd 1.08"


def test_conditions_name_the_corners():
    assert plots.conditions(entries(("tt", 1), ("ss_cold", 2), ("ff_hot", 3)), CORNERS) == "every corner"
    assert plots.conditions(entries(("ss_cold", 2)), CORNERS) == "ss_cold"


def test_unknown_corner_fails():
    with pytest.raises(plots.PlotError):
        plots.characteristic("row", entries(("tt", 1), ("sf_hot", 2)), CORNERS, "tt")
    with pytest.raises(plots.PlotError):
        plots.characteristic("row", entries(("tt", 1), ("tt", 2)), CORNERS, "tt")


# --------------------------------------------------------------------------
# Report and netlists
# --------------------------------------------------------------------------

def test_spec_status():
    judged = plots.spec_status(plots.read_report(RUN))
    assert judged == {"linearity": "met", "power": "met", "sndr": "missed", "linearity_mismatch": "missed",
                      "track": "measured", "ron": "missed", "charge_1v08": "missed", "offset_sigma": "met"}


def test_report_without_spec_fails(tmp_path):
    report = json.loads((RUN / "report.json").read_text())
    del report["checks"]["spec"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(plots.PlotError):
        plots.read_report(tmp_path)
    (tmp_path / "report.json").write_text('{"version": "1.6c", "name": ')
    with pytest.raises(plots.PlotError):
        plots.read_report(tmp_path)


def test_bench_cells():
    cells = plots.run_cells(RUN, "convert")
    assert cells == {"preamp": True, "latch": True, "sample_switch": False, "cdac": False,
                     "bias": False, "stillo": False}
    order = config()["library"]["cells"]
    assert plots.source_text(cells, order) == "extracted and schematic"
    assert plots.netlist_summary(cells, order) == ("preamp, latch", "sample_switch, cdac, bias, stillo")
    assert plots.source_text(plots.run_cells(RUN, "sample_switch"), order) == "schematic"


def test_bench_cells_fail():
    # ss_cold of this case simulated the schematic core, tt the extracted one
    with pytest.raises(plots.PlotError):
        plots.run_cells(CASES / "disagree", "convert")
    with pytest.raises(plots.PlotError):
        plots.run_cells(RUN, "dc")
    with pytest.raises(plots.PlotError):
        plots.bench_cells(CASES / "post_twice.log")


def test_table_rows():
    rows, netlists = plots.table_rows(config(), str(RUN), plots.read_values(RUN), plots.read_report(RUN))
    found = {row["name"]: row for row in rows}
    assert (found["linearity"]["min"], found["linearity"]["typ"], found["linearity"]["max"]) == (0.33, 0.42, 0.61)
    assert found["linearity"]["status"] == "met"
    assert found["linearity"]["source"] == "extracted and schematic"
    assert found["linearity_mismatch"]["status"] == "missed"
    assert found["sndr"]["status"] == "not measured" and found["sndr"]["source"] == "model"
    assert found["ron"]["status"] == "stretch, missed" and found["ron"]["source"] == "schematic"
    assert found["track"]["status"] == "stretch, no limit" and found["track"]["limit"] == "none"
    assert found["offset_sigma"]["status"] == "stretch, met"
    assert found["power"]["conditions"] == "tt" and found["power"]["typ"] == 38.5
    assert sorted(netlists) == ["convert", "sample_switch"]


def test_table_rows_refuse_stray_rows():
    values = plots.read_values(RUN) + entries(("tt", 1.0))
    with pytest.raises(plots.PlotError):
        plots.table_rows(config(), str(RUN), values, plots.read_report(RUN))


def test_table_rows_refuse_a_row_without_verdict():
    report = plots.read_report(RUN)
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    with pytest.raises(plots.PlotError):
        plots.table_rows(config(), str(RUN), plots.read_values(RUN), report)


def test_characteristics_text():
    rows, netlists = plots.table_rows(config(), str(RUN), plots.read_values(RUN), plots.read_report(RUN))
    text = plots.characteristics_text([("4.1 Converter", "test run", rows, netlists,
                                        config()["library"]["cells"], "schematic")], "test run", "test run")
    lines = text.splitlines()
    assert lines[3] == ".. Generated by scripts/plots.py (make datasheet) from the test run in"
    assert lines[4] == ".. build/signoff/stillo. Do not edit by hand."
    assert "   * - linearity" in lines
    index = lines.index("   * - linearity")
    assert lines[index + 3:index + 6] == ["     - 0.33", "     - 0.42", "     - 0.61"]


# --------------------------------------------------------------------------
# Post logs
# --------------------------------------------------------------------------

def test_post_log_figures():
    found = plots.read_figures(RUN / "spec" / "power" / "tt" / "post.log", ["full_uw", "delta_uw"])
    assert found == {"full_uw": 38.5758, "delta_uw": 29.3738}


@pytest.mark.parametrize("name", ["post_twice.log", "post_garbled.log", "post_nan.log", "no_such.log"])
def test_bad_post_log_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_figures(CASES / name, ["full_uw", "delta_uw"])


def test_power_plot_needs_every_corner():
    assert plots.plot_power(str(RUN), ["tt"], "test run")[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(plots.PlotError):
        plots.plot_power(str(RUN), CORNERS, "test run")


# --------------------------------------------------------------------------
# Model records
# --------------------------------------------------------------------------

def sine_codes(noise_lsb, seed):
    generator = np.random.default_rng(seed)
    index = np.arange(1024)
    wave = 511.5 + 0.891 * 511.5 * np.sin(2 * np.pi * 13 * index / 1024)
    return [int(code) for code in np.clip(np.round(wave + generator.normal(0, noise_lsb, 1024)), 0, 1023)]


def seed_record(seed, noise_lsb, spike=0.25):
    sine = sine_codes(noise_lsb, seed)
    dnl = [0.0] * 1022
    inl = [0.0] * 1023
    dnl[100], inl[700] = -spike, spike
    return {"seed": seed, "sndr_db": plots.spectrum.sndr_db(sine, 13), "sndr_nyquist_db": 50.0,
            "sine": sine, "dnl": dnl, "inl": inl, "dnl_max_lsb": spike, "inl_max_lsb": spike,
            "offset_mv": 1.0, "gain_top": 0.49}


def model_record(corner, noises, spikes=None):
    spikes = spikes or [0.25] * len(noises)
    seeds = [seed_record(number, noise, spike) for number, (noise, spike) in enumerate(zip(noises, spikes), 1)]
    worst = min(seeds, key=lambda seed: seed["sndr_db"])["seed"]
    return {"corner": corner, "nominal": {"gain_top": 0.49},
            "transistor_ramp": [581, 585, 589, 592, 596, 600],
            "model_ramp": [581, 585, 589, 593, 596, 600], "worst_seed": worst, "seeds": seeds}


def write_json(path, record):
    path.write_text(json.dumps(record))
    return path


def test_model_record_known(tmp_path):
    record = model_record("tt", [0.3, 2.0])
    found = plots.read_model_records(write_json(tmp_path / "record.json", record), "tt")
    # a 2 LSB rms noise on a -1 dBFS sine leaves about 44.1 dB
    assert found["seeds"][1]["sndr_db"] == pytest.approx(44.1, abs=0.5)
    assert found["worst_seed"] == 2


@pytest.mark.parametrize("noises", [({"tt": [0.3, 1.0], "ff_hot": [2.0]}),
                                    ({"tt": [2.0, 0.3], "ff_hot": [1.0]})])
def test_worst_sine_either_order(noises):
    records = {corner: model_record(corner, levels) for corner, levels in noises.items()}
    corner, seed = plots.worst_sine(records)
    assert seed["sndr_db"] == min(item["sndr_db"] for record in records.values() for item in record["seeds"])
    assert corner == ("ff_hot" if noises["ff_hot"] == [2.0] else "tt")


def test_worst_linearity_either_order():
    for spikes, expected in (([0.25, 0.6], ("tt", 2)), ([0.6, 0.25], ("tt", 1))):
        records = {"tt": model_record("tt", [0.3, 0.3], spikes), "ff_hot": model_record("ff_hot", [0.3], [0.4])}
        corner, seed, size = plots.worst_linearity(records, "inl")
        assert (corner, seed["seed"], size) == (*expected, 0.6)


@pytest.mark.parametrize("change", [
    lambda record: record.pop("seeds"),
    lambda record: record.update(corner="ss_cold"),
    lambda record: record.update(worst_seed=7),
    lambda record: record.update(worst_seed=1),
    lambda record: record["model_ramp"].append(604),
    lambda record: record["transistor_ramp"].__setitem__(0, 1024),
    lambda record: record["seeds"][0].update(sndr_db=record["seeds"][0]["sndr_db"] + 1),
    lambda record: record["seeds"][0]["sine"].pop(),
    lambda record: record["seeds"][0]["inl"].__setitem__(5, float("nan")),
    lambda record: record["seeds"][0].update(dnl_max_lsb=0.5),
    lambda record: record["seeds"][1].update(sndr_nyquist_db="45.1"),
])
def test_bad_model_record_fails(tmp_path, change):
    record = model_record("tt", [0.3, 2.0])
    change(record)
    with pytest.raises(plots.PlotError):
        plots.read_model_records(write_json(tmp_path / "record.json", record), "tt")


def test_missing_or_cut_model_record_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_model_records(tmp_path / "model_records.json", "tt")
    text = json.dumps(model_record("tt", [0.3]))
    (tmp_path / "cut.json").write_text(text[:len(text) // 2])
    with pytest.raises(plots.PlotError):
        plots.read_model_records(tmp_path / "cut.json", "tt")


def test_model_records_need_every_corner(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    write_json(folder / "model_records.json", model_record("tt", [0.3]))
    with pytest.raises(plots.PlotError):
        plots.model_records(str(tmp_path), CORNERS)
    assert list(plots.model_records(str(tmp_path), CORNERS, every=False)) == ["tt"]


# --------------------------------------------------------------------------
# Run label and figures
# --------------------------------------------------------------------------

def git(repository, *arguments):
    subprocess.run(["git", "-C", str(repository), "-c", "user.name=tests", "-c", "user.email=tests@localhost",
                    *arguments], check=True, capture_output=True)


def test_source_commit(tmp_path):
    repository = tmp_path / "project"
    (repository / "spice").mkdir(parents=True)
    deck = repository / "spice" / "cell.sp"
    deck.write_text("* first\n")
    git(repository, "init", "-q")
    git(repository, "add", ".")
    git(repository, "commit", "-q", "-m", "first")
    first = subprocess.run(["git", "-C", str(repository), "rev-parse", "HEAD"], capture_output=True,
                           text=True, check=True).stdout.strip()
    deck.write_text("* second\n")
    git(repository, "commit", "-q", "-a", "-m", "second")

    # a run of the first contents names the first commit, whatever came after
    digest = hashlib.sha256(b"* first\n").hexdigest()
    inputs = {"benches/../spice/cell.sp": digest, "build/gds/cell.gds": "0" * 64}
    assert plots.source_commit(inputs, root=str(repository)) == first
    assert plots.source_commit({"spice/cell.sp": "0" * 64}, root=str(repository)) is None

    run = tmp_path / "run"
    run.mkdir()
    report = json.loads((RUN / "report.json").read_text())
    report["inputs"] = inputs
    (run / "report.json").write_text(json.dumps(report))
    os.utime(run / "report.json", (1797996840, 1797996840))
    assert plots.run_label(str(run), root=str(repository)) == \
        f"signoff run of 2026-12-23 03:34 UTC, inputs as of commit {first[:7]}"


def test_figure_is_small_and_repeatable():
    def draw():
        figure, (axis,) = plots.new_figure()
        axis.plot([0, 1, 2], [0, 1, 4])
        return plots.render(figure, "test run")
    first, second = draw(), draw()
    assert first == second
    width, height = struct.unpack(">II", first[16:24])
    assert (width, height) == (640, 400)
    assert len(first) < 100_000


def test_main_fails_without_run(tmp_path, capsys):
    assert plots.main([str(tmp_path / "no_run"), "--figures", str(tmp_path / "figures"),
                       "--table", str(tmp_path / "table.rst")]) == 1
    assert "no such report" in capsys.readouterr().err
    assert not (tmp_path / "figures").exists() and not (tmp_path / "table.rst").exists()


def test_main_fails_without_comparator_run(tmp_path, capsys):
    shutil.copytree(RUN, tmp_path / "stillo")
    assert plots.main([str(tmp_path / "stillo"), "--figures", str(tmp_path / "figures"),
                       "--table", str(tmp_path / "table.rst")]) == 1
    assert "comparator" in capsys.readouterr().err


def test_block_runs_beside_the_run_and_given():
    folders = plots.block_runs("build/signoff/stillo", ["bias=elsewhere/bias"])
    assert list(folders) == ["comparator", "sample_switch", "bias"]
    assert folders["comparator"] == "build/signoff/comparator"
    assert folders["bias"] == "elsewhere/bias"


@pytest.mark.parametrize("text", ["latch=build/x", "bias", "bias="])
def test_block_runs_refuses_an_unknown_or_empty_name(text):
    with pytest.raises(plots.PlotError):
        plots.block_runs("build/signoff/stillo", [text])


def test_check_drawn_refuses_another_layout():
    stillo = {"inputs": {"build/gds/bias.gds": "aa", "spice/cdac.sp": "bb"}}
    plots.check_drawn(stillo, {"name": "bias", "inputs": {"build/gds/bias.gds": "aa", "spice/cdac.sp": "cc"}})
    with pytest.raises(plots.PlotError, match="bias run"):
        plots.check_drawn(stillo, {"name": "bias", "inputs": {"build/gds/bias.gds": "ab"}})


def test_spec_status_of_a_drawn_row():
    # a row on drawn and schematic cells names no netlist in its note
    report = {"checks": {"spec": {"items": [], "notes": [
        "stretch row offset_sigma, met: 1.64 mV (at most 3) at tt, sigma of 30 samples",
        "stretch row sleep_corners, missed on the schematic: 0.52 uA (at most 0.5) at ff_hot"]}}}
    assert plots.spec_status(report) == {"offset_sigma": "met", "sleep_corners": "missed"}
