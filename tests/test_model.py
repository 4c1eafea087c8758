import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import model  # noqa: E402

# Defaults of model/dulfuse_model.sv, the typical corner's
TYPICAL = {
    "R_B": 4977.34, "K_FUSE": 0.999193, "K_REF": 0.999202, "R_REF": 995.467,
    "R_ON_SEL": 75.7005, "R_ON_REP": 75.663, "V_OS": 0.569679e-3, "VREF": 0.25,
}


def trip_from_equations(p):
    """R_FUSE where I_FUSE (R + R_on,sel) - I_REF (R_REF + R_on,rep) equals V_OS."""
    i_bias = p["VREF"] / p["R_B"]
    v_ref = p["K_REF"] * i_bias * (p["R_REF"] + p["R_ON_REP"])
    return (v_ref + p["V_OS"]) / (p["K_FUSE"] * i_bias) - p["R_ON_SEL"]


# MODEL TRIP SEARCH

def test_trip_search_of_the_defaults_follows_the_equations(tmp_path):
    r_trip, t_read = model.model_trip(tmp_path, {"T_SET": 27.0}, 1.2, 27.0)
    assert r_trip == pytest.approx(trip_from_equations(TYPICAL), abs=0.01)
    assert 0 < t_read < 20


def test_a_ten_times_select_switch_moves_the_trip(tmp_path):
    changed = dict(TYPICAL, R_ON_SEL=10 * TYPICAL["R_ON_SEL"])
    r_trip, _ = model.model_trip(tmp_path, {"R_ON_SEL": changed["R_ON_SEL"]}, 1.2, 27.0)
    assert r_trip == pytest.approx(trip_from_equations(changed), abs=0.01)
    assert r_trip < 650


@pytest.mark.parametrize("r_open", [1.0e6, 1.0e9])
def test_an_open_fuse_reads_blown_after_a_positive_delay(tmp_path, r_open):
    _, t_read = model.model_trip(tmp_path, {"T_SET": 27.0}, 1.2, 27.0, r_blown=r_open)
    _, t_read_3k = model.model_trip(tmp_path, {"T_SET": 27.0}, 1.2, 27.0)
    assert 0 < t_read <= t_read_3k


def test_a_broken_parameter_set_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.model_trip(tmp_path, {"NO_SUCH_PARAMETER": 1.0}, 1.2, 27.0)


# BENCH HELPERS

def test_missing_results_fail():
    with pytest.raises(model.BenchError, match="v_os"):
        model.need({"v_threshold": 0.0}, "v_threshold", "v_os")


def test_pulses_give_edges_of_0_2_ns():
    assert model.pulses(1.2, [(25, 49)]) == "0 0 25n 0 25.2n 1.2 49n 1.2 49.2n 0"


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model.BenchError, match="SIGNOFF_DIR"):
        model.main()
