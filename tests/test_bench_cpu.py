import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_cpu  # noqa: E402


def write_run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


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
