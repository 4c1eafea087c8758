#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys

from model import ROOT, BenchError, environment, need, run_deck

# CHECK POINTS
# The program rows' temperatures and VQPS ends, at each corner.
POINTS = [(temp, vqps) for temp in (-40.0, 85.0) for vqps in (3.15, 3.45)]
# Fixed links of the block runs (ohm): near a hot intact link, and two deep in compliance.
R_REGULATED = 100.0
R_COMPLY = (500.0, 700.0)
PROGRAMMED = 0x0080

# The block: the driver and the VDD-good detector, one bit below PL with its sink on.
BLOCK = """
vdd vdd 0 {{vdd}}
vqps vqps 0 {vqps}
vvref vref_src 0 {{vref}}
rvref vref_src vref 1k
xvddgood vqps vdd 0 vbad dulfuse_vddgood
xdriver vqps vdd 0 vref pen vbad pl dulfuse_driver
xwire pl 0 cparasitic c=20f
vmeas pl link 0
"""


# BLOCK RUNS

def fit(folder, vdd, temp, vqps_set):
    """I_PROG, TC_PROG and K_VQPS from a plain link of R_REGULATED at the corner, 10 K above it
    and 0.1 V above its VQPS; V_HEAD and R_SINK from two links in compliance."""
    body = BLOCK.format(vqps=vqps_set) + f"""
vpen pen 0 {{vdd}}
vpg pg vqps 0
xbit link vdd 0 0 pg dulfuse_fuse_blown rlink={R_REGULATED}
.control
* results outlive each analysis's own plot only if declared first
let i_set = 0
let i_hot = 0
let i_high = 0
let i_comply_a = 0
let i_comply_b = 0
op
let i_set = i(vmeas)
echo "result i_set $&i_set"
option temp={temp + 10}
op
let i_hot = i(vmeas)
echo "result i_hot $&i_hot"
option temp={temp}
alter vqps dc = {vqps_set + 0.1}
op
let i_high = i(vmeas)
echo "result i_high $&i_high"
alter vqps dc = {vqps_set}
alter @r.xbit.rlink[resistance] = {R_COMPLY[0]}
op
let i_comply_a = i(vmeas)
echo "result i_comply_a $&i_comply_a"
alter @r.xbit.rlink[resistance] = {R_COMPLY[1]}
op
let i_comply_b = i(vmeas)
echo "result i_comply_b $&i_comply_b"
.endc"""
    i_set, i_hot, i_high, i_a, i_b = need(run_deck(folder, "fit", body),
                                          "i_set", "i_hot", "i_high", "i_comply_a", "i_comply_b")
    if not 0 < i_b < i_a < 0.95 * i_set:
        raise BenchError(f"fit: {i_set} A regulated, {i_a} and {i_b} A at {R_COMPLY} ohm, not both in compliance")
    # i = (VQPS - V_HEAD) / (R + R_SINK) at both links
    r_a, r_b = R_COMPLY
    r_sink = (i_b * r_b - i_a * r_a) / (i_a - i_b)
    v_head = vqps_set - i_a * (r_a + r_sink)
    return {
        "T_SET": temp,
        "VQPS_SET": vqps_set,
        "I_PROG": i_set,
        "TC_PROG": (i_hot / i_set - 1) / 10,
        "K_VQPS": (i_high / i_set - 1) / 0.1,
        "V_HEAD": v_head,
        "R_SINK": r_sink,
    }


# TRANSISTOR PULSES
# The program bench's pulse on the block: PG up at 0.2 us, PROG_EN for 10 us from 1 us, the
# kit's link with its self-heating on, and the current and the hot link's resistance at the
# end of the pulse.

def pulse(folder, number, temp, vqps):
    body = BLOCK.format(vqps=vqps) + f"""
vpen pen_src 0 pwl 0 0 1u 0 1.0002u {{vdd}} 11u {{vdd}} 11.0002u 0
rpen pen_src pen 1k
vpg pg_src 0 pwl 0 0 0.2u 0 0.2002u {vqps}
rpg pg_src pg 1k
xbit link vdd 0 0 pg dulfuse_fuse_bit et=1
.control
* results outlive each analysis's own plot only if declared first
let i_end = 0
let v_link = 0
let r_hot = 0
option temp={temp}
save i(vmeas) v(link) v(xbit.d)
tran 20n 11u 0 50n
meas tran i_end find i(vmeas) at=10.99u
meas tran v_link find v(link) at=10.99u
meas tran v_drain find v(xbit.d) at=10.99u
let r_hot = (v_link - v_drain) / i_end
echo "result i_end $&i_end"
echo "result r_hot $&r_hot"
.endc"""
    i_end, r_hot = need(run_deck(folder, f"pulse{number}", body), "i_end", "r_hot")
    if not 0 < i_end < 0.02 or not 10 < r_hot < 1000:
        raise BenchError(f"pulse {number}: {i_end} A through a link of {r_hot} ohm")
    return i_end, r_hot


# MODEL

def model_current(folder, parameters, temp, vqps, r_prog):
    program = folder / "model_prog.vvp"
    defparams = folder / "model_prog_parameters.sv"
    defparams.write_text("module model_parameters;\n" + "".join(
        f"    defparam model_prog.dut.{name} = {value!r};\n" for name, value in parameters.items())
        + "endmodule\n")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/dulfuse_model.sv"),
                               str(ROOT / "benches/model_prog.sv"), str(defparams)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program), f"+temp={temp!r}", f"+vqps={vqps!r}", f"+r_prog={r_prog!r}",
                          f"+sel={PROGRAMMED}"], cwd=folder, capture_output=True, text=True)
    with open(folder / "model_prog.log", "a") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with {run.returncode}: {run.stdout.strip()}")
    found = re.findall(r"(?m)^i_prog = (\S+)$", run.stdout)
    if len(found) != 1:
        raise BenchError(f"model: no single i_prog in {run.stdout.strip()!r}")
    return float(found[0])


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    vqps_set = float(environment("SIGNOFF_VQPS"))
    parameters = fit(folder, vdd, temp, vqps_set)
    worst = 0.0
    for number, (point_temp, vqps) in enumerate(POINTS):
        i_transistors, r_hot = pulse(folder, number, point_temp, vqps)
        i_model = model_current(folder, parameters, point_temp, vqps, r_hot)
        error = 100 * abs(i_model - i_transistors) / i_transistors
        worst = max(worst, error)
        place = f"{'m' if point_temp < 0 else ''}{abs(point_temp):.0f}c_{vqps * 100:.0f}"
        print(f"i_transistors_{place} = {1e3 * i_transistors:.4f}")
        print(f"i_model_{place} = {1e3 * i_model:.4f}")
        print(f"r_hot_{place} = {r_hot:.2f}")
    for name, value in parameters.items():
        print(f"param_{name.lower()} = {value:.6g}")
    print(f"error_pct = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model program bench: {error}", file=sys.stderr)
        sys.exit(1)
