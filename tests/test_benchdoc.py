# ------------------------------------------------------------------------
# test_benchdoc.py  Tables of the chain bench sweep
# ------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from walc import benchdoc, chain
from walc.benchdoc import BenchDocError, Condition, Sweep

SWEEP   = Path(__file__).parent / "cases" / "benchdoc" / "sweep"
TYPICAL = "typ_1p20V_25C_freq_50000000.0"
COLD    = "slow_1p08V_125C_freq_10000000.0_temp_-40"

# highest working clock in MHz of each form, as the hand-written logs give it
HIGHEST = {
    ("typ_1p20V_25C", 25):     {"n": None, "nf1": 10, "nf2": 50, "cmos": 100},
    ("slow_1p08V_125C", -40):  {"n": 100, "nf1": 50, "nf2": 10, "cmos": None},
}


def laid_out(folder):
    """The hand-written logs laid out as the run folders of a sign-off run."""
    logs = sorted(SWEEP.glob("*/post.txt"))
    if not logs:
        pytest.fail(f"the case folder {SWEEP.name} holds no post.txt")
    for log in logs:
        run = folder / log.parent.name
        run.mkdir(parents=True)
        shutil.copyfile(log, run / benchdoc.POST_LOG)
    return folder


@pytest.fixture
def copied(tmp_path):
    return laid_out(tmp_path / "chain")


def megahertz(freq):
    return None if freq is None else round(freq / 1e6)


# ------------------------------------------------------------------------
# run folder names
# ------------------------------------------------------------------------

@pytest.mark.parametrize("name, corner, vdd, temperature, freq", [
    ("typ_1p20V_25C_freq_100000000.0",            "typ_1p20V_25C",   1.20,  25, 100e6),
    ("slow_1p08V_125C_freq_1e7_temp_-40",         "slow_1p08V_125C", 1.08, -40,  10e6),
    ("slow_1p08V_m40C_freq_25000000.0",           "slow_1p08V_m40C", 1.08, -40,  25e6),
    ("slow_1p08V_125C_temp_125_freq_400000000.0", "slow_1p08V_125C", 1.08, 125, 400e6),
])
def test_run_name_is_read(name, corner, vdd, temperature, freq):
    condition, found = benchdoc.parse_name(name)
    assert (condition.corner, condition.vdd, condition.temperature, found) \
        == (corner, vdd, temperature, freq)


@pytest.mark.parametrize("name, title", [
    ("typ_1p20V_25C_freq_1e7",            "typ_1p20V_25C, 25 C"),
    ("slow_1p08V_125C_freq_1e7_temp_-40", "slow_1p08V_m40C, -40 C"),
    ("slow_1p08V_125C_freq_1e7",          "slow_1p08V_125C, 125 C"),
    ("slow_1p08V_m40C_freq_1e7_temp_125", "slow_1p08V_125C, 125 C"),
    ("slow_1p08V_125C_freq_1e7_temp_0",   "mos_ss 1.08 V, 0 C"),
])
def test_condition_is_named_as_in_the_datasheets(name, title):
    """A run of one corner at another's temperature takes that corner's name."""
    condition, _ = benchdoc.parse_name(name)
    assert condition.title == title


def test_condition_of_an_unknown_corner_fails():
    condition, _ = benchdoc.parse_name("typ_1p32V_25C_freq_1e7")
    with pytest.raises(BenchDocError, match="no corner typ_1p32V_25C"):
        condition.title


# ------------------------------------------------------------------------
# highest working clock
# ------------------------------------------------------------------------

def test_highest_working_clock_of_each_form(copied):
    sweep = Sweep(copied)
    conditions = sweep.conditions()
    assert [(condition.corner, condition.temperature) for condition in conditions] == list(HIGHEST)
    for condition in conditions:
        runs = sweep.at(condition)
        expected = HIGHEST[condition.corner, condition.temperature]
        found = {key: megahertz(benchdoc.highest_working(runs, key)) for key in expected}
        assert found == expected


@pytest.mark.parametrize("order", [1, -1])
def test_highest_working_clock_in_either_order(copied, order):
    sweep = Sweep(copied)
    for condition in sweep.conditions():
        runs = sweep.at(condition)[::order]
        expected = HIGHEST[condition.corner, condition.temperature]
        assert megahertz(benchdoc.highest_working(runs, "nf1")) == expected["nf1"]
        assert megahertz(benchdoc.highest_working(runs, "nf2")) == expected["nf2"]


