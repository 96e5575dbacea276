# ----------------------------------------------------------------------------
# test_ota_report.py      OTA report: log parsing, picks and tables
# ----------------------------------------------------------------------------

import re
import shutil
import sys

import pytest

from bench_runner import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import ota_report  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
HOT = ("ff_hot", "ss_hot")
SAMPLES = 40


def case(name: str) -> str:
    return (CASES / f"ota_report_{name}").read_text()


# ---- Trees of runs, as signoff sim and ota_hot leave them ------------------


def with_gains(text: str, gains: tuple) -> str:
    """The ota post log with its gain_db lines, in order, set to the gains."""
    values = iter(gains)
    lines = [f"gain_db = {next(values)}" if line.startswith("gain_db = ") else line
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def ota_tree(root, gains=None, post="ota_post.txt"):
    """A run of the ota bench at every corner; gains maps corner -> (ota1, ota2)."""
    for corner in CORNERS:
        folder = root / "ota" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(case("ota_run.txt"))
        text = case(post)
        (folder / "post.log").write_text(with_gains(text, gains[corner]) if gains else text)
    return root


def psrr_text(psrr_db: float) -> str:
    return re.sub(r"^psrr_db = \S+$", f"psrr_db = {psrr_db}", case("psrr_post.txt"), flags=re.M)


def psrr_tree(root, values=None, count=SAMPLES):
    """count samples of the psrr bench; values maps sample -> psrr_db."""
    for sample in range(1, count + 1):
        folder = root / "psrr" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("No. of Data Rows : 1\n")
        text = psrr_text(values[sample]) if values else case("psrr_post.txt")
        (folder / "post.log").write_text(text)
    return root


def hot_tree(root):
    for corner in HOT:
        folder = root / corner
        folder.mkdir(parents=True)
        text = case("hot_run.txt")
        if corner == "ss_hot":
            text = text.replace("gain_ota1_hot_db = 91.1764", "gain_ota1_hot_db = 92.6012")
        (folder / "run.log").write_text(text)
    return root


# ---- Post logs -------------------------------------------------------------


def test_ota_corner_keeps_each_gain_with_its_ota(tmp_path):
    found = ota_report.ota_corner(ota_tree(tmp_path) / "ota" / "tt")
    assert found["ota1"] == {"gain_db": 94.5005, "ugf_mhz": 137.77, "pm_deg": 53.1826,
                             "sat_margin_mv": 90.656, "linear_range_v": 1.03758}
    assert found["ota2"]["gain_db"] == 94.2826
    assert found["ota2"]["pm_deg"] == 52.9582


def test_every_corner_is_read(tmp_path):
    gains = {corner: (90 + index, 80 + index) for index, corner in enumerate(CORNERS)}
    found = ota_report.ota_figures(ota_tree(tmp_path, gains), list(CORNERS))
    assert [found[corner]["ota1"]["gain_db"] for corner in CORNERS] == [90, 91, 92, 93, 94]
    assert [found[corner]["ota2"]["gain_db"] for corner in CORNERS] == [80, 81, 82, 83, 84]


@pytest.mark.parametrize("name", ["run.log", "post.log"])
def test_missing_log_fails(tmp_path, name):
    ota_tree(tmp_path)
    (tmp_path / "ota" / "ff_cold" / name).unlink()
    with pytest.raises(ota_report.ReportError, match=f"no log at .*ff_cold/{name}"):
        ota_report.ota_figures(tmp_path, list(CORNERS))


def test_missing_corner_fails(tmp_path):
    ota_tree(tmp_path)
    shutil.rmtree(tmp_path / "ota" / "ss_hot")
    with pytest.raises(ota_report.ReportError, match="no log at .*ss_hot"):
        ota_report.ota_figures(tmp_path, list(CORNERS))


def test_empty_log_fails(tmp_path):
    ota_tree(tmp_path)
    (tmp_path / "ota" / "tt" / "post.log").write_text("\n")
    with pytest.raises(ota_report.ReportError, match="is empty"):
        ota_report.ota_corner(tmp_path / "ota" / "tt")


def test_log_short_of_a_figure_fails(tmp_path):
    ota_tree(tmp_path, post="ota_short.txt")
    with pytest.raises(ota_report.ReportError, match="ota2_pm_deg 0 times"):
        ota_report.ota_corner(tmp_path / "ota" / "tt")


def test_garbled_value_fails(tmp_path):
    ota_tree(tmp_path, post="ota_garbled.txt")
    with pytest.raises(ota_report.ReportError, match="ota1_ugf_mhz: '137.7x' is not a number"):
        ota_report.ota_corner(tmp_path / "ota" / "tt")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ota1_pm_deg = 53.1826", "ota1_pm_deg = nan"), "is nan"),
    (lambda text: text.replace("ota1_pm_deg = 53.1826", "ota1_pm_deg = 53.18 deg"),
     "is not 'name = number'"),
    (lambda text: text + "ota1_pm_deg = 50\n", "ota1_pm_deg 2 times"),
    (lambda text: text.replace("gain_db = 94.2826\n", ""), "gain_db 1 times, expected 2"),
    (lambda text: text + "gain_db = 90\n", "gain_db 3 times, expected 2"),
    (lambda text: "ota_post: the run wrote no ota1_ac.txt\n", "is not 'name = number'"),
], ids=["nan", "unit", "twice", "one gain", "three gains", "post failed"])
def test_other_garbled_logs_fail(tmp_path, edit, message):
    ota_tree(tmp_path)
    path = tmp_path / "ota" / "tt" / "post.log"
    path.write_text(edit(path.read_text()))
    with pytest.raises(ota_report.ReportError, match=message):
        ota_report.ota_corner(tmp_path / "ota" / "tt")


