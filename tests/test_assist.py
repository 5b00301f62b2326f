import subprocess
import sys
from pathlib import Path

import assist

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "assist.py"


def make_run(top, point, bench, name, **values):
    folder = top / point / "spec" / bench / name
    folder.mkdir(parents=True)
    if values:
        (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def sweep(top):
    """sf passes with the assist down to 0.8 V and without it down to 0.9 V; one ss run left no figures."""
    for vdd, window in ((1.0, "1.6n"), (0.9, "1.6n"), (0.8, "2.4n")):
        for sample in (1, 2):
            plain = int(vdd < 0.9 and sample == 2)
            make_run(top, str(vdd), "write", f"sf_vdd_{vdd}_window_{window}_sample_{sample}",
                     write_fail=0, write_fail_noassist=plain, undershoot_mv=-150 + 10 * sample, undershoot_noassist_mv=2 * sample)
    make_run(top, "1.0", "write", "ss_vdd_1.0_window_1.6n_sample_1", write_fail=0, write_fail_noassist=0, undershoot_mv=-160, undershoot_noassist_mv=1)
    make_run(top, "0.9", "write", "ss_vdd_0.9_window_1.6n_sample_1")
    for sample, trip in ((1, 230.0), (2, 210.0)):
        make_run(top, "trip", "snm", f"sf_vdd_1.0_sample_{sample}", write_trip_mv=trip)


def test_vmin_per_mode(tmp_path):
    print("assist: the lowest supply at which every sample writes, with and without the assist")
    sweep(tmp_path)
    writes = assist.runs(tmp_path, "write")
    assert assist.vmin(writes, "sf", "write_fail") == 0.8
    assert assist.vmin(writes, "sf", "write_fail_noassist") == 0.9


def test_run_without_figures_fails(tmp_path):
    print("assist: a run that printed nothing counts as a failed write")
    sweep(tmp_path)
    writes = assist.runs(tmp_path, "write")
    assert assist.failures(writes["ss", 0.9], "write_fail") == 1
    assert assist.vmin(writes, "ss", "write_fail") == 1.0


def test_script_margin(tmp_path):
    print("assist: the margin takes the lowest trip and the shallowest bit line")
    sweep(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "sf: write margin at 1.0 V, lowest write trip 210.0 mV less the shallowest bit line: 340.0 mV with the assist (-130.0 mV), 206.0 mV without (4.0 mV)" in result.stdout
    assert "ss: write margin at 1.0 V not measured" in result.stdout


def test_empty_folder_fails(tmp_path):
    print("assist: a folder without write runs fails")
    assert subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True).returncode != 0