def test_working_table_rows(copied):
    rows = [line.split() for line in benchdoc.working_table(Sweep(copied)).splitlines()]
    assert ["typ_1p20V_25C", "25", "C", "none", "10", "50", "100"] in rows
    assert ["slow_1p08V_m40C", "-40", "C", "100", "50", "10", "none"] in rows


def test_works_other_than_0_or_1_fails(copied):
    log = copied / TYPICAL / "post.log"
    log.write_text(log.read_text().replace("nf1_works = 0", "nf1_works = 0.5"))
    runs = Sweep(copied).at(Condition("typ_1p20V_25C", "typ", 1.2, 25))
    with pytest.raises(BenchDocError, match="nf1_works = 0.5, not 0 or 1"):
        benchdoc.highest_working(runs, "nf1")


# ------------------------------------------------------------------------
# broken sweeps
# ------------------------------------------------------------------------

def test_missing_post_log_fails(copied):
    (copied / COLD / "post.log").unlink()
    with pytest.raises(BenchDocError, match=f"{COLD} has no post.log"):
        Sweep(copied)


@pytest.mark.parametrize("line", [
    "nf2_works 1",
    "nf2_works = one",
    "nf2_works = nan",
    "nf2_works = 1 V",
    "",
    "walc post: the raw file has no vector time",
])
def test_garbled_line_fails(copied, line):
    log = copied / TYPICAL / "post.log"
    lines = log.read_text().splitlines()
    lines.insert(2, line)
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDocError, match=f"{TYPICAL}/post.log line 3"):
        Sweep(copied)


def test_repeated_figure_fails(copied):
    log = copied / TYPICAL / "post.log"
    log.write_text(log.read_text() + "nf2_works = 1\n")
    with pytest.raises(BenchDocError, match="gives nf2_works twice"):
        Sweep(copied)


def test_empty_post_log_fails(copied):
    (copied / TYPICAL / "post.log").write_text("")
    with pytest.raises(BenchDocError, match="holds no figure"):
        Sweep(copied)


def test_missing_figure_fails(copied):
    log = copied / COLD / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("nf2_works")))
    with pytest.raises(BenchDocError, match=f"{COLD}/post.log has no figure nf2_works"):
        benchdoc.working_table(Sweep(copied))