# ---- Samples ---------------------------------------------------------------


def test_every_sample_is_read(tmp_path):
    values = {sample: 60 + sample / 4 for sample in range(1, SAMPLES + 1)}
    found = ota_report.psrr_samples(psrr_tree(tmp_path, values), SAMPLES)
    assert sorted(found) == list(range(1, SAMPLES + 1))
    assert found[17]["psrr_db"] == 64.25
    assert found[3] == {"psrr_db": 60.75, "vout_dc_mv": -2.06142, "vicm_v": 0.249418,
                        "tail_ua": 81.5671}


def test_missing_sample_fails(tmp_path):
    psrr_tree(tmp_path)
    shutil.rmtree(tmp_path / "psrr" / "tt_sample_17")
    with pytest.raises(ota_report.ReportError, match=r"39 samples, expected 40; missing \[17\]"):
        ota_report.psrr_samples(tmp_path, SAMPLES)


def test_sample_past_the_count_fails(tmp_path):
    psrr_tree(tmp_path, count=SAMPLES + 1)
    with pytest.raises(ota_report.ReportError, match=r"not expected \[41\]"):
        ota_report.psrr_samples(tmp_path, SAMPLES)


def test_folder_that_is_no_sample_fails(tmp_path):
    psrr_tree(tmp_path)
    (tmp_path / "psrr" / "ff_hot").mkdir()
    with pytest.raises(ota_report.ReportError, match="is not a sample at tt"):
        ota_report.psrr_samples(tmp_path, SAMPLES)


def test_no_runs_of_psrr_fail(tmp_path):
    with pytest.raises(ota_report.ReportError, match="no runs of psrr"):
        ota_report.psrr_samples(tmp_path, SAMPLES)


def test_failed_run_fails(tmp_path):
    psrr_tree(tmp_path)
    (tmp_path / "psrr" / "tt_sample_8" / "post.log").write_text(case("psrr_failed.txt"))
    with pytest.raises(ota_report.ReportError, match="tt_sample_8/post.log line 1 .*failed run"):
        ota_report.psrr_samples(tmp_path, SAMPLES)


def test_sample_short_of_a_figure_fails(tmp_path):
    psrr_tree(tmp_path)
    path = tmp_path / "psrr" / "tt_sample_40" / "post.log"
    path.write_text(path.read_text().replace("tail_ua = 81.5671\n", ""))
    with pytest.raises(ota_report.ReportError, match="tail_ua 0 times"):
        ota_report.psrr_samples(tmp_path, SAMPLES)


