# ---------------------------------------------------------------------------
# test_stats.py: mismatch statistics and their parsing
# ---------------------------------------------------------------------------
import math
import sys

import pytest

from vibra_tiles import stats
from vibra_tiles.stats import StatsError


def _log(*values, figure="offset_mv"):
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "No. of Data Rows : 1"]
    lines += [f"{figure} = {value}" for value in values]
    return "\n".join(lines + ["Note: Simulation executed from .control section"]) + "\n"


def _runs(folder, bench, texts):
    for number, text in enumerate(texts, 1):
        run = folder / "spec" / bench / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    (folder / "spec" / bench / "tt").mkdir(parents=True)
    (folder / "spec" / bench / "tt" / "run.log").write_text(_log("9.9e+01"))


# ---------------------------------------------------------------------------
# statistics
# ---------------------------------------------------------------------------
def test_mean_and_sigma_by_hand():
    summary = stats.summarize([1.0, 2.0, 3.0, 4.0], 4)
    assert summary.count == 4
    assert summary.mean == pytest.approx(2.5)
    assert summary.sigma == pytest.approx(math.sqrt(5 / 3))


def test_three_sigma_about_the_mean():
    summary = stats.summarize([1.0, 2.0, 3.0, 4.0], 4)
    assert summary.three_sigma == pytest.approx(3 * math.sqrt(5 / 3))
    assert summary.low == pytest.approx(2.5 - 3 * math.sqrt(5 / 3))
    assert summary.high == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


def test_unequal_values_in_both_orders():
    values = [5.25, -1.0, 2.5, 0.125]
    forward = stats.summarize(values, 4)
    backward = stats.summarize(values[::-1], 4)
    assert forward == backward
    assert forward.mean == pytest.approx(1.71875)


def test_sample_count_just_past_either_side():
    with pytest.raises(StatsError, match="3 values parsed where 4 samples"):
        stats.summarize([1.0, 2.0, 3.0], 4)
    with pytest.raises(StatsError, match="5 values parsed where 4 samples"):
        stats.summarize([1.0, 2.0, 3.0, 4.0, 5.0], 4)


def test_no_value_and_single_value_fail():
    with pytest.raises(StatsError, match="no value"):
        stats.summarize([], 40)
    with pytest.raises(StatsError, match="at least 2"):
        stats.summarize([1.0], 1)


# ---------------------------------------------------------------------------
# parsing
# ---------------------------------------------------------------------------
def test_values_parsed_in_order():
    text = _log("1.3353033683e+00", "-2.5e-01") + "ratio_err_pct = 7.0\n"
    assert stats.parse_values(text, "offset_mv") == [1.3353033683, -0.25]
    assert stats.parse_values(text, "ratio_err_pct") == [7.0]
    assert stats.parse_values(text, "offset") == []


@pytest.mark.parametrize("value", ["1.2.3", "", "nan", "inf", "1.0 mV", "none"])
def test_garbled_value_line_fails(value):
    with pytest.raises(StatsError, match="line 3"):
        stats.parse_values(_log(value), "offset_mv")


def test_collect_reads_only_the_samples(tmp_path):
    _runs(tmp_path, "pair_mc", [_log("1.0"), _log("-3.0"), _log("2.0")])
    assert stats.collect(tmp_path, "pair_mc", "offset_mv", 3) == [1.0, -3.0, 2.0]


def test_missing_runs_or_values_fail(tmp_path):
    with pytest.raises(StatsError, match="no runs of pair_mc"):
        stats.collect(tmp_path, "pair_mc", "offset_mv", 2)

    _runs(tmp_path / "one", "pair_mc", [_log("1.0"), _log()])
    with pytest.raises(StatsError, match="0 times"):
        stats.collect(tmp_path / "one", "pair_mc", "offset_mv", 2)

    _runs(tmp_path / "two", "pair_mc", [_log("1.0", "2.0")])
    with pytest.raises(StatsError, match="2 times"):
        stats.collect(tmp_path / "two", "pair_mc", "offset_mv", 1)


def test_no_sample_folders_fail(tmp_path):
    # signoff ran the corners but wrote no CORNER_sample_N folder
    _runs(tmp_path, "pair_mc", [])
    with pytest.raises(StatsError, match="no per-sample folders"):
        stats.collect(tmp_path, "pair_mc", "offset_mv", 2)


