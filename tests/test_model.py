import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import model  # noqa: E402
import model_prog  # noqa: E402

ROOT = pathlib.Path(__file__).parents[1]

# Defaults of model/dulfuse_model.sv, the typical corner's
TYPICAL = {
    "R_B": 4977.34, "K_FUSE": 0.999123, "K_REF": 0.999123,
    "R_REF_LO": 497.734, "R_REF": 995.467, "R_REF_HI": 1990.93, "R_ON_SEL_LO": 434.674, "R_ON_SEL": 443.796, "R_ON_SEL_HI": 466.782,
    "R_ON_REP_LO": 434.675, "R_ON_REP": 443.796, "R_ON_REP_HI": 466.782,
    "V_OS": -0.000328869, "VREF": 0.25,
}
SUFFIX = {"normal": "", "low": "_LO", "high": "_HI"}


def trip_from_equations(p, mode="normal"):
    """R_FUSE where I_FUSE (R + R_on,sel) - I_REF (R_REF + R_on,rep) equals V_OS, with the
    mode's tap in R_REF and R_on,rep."""
    i_bias = p["VREF"] / p["R_B"]
    v_ref = p["K_REF"] * i_bias * (p["R_REF" + SUFFIX[mode]] + p["R_ON_REP" + SUFFIX[mode]])
    return (v_ref + p["V_OS"]) / (p["K_FUSE"] * i_bias) - p["R_ON_SEL" + SUFFIX[mode]]


# MODEL TRIP SEARCH

@pytest.mark.parametrize("mode", ["normal", "low", "high"])
def test_trip_search_of_the_defaults_follows_the_equations(tmp_path, mode):
    r_trip, t_read = model.model_trip(tmp_path, {"T_SET": 27.0}, 1.2, 27.0, mode)
    assert r_trip == pytest.approx(trip_from_equations(TYPICAL, mode), abs=0.01)
    assert 0 < t_read < 20


def test_margin_trips_sit_near_half_and_twice_the_normal_one(tmp_path):
    trips = {mode: model.model_trip(tmp_path, {}, 1.2, 27.0, mode)[0] for mode in model.MODES}
    assert 450 < trips["low"] < 550
    assert 1900 < trips["high"] < 2100
    assert trips["low"] < trips["normal"] < trips["high"]


@pytest.mark.parametrize("mode", ["low", "high"])
def test_a_tap_parameter_moves_its_own_trip_alone(tmp_path, mode):
    name = "R_ON_REP" + SUFFIX[mode]
    changed = dict(TYPICAL, **{name: 3 * TYPICAL[name]})
    for read_mode in model.MODES:
        r_trip, _ = model.model_trip(tmp_path, {name: changed[name]}, 1.2, 27.0, read_mode)
        assert r_trip == pytest.approx(trip_from_equations(changed, read_mode), abs=0.01)
    assert trip_from_equations(changed, mode) - trip_from_equations(TYPICAL, mode) > 100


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


# TAP LINES OUT OF USE
# No tap leaves the leg open, so every fuse reads 0; two taps give an unknown bit.
TAP_BENCH = """
`timescale 1ns / 1ps
module taps_tb;
    real r_fuse = 1.0e9, vdd = 1.2, temp = 27.0, t_read;
    logic tap_lo = 0, tap_nom = 0, tap_hi = 0, strobe = 0, en = 0, bit_out;
    dulfuse_model dut (.r_fuse(r_fuse), .vdd(vdd), .temp(temp), .tap_lo(tap_lo),
        .tap_nom(tap_nom), .tap_hi(tap_hi), .strobe(strobe), .en(en), .bit_out(bit_out),
        .t_read(t_read));
    task automatic read_with(input logic [2:0] taps, input real ohm);
        {tap_lo, tap_nom, tap_hi} = taps;
        r_fuse = ohm;
        en = 0;
        #10 en = 1;
        #10 strobe = 1;
        #24.9 $display("%b %0.0f %b", taps, ohm, bit_out);
        strobe = 0;
        #5;
    endtask
    initial begin
        read_with(3'b000, 1.0e9);
        read_with(3'b000, 3000.0);
        read_with(3'b010, 3000.0);
        read_with(3'b110, 3000.0);
        read_with(3'b011, 200.0);
        read_with(3'b111, 3000.0);
        $finish;
    end
endmodule
"""


def test_no_tap_reads_0_and_two_taps_read_unknown(tmp_path):
    bench = tmp_path / "taps_tb.sv"
    bench.write_text(TAP_BENCH)
    program = tmp_path / "taps_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/dulfuse_model.sv"),
                    str(bench)], check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                           check=True).stdout.split("\n")
    bits = [line.split()[2] for line in lines if line[:1] in "01" and len(line.split()) == 3]
    assert bits == ["0", "0", "1", "x", "x", "x"]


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


# MODEL PROGRAM CURRENT

PROGRAM = {"T_SET": 27.0, "VQPS_SET": 3.3, "I_PROG": 8.0e-3, "TC_PROG": 2.0e-4, "K_VQPS": 5.0e-3,
           "V_HEAD": 0.1, "R_SINK": 60.0}


def program_from_equations(p, temp, vqps, r_prog):
    regulated = p["I_PROG"] * (1 + p["TC_PROG"] * (temp - p["T_SET"])) * (1 + p["K_VQPS"] * (vqps - p["VQPS_SET"]))
    return min(regulated, (vqps - p["V_HEAD"]) / (r_prog + p["R_SINK"]))


@pytest.mark.parametrize("temp, vqps, r_prog", [(-40.0, 3.15, 120.0), (85.0, 3.45, 190.0), (27.0, 3.3, 600.0)])
def test_model_program_current_follows_the_equations(tmp_path, temp, vqps, r_prog):
    current = model_prog.model_current(tmp_path, PROGRAM, temp, vqps, r_prog)
    assert current == pytest.approx(program_from_equations(PROGRAM, temp, vqps, r_prog), rel=1e-6)


def test_model_program_current_in_compliance_at_a_high_link(tmp_path):
    current = model_prog.model_current(tmp_path, PROGRAM, 27.0, 3.3, 600.0)
    assert current == pytest.approx((3.3 - 0.1) / 660.0, rel=1e-6) and current < PROGRAM["I_PROG"]


def test_model_program_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model.BenchError, match="SIGNOFF_DIR"):
        model_prog.main()


def test_model_program_current_takes_each_calls_parameters_in_one_folder(tmp_path):
    first = model_prog.model_current(tmp_path, PROGRAM, 27.0, 3.3, 120.0)
    doubled = model_prog.model_current(tmp_path, {**PROGRAM, "I_PROG": 16.0e-3}, 27.0, 3.3, 120.0)
    assert doubled == pytest.approx(min(2 * first, 3.2 / 180.0), rel=1e-6)
