import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "circuits"))
import gen_netlists  # noqa: E402


def instances(lines, prefix):
    return [line for line in lines if line.split(" ")[0].startswith(prefix)]


def multiplier(line):
    match = re.search(r" m=(\d+)", line)
    return int(match.group(1)) if match else 1


# BENCH COLUMNS
# Every bench column must still hold sixteen bits, with each kind of link on as many bits as
# the whole column gives it.

@pytest.mark.parametrize("links", [
    [None if not gen_netlists.PATTERN >> k & 1 else "{rblown}" for k in range(16)],
    ["{rblown}"] + ["1Meg"] * 15,
    ["{rblown}"] + [None] * 15,
])
def test_bench_column_keeps_sixteen_bits(links):
    lines = gen_netlists.bench_column("column", "test", links)
    kept = instances(lines, "xbit")
    folded = instances(lines, "xfsink")
    assert len(kept) == gen_netlists.KEPT
    assert len(kept) + sum(multiplier(line) for line in folded) == 16
    for device in ("xfcas", "xfsel"):
        assert sum(multiplier(line) for line in instances(lines, device)) == (16 - gen_netlists.KEPT) * (2 if device == "xfcas" else 1)
    intact = sum(multiplier(line) for line in instances(lines, "xflink"))
    assert intact == links[gen_netlists.KEPT:].count(None)


def test_blown_links_fold_in_parallel():
    lines = gen_netlists.bench_column("column", "test", ["{rblown}"] + ["1Meg"] * 15)
    (link,) = instances(lines, "rflink")
    assert float(link.split()[3]) == pytest.approx(1e6 / 14, rel=1e-5)
    pattern = [None if not gen_netlists.PATTERN >> k & 1 else "{rblown}" for k in range(16)]
    (link,) = instances(gen_netlists.bench_column("column", "test", pattern), "rflink")
    assert link.split()[3] == "{rblown/7}"


def test_unlike_links_keep_their_own_drains():
    pattern = [None if not gen_netlists.PATTERN >> k & 1 else "{rblown}" for k in range(16)]
    lines = gen_netlists.bench_column("column", "test", pattern)
    drains = {line.split()[2] for line in instances(lines, "xflink") + instances(lines, "rflink")}
    assert len(drains) == 2


def test_reference_column_folds_every_dummy_bit():
    lines = gen_netlists.bench_reference_column()
    assert sum(multiplier(line) for line in instances(lines, "xfsink")) == gen_netlists.REFERENCE_BITS
    assert sum(multiplier(line) for line in instances(lines, "xflink")) == gen_netlists.REFERENCE_BITS


def test_a_folded_device_keeps_one_copy_geometry():
    line = gen_netlists.device("xa", "d", "g", "s", "sg13_hv_nmos", 10, 0.45, 14)
    assert " w=10u " in line and " as=3.4p " in line and " ps=20.68u " in line and line.endswith(" m=14")
