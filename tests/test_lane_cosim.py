import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "casel_pkg.sv"
BENCH = ROOT / "tb" / "lane_cosim_tb.sv"


def sources():
    return [PACKAGE, *sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != PACKAGE)]


def require_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the lane co-simulation bench")


def test_lane_cosim_sends_prbs7_from_the_first_load_edge(tmp_path):
    require_icarus()
    image = tmp_path / "lane_cosim_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "lane_cosim_tb", "-o", str(image), *map(str, sources()), str(BENCH)],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)

    lines = result.stdout.splitlines()
    assert "errors 0" in lines, result.stdout
    assert "PASS" in lines, result.stdout
    checked = [int(line.split()[1]) for line in lines if line.startswith("bits_checked")]
    assert checked and checked[0] >= 600, result.stdout


def test_build_vvp_gives_the_lane_top(tmp_path):
    require_icarus()
    image = tmp_path / "lane.vvp"
    subprocess.run(["sh", str(ROOT / "tools" / "build_vvp.sh"), str(image)], check=True)
    text = image.read_text(errors="replace")
    assert '"casel_lane_cosim"' in text, "the image's root module is not casel_lane_cosim"
    assert "word50_upper" in text and "word50_lower" in text
