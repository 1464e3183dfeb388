# ==========================================================================
# test_crossings.py    Crossing log parsing, budgets and summary
# ==========================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "crossings"))
import run  # noqa: E402

GOOD = """signoff sim crossings/stillo_crossings.toml preamp --corner ff_hot_1v08 --out x -j 1
preamp ff_hot_1v08: gain_int=22.4, i_off_na=68.5, eq_width_ns=5.44
row preamp_gain, met on the schematic
exit status 0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# --------------------------------------------------------------------------
# Logs
# --------------------------------------------------------------------------

def test_figures_read(tmp_path):
    figures = run.parse_log(write(tmp_path, "a.log", GOOD), "preamp", "ff_hot_1v08")
    assert figures == {"gain_int": 22.4, "i_off_na": 68.5, "eq_width_ns": 5.44}


def test_other_corner_line_ignored(tmp_path):
    text = GOOD.replace("preamp ff_hot_1v08:", "preamp ss_hot_1v08:")
    with pytest.raises(run.SummaryError, match="0 figure lines"):
        run.parse_log(write(tmp_path, "a.log", text), "preamp", "ff_hot_1v08")


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("exit status 0", "exit status 1"), "exit status 1"),
    (GOOD.replace("exit status 0\n", ""), "did not finish"),
    (GOOD.replace("i_off_na=68.5", "i_off_na=nan?"), "unparsed value"),
    (GOOD.replace("i_off_na=68.5", "i_off_na 68.5"), "unparsed figure"),
])
def test_bad_log_fails(tmp_path, text, message):
    with pytest.raises(run.SummaryError, match=message):
        run.parse_log(write(tmp_path, "a.log", text), "preamp", "ff_hot_1v08")


def test_missing_log_fails(tmp_path):
    with pytest.raises(run.SummaryError, match="no log"):
        run.parse_log(str(tmp_path / "none.log"), "preamp", "ff_hot_1v08")


# --------------------------------------------------------------------------
# Budgets
# --------------------------------------------------------------------------

def test_budgets_follow_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "limits.toml", '[[spec]]\nname = "settle"\nfigure = "startup.settle_ns"\nmax = 400\n')
    write(tmp_path, "main.toml", """include = "limits.toml"
[[spec]]
name = "gain"
figure = "preamp.gain_int"
min = 20
max = 40
[[spec]]
name = "boost"
figure = "preamp.i_boost_ua"
max = 40
corners = ["tt"]
[[spec]]
name = "sigma"
figure = "offset.vos_mv"
max = 3
samples = 30
[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 55
""")
    rows = run.budgets("main.toml", ["preamp", "startup", "offset"])
    assert rows == [("preamp.gain_int", 20, 40, "gain"), ("startup.settle_ns", None, 400, "settle")]


def test_missing_budget_file_fails(tmp_path):
    with pytest.raises(run.SummaryError):
        run.budgets(str(tmp_path / "none.toml"), ["preamp"])


# --------------------------------------------------------------------------
# Summary
# --------------------------------------------------------------------------

ROWS = [("preamp.gain_int", 20, 40, "gain"), ("preamp.i_off_na", None, 10, "off")]


@pytest.mark.parametrize("first, second", [(45.0, 19.0), (19.0, 45.0)])
def test_misses_on_both_sides(first, second):
    results = {("preamp", "a"): {"gain_int": first, "i_off_na": 5.0},
               ("preamp", "b"): {"gain_int": second, "i_off_na": 5.0}}
    text, misses, failures = run.summarize(results, {"preamp": ["a", "b"]}, ROWS, "cmd")
    assert len(misses) == 2 and not failures
    assert f"{first:.4g}*" in text and f"{second:.4g}*" in text


def test_met_budget_unmarked():
    results = {("preamp", "a"): {"gain_int": 30.0, "i_off_na": 9.9}}
    text, misses, failures = run.summarize(results, {"preamp": ["a"]}, ROWS, "cmd")
    assert not misses and not failures
    assert "*" not in text.split("Budgets missed")[0]


def test_every_bound_on_a_figure_is_judged():
    rows = [("startup.settle_ns", None, 340, "margin"), ("startup.settle_ns", None, 400, "row")]
    results = {("startup", "a"): {"settle_ns": 350.0}, ("startup", "b"): {"settle_ns": 410.0}}
    text, misses, failures = run.summarize(results, {"startup": ["a", "b"]}, rows, "cmd")
    assert misses == ["startup.settle_ns = 350 at a, budget <= 340 (margin)",
                      "startup.settle_ns = 410 at b, budget <= 340 (margin)",
                      "startup.settle_ns = 410 at b, budget <= 400 (row)"]
    assert "<= 340; <= 400" in text


def test_failed_run_and_missing_figure_are_failures():
    results = {("preamp", "a"): "exit status 1", ("preamp", "b"): {"gain_int": 30.0}}
    text, misses, failures = run.summarize(results, {"preamp": ["a", "b"]}, ROWS, "cmd")
    assert failures == ["preamp at a: exit status 1", "preamp at b: i_off_na not printed"]
    assert "failed" in text and "none" in text


# --------------------------------------------------------------------------
# Converter benches at one crossing
# --------------------------------------------------------------------------

def test_converter_benches_first_at_their_crossing():
    corners_of = run.bench_corners(["cdac", "dc", "startup", "convert"], ["a", "b", "c"],
                                   {"convert": "b", "dc": "c"})
    assert list(corners_of) == ["dc", "convert", "cdac", "startup"]
    assert corners_of == {"dc": ["c"], "convert": ["b"], "cdac": ["a", "b", "c"], "startup": ["a", "b", "c"]}


@pytest.mark.parametrize("one_crossing", [{"convert": "nowhere"}, {"wake": "a"}])
def test_unknown_crossing_or_bench_fails(one_crossing):
    with pytest.raises(run.SummaryError):
        run.bench_corners(["convert", "cdac"], ["a", "b"], one_crossing)


def test_configuration_holds_the_converter_crossing():
    config = run.load_toml(str(pathlib.Path(run.__file__).parent / "stillo_crossings.toml"))
    corners_of = run.bench_corners([bench["name"] for bench in config["bench"]],
                                   [corner["name"] for corner in config["corner"]])
    assert corners_of["convert"] == corners_of["dc"] == ["ss_cold_bcs"]
    assert len(corners_of["cdac"]) == 6
    assert all(bench["minutes"] >= 60 for bench in config["bench"] if bench["name"] in ("convert", "dc"))


def test_converter_summary_has_its_own_column():
    rows = [("convert.failures", None, 0, "function")]
    results = {("convert", "c"): {"failures": 1.0, "max_err_lsb": 0.8},
               ("preamp", "a"): {"gain_int": 30.0, "i_off_na": 5.0},
               ("preamp", "c"): {"gain_int": 30.0, "i_off_na": 5.0}}
    text, misses, failures = run.summarize(results, {"convert": ["c"], "preamp": ["a", "c"]},
                                           rows + ROWS, "cmd")
    assert misses == ["convert.failures = 1 at c, budget <= 0 (function)"] and not failures
    convert_header = text.split("convert\n")[1].splitlines()[0].split()
    assert convert_header == ["figure", "budget", "c"]
