import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_cpu  # noqa: E402


def write_run(folder, name, text, deck=True):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    if deck:
        (run / "run.sp").write_text("deck\n")


def test_reads_the_last_report(tmp_path):
    write_run(tmp_path, "spec/march/tt", "Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 600\n")
    assert bench_cpu.table(tmp_path) == [("spec/march/tt", 600.0)]


def test_runs_in_order_and_unreported(tmp_path):
    write_run(tmp_path, "spec/wake/tt", "Total analysis time (seconds) = 30\n")
    write_run(tmp_path, "spec/access/tt", "no time here\n")
    assert bench_cpu.table(tmp_path) == [("spec/access/tt", None), ("spec/wake/tt", 30.0)]


def test_missing_folder_fails(tmp_path):
    assert bench_cpu.main([str(tmp_path / "absent")]) == 1


def test_empty_folder_fails(tmp_path):
    assert bench_cpu.main([str(tmp_path)]) == 1


def test_command_runs_left_out(tmp_path):
    write_run(tmp_path, "spec/sequencer_sim/tt", "sequencer_sim failures = 0\n", deck=False)
    write_run(tmp_path, "spec/march/tt", "Total analysis time (seconds) = 90\n")
    assert bench_cpu.table(tmp_path) == [("spec/march/tt", 90.0)]


def test_total_of_known_runs(tmp_path, capsys):
    write_run(tmp_path, "spec/march/tt", "Total analysis time (seconds) = 120\n")
    write_run(tmp_path, "spec/wake/tt", "Total analysis time (seconds) = 60\n")
    assert bench_cpu.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].split()[-2] == "3.00"


def test_unreported_run_fails(tmp_path):
    write_run(tmp_path, "spec/march/tt", "Total analysis time (seconds) = 120\n")
    write_run(tmp_path, "spec/hold/tt", "no time here\n")
    assert bench_cpu.main([str(tmp_path)]) == 1


def test_folders_add_up(tmp_path, capsys):
    write_run(tmp_path / "liven_bank", "spec/march/tt", "Total analysis time (seconds) = 120\n")
    write_run(tmp_path / "column", "spec/column_read/tt", "Total analysis time (seconds) = 30\n")
    assert bench_cpu.main([str(tmp_path / "liven_bank"), str(tmp_path / "column")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split()[0] == "liven_bank/spec/march/tt" and out[2].split()[0] == "column/spec/column_read/tt"
    assert out[-1].split()[-2] == "2.50"


def test_one_missing_folder_fails(tmp_path):
    write_run(tmp_path / "liven_bank", "spec/march/tt", "Total analysis time (seconds) = 120\n")
    assert bench_cpu.main([str(tmp_path / "liven_bank"), str(tmp_path / "column")]) == 1


def test_decks_of_a_command_bench_count(tmp_path):
    run = tmp_path / "spec/model/tt"
    run.mkdir(parents=True)
    for name, seconds in (("path", 8.5), ("access", 13.5)):
        (run / f"{name}.sp").write_text("deck\n")
        (run / f"{name}.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    (run / "command.log").write_text("access_error_pct = 3.2\n")
    assert bench_cpu.table(tmp_path) == [("spec/model/tt/access", 13.5), ("spec/model/tt/path", 8.5)]