@pytest.mark.parametrize("count, asked", [(2, 3), (4, 3)])
def test_sample_folders_just_past_the_count_fail(tmp_path, count, asked):
    _runs(tmp_path, "pair_mc", [_log("1.0")] * count)
    with pytest.raises(StatsError, match=f"where 1 to {asked} were asked"):
        stats.collect(tmp_path, "pair_mc", "offset_mv", asked)


# ---------------------------------------------------------------------------
# signoff and the report
# ---------------------------------------------------------------------------
def test_signoff_missing_or_failing(tmp_path):
    with pytest.raises(StatsError, match="could not be started"):
        stats.run_signoff("pair_mc", 5, tmp_path, signoff=str(tmp_path / "signoff"))
    with pytest.raises(StatsError, match="exited with 1"):
        stats.run_signoff("pair_mc", 5, tmp_path, signoff="false")


def _stand_in(tmp_path, values, status, row):
    """A signoff stand-in that writes one log a sample, prints its row and exits with status."""
    script = tmp_path / "signoff"
    script.write_text(
        f"#!{sys.executable}\n"
        "import pathlib, sys\n"
        "out = pathlib.Path(sys.argv[sys.argv.index('--out') + 1]) / 'spec' / sys.argv[3]\n"
        f"for number, value in enumerate({values!r}, 1):\n"
        "    (out / f'tt_sample_{number}').mkdir(parents=True)\n"
        "    (out / f'tt_sample_{number}' / 'run.log').write_text(f'offset_mv = {value}\\n')\n"
        f"print({row!r})\n"
        f"sys.exit({status})\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("status, row", [
    (0, "row pair_offset, met: 3.0 mV (at least -7.5, at most 7.5)"),
    (1, "row pair_offset, missed: 9.0 mV (at least -7.5, at most 7.5)"),
])
def test_report_written_whether_the_row_is_met_or_missed(tmp_path, capsys, status, row):
    out = tmp_path / "mc500.rst"
    signoff = _stand_in(tmp_path, [1.0, -2.0, 3.0], status, row)
    code = stats.main(["pair_mc", "offset_mv", "--samples", "3", "--out", str(out),
                       "--runs", str(tmp_path / "runs"), "--signoff", signoff])
    assert code == status
    text = out.read_text()
    assert f"- {row}" in text
    assert "   * - 3\n     - 0.6667" in text
    if status:
        assert "signoff exited with 1; the report holds its rows" in capsys.readouterr().err


def test_main_fails_without_signoff(tmp_path, capsys):
    out = tmp_path / "mc500.rst"
    status = stats.main(["pair_mc", "offset_mv", "--samples", "5", "--out", str(out),
                         "--runs", str(tmp_path), "--signoff", str(tmp_path / "signoff")])
    assert status == 1
    assert "could not be started" in capsys.readouterr().err
    assert not out.exists()


def test_report_rewrites_one_bench_and_keeps_the_other(tmp_path):
    out = tmp_path / "mc500.rst"
    first = stats.summarize([1.0, 2.0, 3.0], 3)
    second = stats.summarize([0.5, -0.5], 2)
    commands = ("python -m vibra_tiles.stats ...", "signoff sim ...")
    stats.write_report(out, "pair_mc", "offset_mv", first, commands)
    stats.write_report(out, "mirror_mc", "ratio_err_pct", second, commands)
    stats.write_report(out, "pair_mc", "offset_mv", second, commands)

    text = out.read_text()
    assert text.startswith(".. Generated by python -m vibra_tiles.stats")
    assert text.count(".. bench: pair_mc") == 1
    assert text.index("1 mirror_mc") < text.index("2 pair_mc")
    assert text.count(".. bench: mirror_mc") == 1
    assert "   * - 2\n     - 0\n     - 0.7071" in text.split(".. bench: pair_mc")[1]
    assert "ratio_err_pct" in text


def test_report_leaves_a_foreign_file_alone(tmp_path):
    out = tmp_path / "mc500.rst"
    out.write_text("Hand-written notes\n")
    with pytest.raises(StatsError, match="left alone"):
        stats.write_report(out, "pair_mc", "offset_mv", stats.summarize([1.0, 2.0], 2), ("a", "b"))
    assert out.read_text() == "Hand-written notes\n"