def test_missing_figure_fails_the_command(copied, capsys):
    assert benchdoc.main(["tables", str(copied)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("walc benchdoc: ") and "/post.log has no figure " in error


@pytest.mark.parametrize("name", [
    "typ_1p20V_25C_100MHz",
    "typ_1p20V_25C_freq_fast",
    "typ_1p20V_25C_freq_inf",
    "typ_1p20V_25C_freq_0.0",
    "typ_1p20V_25C_temp_25",
    "typ_1p20V_25C_freq_5e7_freq_1e8",
    "typ_1p20V_25C_freq_100000000.0_vdd_1.0",
    "typ_1p20V_freq_100000000.0",
    "typ_1p20V_25C_freq_100000000.0_sample_3",
])
def test_bad_folder_name_fails(copied, name):
    (copied / TYPICAL).rename(copied / name)
    with pytest.raises(BenchDocError, match=f"run folder {name} "):
        Sweep(copied)


def test_same_point_twice_fails(copied):
    shutil.copytree(copied / COLD, copied / "slow_1p08V_125C_freq_1e7_temp_-40")
    with pytest.raises(BenchDocError, match="are the same point"):
        Sweep(copied)


def test_clock_missing_from_one_condition_fails(copied):
    shutil.rmtree(copied / "slow_1p08V_125C_freq_50000000.0_temp_-40")
    with pytest.raises(BenchDocError, match="no run of slow_1p08V_m40C, -40 C at 50 MHz"):
        Sweep(copied)


def test_empty_parent_fails(tmp_path):
    with pytest.raises(BenchDocError, match="holds no run folder"):
        Sweep(tmp_path)


def test_stray_file_fails(copied):
    (copied / "notes.txt").write_text("runs of the chain bench\n")
    with pytest.raises(BenchDocError, match="notes.txt .* is not a run folder"):
        Sweep(copied)


# ------------------------------------------------------------------------
# table layout
# ------------------------------------------------------------------------

def full_log(folder):
    """post.log of every figure that the tables read, with made-up values."""
    names = []
    for form in chain.FORMS:
        names += [f"{form.key}_{name}" for name in ("logic0_v", "hold0_v", "idle_v", "works",
                                                   "energy_fj", "energy_ratio", "returned_pct")]
        for stage in range(1, len(form.stages) + 1):
            names += [f"{form.key}_s{stage}_{name}"
                      for name in ("logic0_v", "hold0_v", "idle_v", "droop_v", "works")]
    names += [f"{chain.CMOS_KEY}_energy_fj", f"{chain.CMOS_KEY}_works"]
    folder.mkdir(parents=True)
    values = [1 if name.endswith("works") else -0.0001 for name in names]
    (folder / "post.log").write_text("".join(f"{name} = {value}\n"
                                             for name, value in zip(names, values)))


def test_tables_of_a_full_run(tmp_path):
    full_log(tmp_path / "chain" / TYPICAL)
    text = benchdoc.tables(Sweep(tmp_path / "chain"), stages=TYPICAL)
    assert "-0.000" not in text
    stage_rows = [line for line in text.splitlines() if line.startswith("PAL-2NF2  ")]
    assert len(stage_rows) == len(chain.FORMS[2].stages)


def test_spans_line_up_with_the_columns():
    text = benchdoc.rst_table(["MHz", "Works", "Logic-0", "A", "B"],
                              [["10", "1", "0.442", "1", "2"]],
                              [("Clock", 1), ("PAL-2N", 2), ("Energy per cycle and stage", 2)])
    border, spans, underline, *_ = text.splitlines()
    assert len(underline) == len(border)
    gaps = {index for index, char in enumerate(border) if char == " "}
    assert {index for index, char in enumerate(underline) if char == " "} == {5, 6, 21, 22}
    assert {5, 6, 21, 22} < gaps
    assert spans.split("  ")[0] == "Clock"


# ------------------------------------------------------------------------
# screen tables
# ------------------------------------------------------------------------

SCREEN = Path(__file__).parent / "cases" / "benchdoc" / "screen"


@pytest.fixture
def screened(tmp_path):
    for log in sorted(SCREEN.glob("*/post.txt")):
        run = tmp_path / "screen" / log.parent.name
        run.mkdir(parents=True)
        shutil.copyfile(log, run / benchdoc.POST_LOG)
    return Sweep(tmp_path / "screen")


def rows(text, first):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [first]]


def test_screen_working_clocks(screened):
    """Both loads, the light load and the drivers each stop at their own first failure."""
    text = benchdoc.screen_working(screened, "wa_pal2nf_buf_1")
    assert rows(text, "typ_1p20V_25C") == [["typ_1p20V_25C", "25", "C", "50", "100", "100"]]
    assert rows(text, "slow_1p08V_m40C") == [["slow_1p08V_m40C", "-40", "C", "none", "50", "50"]]


def test_screen_table_gives_works_and_level(screened):
    text = benchdoc.screen_table(screened, "wa_pal2nf_buf_1")
    assert rows(text, "10") == [["10", "1", "0.060", "0", "0.160"]]
    assert rows(text, "100") == [["100", "0", "0.150", "0", "0.250"]]


def test_unscreened_cell_fails(screened):
    with pytest.raises(BenchDocError, match="wa_unknown_buf"):
        benchdoc.screen_tables(screened, "wa_unknown_buf")


def test_screen_figure_missing_fails(screened, tmp_path):
    log = tmp_path / "screen" / "typ_1p20V_25C_freq_50000000.0" / benchdoc.POST_LOG
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("pal2nf_buf_1_light_works")))
    with pytest.raises(BenchDocError, match="pal2nf_buf_1_light_works"):
        benchdoc.screen_working(Sweep(tmp_path / "screen"), "wa_pal2nf_buf_1")


def test_screen_command_prints_both_tables(screened, tmp_path, capsys):
    assert benchdoc.main(["screen", str(tmp_path / "screen"), "wa_pal2nf_buf_1"]) == 0
    printed = capsys.readouterr().out
    assert printed.count("\n=====") >= 4 and "Light load" in printed
