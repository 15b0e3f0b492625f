"""Known answers of the benches themselves"""

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bench_figure(bench, figure, corner="tt"):
    print(f"running {bench} at {corner}")
    result = subprocess.run(["signoff", "sim", "signoff/savir.toml", bench, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    match = re.search(rf"^{bench} {corner}: .*?{figure}=([-\d.eE+]+)", result.stdout, re.M)
    assert match, f"{bench} printed no {figure}:\n{result.stdout}\n{result.stderr}"
    return float(match.group(1))


def test_stability_probe_gives_the_loop_gain_of_k8():
    # a positive-feedback loop gain of 1/(1 + ln K) at low frequency, K = 8
    expected = 20 * math.log10(1 / (1 + math.log(8)))
    assert bench_figure("stability", "loop_gain_db") == pytest.approx(expected, abs=1.0)
