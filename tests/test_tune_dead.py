import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_dead_tail_reads_zero_at_every_code(tmp_path):
    copy = tmp_path / "project"
    copy.mkdir()
    for item in ("ip", "benches", "signoff", "tests", "Makefile"):
        source = ROOT / item
        if source.is_dir():
            shutil.copytree(source, copy / item)
        else:
            shutil.copy(source, copy / item)
    patch = ROOT / "tests" / "cases" / "tail_off.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    subprocess.run(["make", "-B", "netlists"], cwd=copy, check=True, capture_output=True)

    # the patch is on the core's schematic alone, so the schematic is simulated whatever its layout
    # the dead tail misses band and band_centre, so sim exits non-zero; the log decides
    subprocess.run(["signoff", "sim", "signoff/lo.toml", "tune", "--corner", "tt", "--samples", "0", "--schematic"],
                   cwd=copy, capture_output=True, timeout=1200)
    log = (copy / "build/signoff/lo.sim.tune/spec/tune/tt/run.log").read_text()

    figures = dict(re.findall(r"^(f\d_ghz|codes_in_band) = (\S+)$", log, re.MULTILINE))
    assert sorted(figures) == sorted([f"f{code}_ghz" for code in range(8)] + ["codes_in_band"])
    assert all(float(value) == 0 for value in figures.values())