def test_garbled_sample_fails(tmp_path):
    psrr_tree(tmp_path)
    path = tmp_path / "psrr" / "tt_sample_2" / "post.log"
    path.write_text(path.read_text().replace("vicm_v = 0.249418", "vicm_v = 0.24.9418"))
    with pytest.raises(ota_report.ReportError, match="vicm_v: '0.24.9418' is not a number"):
        ota_report.psrr_samples(tmp_path, SAMPLES)


def op_files(root, values: dict):
    for sample, vcmi in values.items():
        folder = root / "psrr" / f"tt_sample_{sample}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "psrr_op.txt").write_text(f"outp = 9.0e-01\nvcmi = {vcmi}\n")


def test_vcmi_is_read_from_the_samples(tmp_path):
    op_files(tmp_path, {1: "2.500000e-01", 2: "2.500000e-01"})
    assert ota_report.vcmi_v(tmp_path, [1, 2]) == 0.25


def test_unequal_vcmi_fails(tmp_path):
    op_files(tmp_path, {1: "2.500000e-01", 2: "2.600000e-01"})
    with pytest.raises(ota_report.ReportError, match="2 values of VCMI"):
        ota_report.vcmi_v(tmp_path, [1, 2])


# ---- Least, median and greatest --------------------------------------------


@pytest.mark.parametrize("values", [
    {1: 62.4, 2: 75.1, 3: 103.6, 4: 70.2},
    {1: 103.6, 2: 70.2, 3: 62.4, 4: 75.1},
], ids=["rising first", "falling first"])
def test_spread_picks_the_ends_and_the_median(values):
    found = ota_report.spread(values)
    assert (found.least, found.greatest) == (62.4, 103.6)
    assert values[found.least_at] == 62.4 and values[found.greatest_at] == 103.6
    assert found.least_at != found.greatest_at
    assert found.median == pytest.approx((70.2 + 75.1) / 2)


@pytest.mark.parametrize("values, least_at, greatest_at", [
    ({5: -6.1, 6: 0.2, 7: 7.4}, 5, 7),
    ({5: 7.4, 6: 0.2, 7: -6.1}, 7, 5),
], ids=["negative first", "negative last"])
def test_spread_of_signed_values(values, least_at, greatest_at):
    found = ota_report.spread(values)
    assert (found.least_at, found.greatest_at, found.median) == (least_at, greatest_at, 0.2)


def test_spread_of_nothing_fails():
    with pytest.raises(ota_report.ReportError, match="no value"):
        ota_report.spread({})


@pytest.mark.parametrize("first, second, expected", [
    ((91.2, 91.4), (92.0, 91.3), (91.2, "ota1", "tt")),
    ((91.4, 91.2), (91.3, 92.0), (91.2, "ota2", "tt")),
    ((92.0, 91.3), (91.2, 91.4), (91.2, "ota1", "ff_hot")),
    ((91.3, 92.0), (91.4, 91.2), (91.2, "ota2", "ff_hot")),
])
def test_least_gain_picks_the_ota_and_the_corner(first, second, expected):
    open_loop = {"tt": {"ota1": {"gain_db": first[0]}, "ota2": {"gain_db": first[1]}},
                 "ff_hot": {"ota1": {"gain_db": second[0]}, "ota2": {"gain_db": second[1]}}}
    assert ota_report.least_gain(open_loop) == expected


# ---- What signoff printed --------------------------------------------------


def test_runs_folder_and_rows_from_signoff_sim():
    stdout = case("sim_ota.out")
    assert ota_report.runs_folder(stdout) == ROOT / "build/signoff/stage1.sim.ota/spec"
    assert ota_report.signoff_worst(stdout, "ota_gain") == 91.4122
    assert ota_report.signoff_worst(stdout, "ota_gain_stretch") == 91.4122
    assert ota_report.signoff_worst(case("sim_psrr.out"), "psrr") == 62.3976


def test_runs_on_the_schematics_fail():
    stdout = case("sim_ota.out").replace("Extracted netlists", "Schematics")
    with pytest.raises(ota_report.ReportError, match="not run on the extracted"):
        ota_report.runs_folder(stdout)


