import pytest

from scripts import cost

DECK_TAIL = """Total analysis time (seconds) = {first}
Total elapsed time (seconds) = 999.0
v1_peak_v = 0.2
Total analysis time (seconds) = {second}
Total elapsed time (seconds) = 999.0
"""


def write_run(folder, text, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


@pytest.fixture
def signoff_run(tmp_path):
    root = tmp_path / "yermod"
    write_run(root / "spec" / "vg_swing" / "tt_sample_1", DECK_TAIL.format(first=120.0, second=0))
    write_run(root / "spec" / "vg_swing" / "tt_sample_2", DECK_TAIL.format(first=60.5, second=33.0))
    write_run(root / "spec" / "tone" / "tt", "sndr_db = 74.2\ncpu_s = 600.0\n", "command.log")
    write_run(root / "faults" / "rz_half_length" / "run" / "spec" / "loop_int2" / "ss_cold",
              DECK_TAIL.format(first=2.0, second=0.5))
    (root / "faults" / "input_pair_gates_crossed").mkdir(parents=True)
    (root / "spec" / "table.md").write_text("| Row |\n")
    return root


def test_deck_adds_each_analysis_and_ignores_elapsed(tmp_path):
    write_run(tmp_path / "run", DECK_TAIL.format(first=10.25, second=4.75))
    assert cost.run_seconds(tmp_path / "run" / "run.log") == pytest.approx(15.0)


def test_command_bench_figure_wins_over_its_own_decks(tmp_path):
    text = DECK_TAIL.format(first=1.0, second=1.0) + "cpu_s = 42.5\n"
    write_run(tmp_path / "run", text)
    assert cost.run_seconds(tmp_path / "run" / "run.log") == 42.5


@pytest.mark.parametrize("text", ["v1_peak_v = 0.2\n", "",
                                  "Total analysis time (seconds) = fast\n",
                                  "Total analysis time (seconds) = nan\n",
                                  "cpu_s = -3\n", "cpu_s = 1\ncpu_s = 2\n"])
def test_unreadable_time_fails(tmp_path, text):
    write_run(tmp_path / "run", text)
    with pytest.raises(cost.CostError):
        cost.run_seconds(tmp_path / "run" / "run.log")


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "supply" / "tt").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="0 of the logs"):
        cost.listing([tmp_path])


def test_run_with_both_logs_fails(tmp_path):
    write_run(tmp_path / "spec" / "supply" / "tt", DECK_TAIL.format(first=1.0, second=0))
    (tmp_path / "spec" / "supply" / "tt" / "command.log").write_text("cpu_s = 3\n")
    with pytest.raises(cost.CostError, match="2 of the logs"):
        cost.listing([tmp_path])


def test_listing_holds_every_run_with_faults(signoff_run):
    rows = cost.listing([signoff_run])
    assert [(stage, bench, run) for _, stage, bench, run, _ in rows] == [
        ("spec", "tone", "tt"), ("spec", "vg_swing", "tt_sample_1"), ("spec", "vg_swing", "tt_sample_2"),
        ("fault rz_half_length", "loop_int2", "ss_cold")]
    assert [row[4] for row in rows] == pytest.approx([600.0, 120.0, 93.5, 2.5])
    assert {row[0] for row in rows} == {"yermod"}


def test_groups_and_total(signoff_run):
    rows = cost.listing([signoff_run])
    totals = cost.groups(rows)
    assert totals[("yermod", "spec", "vg_swing")] == [pytest.approx(213.5), 2]
    text = cost.report(rows)
    assert text.splitlines()[-1] == "total: 13.6 CPU-minutes in 4 runs"
    group_lines = [line for line in text.splitlines() if "CPU-minutes |" not in line
                   and line.count("|") == 6 and "tt_sample" not in line]
    assert "| yermod | spec | tone | 1 | 10.0 |" in group_lines
    assert text.index("| yermod | spec | tone | 1 |") < text.index("| yermod | spec | vg_swing | 2 |")


def test_folder_without_a_spec_check_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no spec check"):
        cost.listing([tmp_path])


def test_main_fails_on_a_garbled_run(signoff_run, capsys):
    (signoff_run / "spec" / "tone" / "tt" / "command.log").write_text("sndr_db = 74.2\n")
    assert cost.main([str(signoff_run)]) == 1
    assert "no CPU time printed" in capsys.readouterr().err
