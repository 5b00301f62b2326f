import filecmp
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_generated_lines_are_current(tmp_path):
    print("generate: the committed deck lines equal the generator's output")
    subprocess.run([sys.executable, str(ROOT / "benches" / "generate.py"), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "benches" / "generated").iterdir())
    assert made == committed
    for name in made:
        assert filecmp.cmp(tmp_path / name, ROOT / "benches" / "generated" / name, shallow=False), name