def test_stdout_without_a_folder_fails():
    stdout = re.sub(r"runs in \S+", "", case("sim_ota.out"))
    with pytest.raises(ota_report.ReportError, match="0 folders"):
        ota_report.runs_folder(stdout)


def test_row_not_printed_fails():
    with pytest.raises(ota_report.ReportError, match="row psrr 0 times"):
        ota_report.signoff_worst(case("sim_ota.out"), "psrr")


def test_logs_that_disagree_with_signoff_fail():
    ota_report.agree(91.4122, 91.4122, "row ota_gain")
    ota_report.agree(91.41224, 91.4122, "row ota_gain")
    with pytest.raises(ota_report.ReportError, match="the logs give 91.4022"):
        ota_report.agree(91.4022, 91.4122, "row ota_gain")


def test_values_on_the_extracted_netlists_pass(tmp_path):
    shutil.copy(CASES / "ota_report_values.csv", tmp_path / "values.csv")
    ota_report.netlist_kinds(tmp_path)


@pytest.mark.parametrize("content, message", [
    (None, "no .*values.csv"),
    ("row,where,value,unit,netlist\n", "holds no value"),
    (case("values_mixed.csv"), "layout, schematic netlists"),
    ("row,where,value\nota_gain,tt,94.5\n", "None netlists"),
], ids=["missing", "empty", "schematic", "no netlist column"])
def test_values_off_the_extracted_netlists_fail(tmp_path, content, message):
    if content is not None:
        (tmp_path / "values.csv").write_text(content)
    with pytest.raises(ota_report.ReportError, match=message):
        ota_report.netlist_kinds(tmp_path)


def netlists(tmp_path, ota2: str):
    runs = tmp_path / "sim" / "spec"
    (tmp_path / "sim" / "netlists").mkdir(parents=True)
    (tmp_path / "extracted").mkdir()
    for cell, text in (("ota1", ".subckt ota1 A\n.ends\n"), ("ota2", ota2)):
        (tmp_path / "sim" / "netlists" / f"{cell}.spice").write_text(text)
    for cell in ("ota1", "ota2"):
        (tmp_path / "extracted" / f"{cell}.spice").write_text(f".subckt {cell} A\n.ends\n")
    return runs, tmp_path / "extracted"


def test_equal_netlists_pass(tmp_path):
    runs, extracted = netlists(tmp_path, ".subckt ota2 A\n.ends\n")
    ota_report.same_netlists(runs, ("ota1", "ota2"), extracted)


def test_netlist_changed_between_runs_fails(tmp_path):
    runs, extracted = netlists(tmp_path, ".subckt ota2 A B\n.ends\n")
    with pytest.raises(ota_report.ReportError, match="ota2.spice differs"):
        ota_report.same_netlists(runs, ("ota1", "ota2"), extracted)


def test_missing_netlist_fails(tmp_path):
    runs, extracted = netlists(tmp_path, ".subckt ota2 A\n.ends\n")
    (extracted / "ota1.spice").unlink()
    with pytest.raises(ota_report.ReportError, match="no netlist at .*extracted/ota1.spice"):
        ota_report.same_netlists(runs, ("ota1",), extracted)


# ---- ota_hot ---------------------------------------------------------------


def test_hot_corners_are_read(tmp_path):
    found = ota_report.hot_figures(hot_tree(tmp_path), case("hot_stdout.txt"), HOT)
    assert found["ff_hot"].factor == 0.795 and found["ss_hot"].factor == 0.765
    assert found["ff_hot"].half_mohm == 1.04657
    assert found["ff_hot"].uncorrected_half_mohm == 1.31639
    assert found["ff_hot"].gain_db == {"ota1": 91.1764, "ota2": 90.8673}
    assert found["ff_hot"].uncorrected_gain_db == {"ota1": 91.3093, "ota2": 91.0599}
    assert found["ss_hot"].gain_db["ota1"] == 92.6012


