# Tests of the spread bench's netlist scaling (the transient runs themselves are outside CI)

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("spread_bench", ROOT / "benches" / "spread.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


NETLIST = """* two spiral instances and a line that only names lind
XL1 DRAIN b1 VSS inductor w=13e-6 s=2.1e-6 d=211.74e-6 nr_r=3 lind=3.814000e-09 rsh2=rsh_tm2
XL2 DRAIN tank VSS inductor w=9.5e-6 s=2.1e-6 d=234.56e-6 nr_r=3
+ lind=4.462000e-09
* lind=1e-9 in a comment stays
R1 a b 1k
"""


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_every_spiral_line_is_scaled(scale):
    bench = load_bench()
    text, count = bench.scaled(NETLIST, scale)
    print(text)
    assert count == 2
    assert f"lind={3.814e-9 * scale:.6e}" in text
    assert "* lind=1e-9 in a comment stays" in text and "R1 a b 1k" in text


def test_a_continued_line_is_not_missed():
    # A lind on a continuation line belongs to the instance above it, so it must move too
    bench = load_bench()
    text, _ = bench.scaled(NETLIST, 0.95)
    assert f"lind={4.462e-9 * 0.95:.6e}" in text, text


def test_netlist_without_lind_fails(tmp_path):
    netlist = tmp_path / "plain.spice"
    netlist.write_text("* no spiral\nR1 a b 1k\n")
    result = subprocess.run([sys.executable, "benches/spread.py", "--netlist", str(netlist), "--out",
                             str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0 and "holds no lind" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "benches/spread.py", "--netlist", str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "is missing" in result.stderr


def test_unknown_corner_fails(tmp_path):
    netlist = tmp_path / "one.spice"
    netlist.write_text(NETLIST)
    result = subprocess.run([sys.executable, "benches/spread.py", "--netlist", str(netlist), "--corners", "nokit_cold",
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "no locked corner named nokit_cold" in result.stderr


def test_the_generators_quoted_form_is_scaled():
    bench = load_bench()
    text, count = bench.scaled("xl1\n+ DRAIN b1 VSS\n+ inductor\n+ w='13u' s='2.1u' d='211.74u' nr_r='3' "
                               "lind='3.813503E-9'\n", 1.05)
    print(text)
    assert count == 1 and f"lind='{3.813503e-9 * 1.05:.6e}'" in text
