import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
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


# NET NAMES
# ngspice and netgen fold case, so an inner net spelled like a port in other case is that port.

def nodes(line):
    words = line.split()
    if words[0][0] in "rc":
        return words[1:3]
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1]


def folded_nets(text):
    """(subcircuit, net) for every net of a subcircuit's body that equals one of its ports only
    with case folded."""
    found, ports = [], None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            ports = None
        elif words[0].startswith((".", "+")):
            raise ValueError(f"unread line: {line}")
        elif ports is not None:
            for net in nodes(line):
                if net not in ports and net.lower() in {port.lower() for port in ports}:
                    found.append((name, net))
    if ports is not None:
        raise ValueError("a subcircuit has no .ends")
    return found


def test_folded_net_is_found():
    assert folded_nets((CASES / "net_folds_onto_port.spice").read_text()) == [("case_buffered", "strobe")]


def test_net_apart_from_its_port_passes():
    assert folded_nets((CASES / "net_apart_from_port.spice").read_text()) == []


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        folded_nets((CASES / "net_apart_from_port.spice").read_text().replace(".ends case_buffered", ""))


@pytest.mark.parametrize("path", sorted((ROOT / "circuits").glob("*.spice")), ids=lambda path: path.name)
def test_no_inner_net_folds_onto_a_port(path):
    assert folded_nets(path.read_text()) == []