def test_hot_corner_without_a_log_fails(tmp_path):
    hot_tree(tmp_path)
    (tmp_path / "ss_hot" / "run.log").unlink()
    with pytest.raises(ota_report.ReportError, match="no log at .*ss_hot/run.log"):
        ota_report.hot_figures(tmp_path, case("hot_stdout.txt"), HOT)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("gain_ota2_hot_db = 90.8673\n", ""), "gain_ota2_hot_db 0 times"),
    (lambda text: text.replace("half_mohm = 1.31639", "half_mohm = 1.3l639"), "not a number"),
    (lambda text: text + "half_hot_mohm = 1.1\n", "half_hot_mohm 2 times"),
], ids=["short", "garbled", "twice"])
def test_garbled_hot_log_fails(tmp_path, edit, message):
    hot_tree(tmp_path)
    path = tmp_path / "ff_hot" / "run.log"
    path.write_text(edit(path.read_text()))
    with pytest.raises(ota_report.ReportError, match=message):
        ota_report.hot_figures(tmp_path, case("hot_stdout.txt"), HOT)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("ss_hot:")[0], r"for \['ff_hot'\]"),
    (lambda text: text + text.splitlines()[0] + "\n", "ff_hot twice"),
    (lambda text: text.replace("x0.7650", "x0.76.5"), "not a number"),
], ids=["corner missing", "corner twice", "garbled"])
def test_hot_stdout_without_each_body_factor_fails(tmp_path, edit, message):
    with pytest.raises(ota_report.ReportError, match=message):
        ota_report.hot_figures(hot_tree(tmp_path), edit(case("hot_stdout.txt")), HOT)


SHORTFALL = "ota_hot: ota2 at ff_hot: 69.99 dB under 70 dB\n"


@pytest.mark.parametrize("status, stderr, refused", [
    (0, "", False),
    (1, SHORTFALL, False),
    (1, "", True),
    (1, "ota_hot: ngspice failed at ff_hot: Error: unknown subckt\n", True),
    (1, SHORTFALL + "Traceback (most recent call last):\n", True),
], ids=["passed", "shortfall", "silent", "ngspice", "crash"])
def test_ota_hot_exit(status, stderr, refused):
    assert bool(ota_report.hot_refusal(status, stderr)) == refused


# ---- Limits ----------------------------------------------------------------


def test_limit_rows_of_the_specification():
    rows = ota_report.limit_rows()
    assert (rows["ota_gain"]["min"], rows["ota_gain_stretch"]["min"]) == (70, 80)
    assert rows["ota_gain_stretch"]["stretch"] is True
    assert (rows["psrr"]["min"], rows["psrr"]["samples"]) == (50, SAMPLES)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('name      = "ota_gain_stretch"', 'name = "other"'),
     "no row ota_gain_stretch"),
    (lambda text: text.replace('figure    = "psrr.psrr_db"', 'figure = "psrr.other_db"'),
     "no row psrr"),
    (lambda text: text.replace("samples   = 40\n", "", 1), "no count of samples"),
], ids=["no stretch row", "other figure", "no samples"])
def test_limits_without_a_row_fail(tmp_path, edit, message):
    text = ota_report.LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises(ota_report.ReportError, match=message):
        ota_report.limit_rows(path)


# ---- Tables and the document -----------------------------------------------


def test_table_columns_are_as_wide_as_their_widest_cell():
    lines = ota_report.table(["OTA", "gain (dB)"], [["ota1", "94.50"], ["ota2long", "9"]])
    assert lines == ["========  =========",
                     "OTA       gain (dB)",
                     "========  =========",
                     "ota1      94.50",
                     "ota2long  9",
                     "========  =========",
                     ""]


@pytest.mark.parametrize("rows, message", [
    ([["ota1"]], "1 cells under a header of 2"),
    ([["ota1", "1", "2"]], "3 cells under a header of 2"),
    ([["", "94.5"]], "empty first cell"),
], ids=["short row", "long row", "empty first cell"])
def test_table_refuses_rows_that_do_not_fit(rows, message):
    with pytest.raises(ota_report.ReportError, match=message):
        ota_report.table(["OTA", "gain (dB)"], rows)


def figures(least_gain_db: float):
    """Unequal figures for every table; ota2 at ff_hot has the least gain."""
    open_loop = {corner: {cell: {"gain_db": 95 - index - 2 * number / 10, "ugf_mhz": 130 + index,
                                 "pm_deg": 50 + index + number, "sat_margin_mv": 80.3 + index,
                                 "linear_range_v": 1.0 + index / 100}
                          for number, cell in enumerate(ota_report.CELLS)}
                 for index, corner in enumerate(CORNERS)}
    open_loop["ff_hot"]["ota2"]["gain_db"] = least_gain_db
    samples = {sample: {"psrr_db": 60 + (sample * 7) % 41, "vout_dc_mv": sample / 5 - 5,
                        "vicm_v": 0.24 + sample / 4000, "tail_ua": 78 + sample / 5}
               for sample in range(1, SAMPLES + 1)}
    hot = {corner: ota_report.HotCorner(0.795 - index * 0.03, 1.05 + index, 1.32 + index,
                                        {"ota1": 91.18 + index, "ota2": 90.87 + index},
                                        {"ota1": 91.31 + index, "ota2": 91.06 + index})
           for index, corner in enumerate(HOT)}
    return open_loop, samples, 0.25, hot, ota_report.limit_rows()


def tables(text: str) -> list:
    """(paragraph before, rows) of every table of the document."""
    blocks = text.split("\n\n")
    found = []
    for index, block in enumerate(blocks):
        if block.startswith("="):
            rows = [line.split() for line in block.splitlines() if not line.startswith("=")]
            found.append((blocks[index - 1], rows))
    return found


def test_document_says_it_is_generated_and_by_what():
    text = ota_report.document(*figures(90.5))
    assert text.splitlines()[0] == (".. Generated by python3 benches/ota_report.py "
                                    "(make ota-report); do not edit")
    assert re.findall(r"^(\d) .*\n-+$", text, re.M) == ["1", "2", "3"]


def test_document_holds_no_substitution_outside_literals():
    text = re.sub(r"``.+?``", "", " ".join(ota_report.document(*figures(90.5)).split()))
    assert not re.search(r"\|\S+\|", text)


def test_every_table_names_its_command():
    found = tables(ota_report.document(*figures(90.5)))
    assert len(found) == 5
    commands = ["``signoff sim signoff/stage1.toml ota``", "the same run",
                "``signoff sim --samples 40 signoff/stage1.toml psrr``",
                "``python3 benches/ota_hot.py --netlist", "the same runs of ota_hot"]
    for (paragraph, _), command in zip(found, commands):
        assert command in " ".join(paragraph.split())


def test_document_puts_each_figure_in_its_row():
    open_loop, samples, vcmi, hot, rows = figures(90.5)
    found = tables(ota_report.document(open_loop, samples, vcmi, hot, rows))
    corners = {(row[0], row[1]): row for row in found[0][1][1:]}
    assert corners[("ota2", "ss_cold")] == ["ota2", "ss_cold", "93.80", "131.0", "52.0",
                                            "81.3", "1.010"]
    assert corners[("ota1", "ff_hot")][2] == "91.00"
    assert corners[("ota2", "ff_hot")][2] == "90.50"
    spread = {row[0]: row for row in found[2][1][1:]}
    assert spread["psrr_db"][2:7] == ["61.00", "6", "80.50", "100.00", "35"]
    assert spread["vout_dc_mv"][2:7] == ["-4.80", "1", "-0.90", "3.00", "40"]
    assert spread["vicm_v"][-3:] == ["0.225", "to", "0.275"]
    assert spread["tail_ua"][-3:] == ["64", "to", "96"]
    assert found[3][1][1] == ["ff_hot", "0.7950", "1.0500", "1.3200"]
    assert found[4][1][-1] == ["ss_hot", "ota2", "91.87", "92.06"]


@pytest.mark.parametrize("least, ota_gain, stretch", [
    (70.0, "met", "not met (stretch)"),
    (69.99, "not met", "not met (stretch)"),
    (80.0, "met", "met (stretch)"),
    (79.99, "met", "not met (stretch)"),
])
def test_gain_rows_just_past_their_limits(least, ota_gain, stretch):
    found = tables(ota_report.document(*figures(least)))[1][1]
    rows = {row[0]: " ".join(row[7:]) for row in found[1:]}
    assert rows == {"ota_gain": ota_gain, "ota_gain_stretch": stretch}
    assert found[1][1:4] == [f"{least:.2f}", "ota2", "ff_hot"]
