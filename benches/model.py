#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RESULT = re.compile(r"^result (\w+) (\S+)\s*$")

# READ MODES
# The sequencer's mode code, the tap line that is on, R_REF's rppd units, and the range of
# the transistor trip search (ohm). MR1 reaches about 2.2 kohm at ss_cold.
MODES = {
    "normal": (0, "tap_nom", 4, (0, 2100)),
    "low": (1, "tap_lo", 2, (0, 2100)),
    "high": (2, "tap_hi", 8, (0, 3600)),
}
TAPS = ("tap_lo", "tap_nom", "tap_hi")
# The bench tops, whose columns hold the idle program driver on PL themselves
NETLISTS = ("dulfuse_bench", "dulfuse_column_bench", "dulfuse_column_bench_open",
            "dulfuse_refcolumn_bench", "dulfuse_shifter", "dulfuse_vddgood", "dulfuse_driver")
# REF's far side as in the bench top
REFERENCE_COLUMN = """vqps vqps 0 {vqps}
xrefcolumn ref rt vdd vqps 0 pre dulfuse_refcolumn_bench
xwfs fs 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f"""
PARAMETER_SUFFIX = {"normal": "", "low": "_LO", "high": "_HI"}


class BenchError(Exception):
    pass


# RUNS

def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


def run_deck(folder, name, body):
    """Writes a deck around the corner's header and netlist, runs it, returns its results."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    includes = "".join(f".include {ROOT}/circuits/{netlist}.spice\n" for netlist in NETLISTS)
    deck.write_text(
        f"Dulfuse model bench: {name}\n"
        f".include {environment('SIGNOFF_HEADER')}\n"
        f".include {environment('SIGNOFF_NETLIST')}\n"
        f"{includes}"
        f".include {STDCELLS}\n"
        f".options klu\n"    # 143 to 88 s at tt, the model trip 0.01 ohm apart
        f".options rshunt=1e12\n"    # floating idle nodes, as in the search decks
        f"{body}\n.end\n")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"ngspice stopped with {status} on {deck} (see {log})")
    for marker in ("Error", "error:", "Simulation interrupted", "Timestep too small"):
        if marker in text:
            raise BenchError(f"{log}: {marker!r}")
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                results[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{log}: not a number in {line.strip()!r}") from None
    for key, value in results.items():
        if not math.isfinite(value):
            raise BenchError(f"{log}: {key} is {value}")
    return results


def need(results, *names):
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"missing results: {', '.join(missing)}")
    return [results[name] for name in names]


def tap_drivers(mode):
    """The mode's tap line at VDD and the other two at 0, each through 1 kohm."""
    lines = []
    for tap in TAPS:
        level = "{vdd}" if tap == MODES[mode][1] else "0"
        lines += [f"v{tap} {tap}_src 0 {level}", f"r{tap} {tap}_src {tap} 1k"]
    return "\n".join(lines)


# BLOCK RUNS
# Every block is driven at its ports only: the core's inner nets are renamed in its
# extraction, and a command bench gets no renaming.

def legs(folder, vdd, mode="normal"):
    """Leg current into FS, and REF's own current and resistance, from forced port voltages."""
    body = f"""
vdd vdd 0 {{vdd}}
vvref vref_src 0 {{vref}}
rvref vref_src vref 1k
ven en_src 0 {{vdd}}
ren en_src en 1k
{tap_drivers(mode)}
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 1k
vpre pre 0 0
xcore vdd 0 vref en tap_lo tap_nom tap_hi strobe fs ref rt bit dulfuse_core
{REFERENCE_COLUMN}
vfs fs_src 0 0.05
rfs fs_src fs 1m
vrp ref_src 0 0
rrp ref_src ref 1e12
.control
* results outlive each analysis's own plot only if declared first
let v_ref0 = 0
let i_fuse = 0
let v_low = 0
let v_high = 0
let i_low = 0
let i_high = 0
let r_leg = 0
op
let v_ref0 = v(ref)
echo "result v_ref0 $&v_ref0"
alter vfs dc = $&v_ref0
op
let i_fuse = i(vfs)
echo "result i_fuse $&i_fuse"
alter rrp = 1m
let v_low = v_ref0 - 5m
let v_high = v_ref0 + 5m
alter vrp dc = $&v_low
op
let i_low = i(vrp)
alter vrp dc = $&v_high
op
let i_high = i(vrp)
let r_leg = 10m / (i_low - i_high)
echo "result r_leg $&r_leg"
.endc"""
    results = run_deck(folder, f"legs_{mode}", body)
    v_ref0, i_fuse, r_leg = need(results, "v_ref0", "i_fuse", "r_leg")
    if not 0 < v_ref0 < vdd or i_fuse <= 0 or r_leg <= 0:
        raise BenchError(f"legs, {mode}: implausible V(REF) {v_ref0}, I_FUSE {i_fuse} or R {r_leg}")
    return v_ref0, i_fuse, r_leg


def resistors(folder, temp, vref, i_refs):
    """R_B (twenty rppd units) at VREF at temp and temp + 10 K, and R_REF of each tap (2, 4
    or 8 units) at that tap's I_REF."""
    units_b = "\n".join(f"xb{k} b{k} b{k + 1} 0 rppd w=2u l=1.655u" for k in range(20))
    strings = []
    measures = []
    for mode, (_, _, units, _) in MODES.items():
        strings.append(f"i{mode} 0 {mode}0 {i_refs[mode]}")
        strings.append(f"v{mode}s {mode}{units} 0 0")
        strings += [f"x{mode}{k} {mode}{k} {mode}{k + 1} 0 rppd w=2u l=1.655u" for k in range(units)]
        measures += [f"let r_ref_{mode} = v({mode}0) / i(v{mode}s)", f'echo "result r_ref_{mode} $&r_ref_{mode}"']
    declarations = "\n".join(f"let r_ref_{mode} = 0" for mode in MODES)
    strings = "\n".join(strings)
    measures = "\n".join(measures)
    body = f"""
vb b0 0 {vref}
vbs b20 0 0
{units_b}
{strings}
.control
* results outlive each analysis's own plot only if declared first
let r_b = 0
let r_b_hot = 0
{declarations}
op
let r_b = {vref} / i(vbs)
echo "result r_b $&r_b"
{measures}
option temp={temp + 10}
op
let r_b_hot = {vref} / i(vbs)
echo "result r_b_hot $&r_b_hot"
.endc"""
    results = run_deck(folder, "resistors", body)
    r_b, r_b_hot = need(results, "r_b", "r_b_hot")
    r_refs = dict(zip(MODES, need(results, *(f"r_ref_{mode}" for mode in MODES))))
    return r_b, r_refs, (r_b_hot / r_b - 1) / 10


def select_switch(folder, vdd, temp, i_fuse, r_link, mode):
    """On-resistance of the fuse leg's switches (isolation, cascode and select) below a link
    of the mode's R_REF, carrying that mode's I_FUSE, so the isolation switch's source sits
    where it does at the trip. Every gate follows VDD, so the law's threshold comes from VDD
    lowered by 0.1 V."""
    body = f"""
vsupply vdd 0 {vdd}
vqps vqps 0 {{vqps}}
vvref vref 0 {{vref}}
ifs 0 fs {i_fuse}
xcolumn fs pl vdd vqps 0 vref vdd vdd 0 0 dulfuse_column_bench_open rblown={r_link}
.control
* results outlive each analysis's own plot only if declared first
let r_on = 0
let r_on_low = 0
let r_on_hot = 0
op
let r_on = v(fs) / {i_fuse} - {r_link}
echo "result r_on $&r_on"
alter vsupply dc = {vdd - 0.1}
op
let r_on_low = v(fs) / {i_fuse} - {r_link}
echo "result r_on_low $&r_on_low"
alter vsupply dc = {vdd}
option temp={temp + 10}
op
let r_on_hot = v(fs) / {i_fuse} - {r_link}
echo "result r_on_hot $&r_on_hot"
.endc"""
    results = run_deck(folder, f"switch_{mode}", body)
    r_on, r_on_low, r_on_hot = need(results, "r_on", "r_on_low", "r_on_hot")
    if not 0 < r_on < r_on_low:
        raise BenchError(f"switch, {mode}: R_on {r_on} ohm at VDD, {r_on_low} ohm 0.1 V lower")
    # R_on = k / (VG - VTH) at two gate voltages
    v_th = (r_on * vdd - r_on_low * (vdd - 0.1)) / (r_on - r_on_low)
    return r_on, v_th, (r_on_hot / r_on - 1) / 10


LATCH_FIXTURE = """
vdd vdd 0 {{vdd}}
vvref vref_src 0 {{vref}}
rvref vref_src vref 1k
ven en_src 0 {{vdd}}
ren en_src en_in 1k
vpre pre_src 0 pwl {pre}
rpre pre_src pre_in 1k
vstrobe strobe_src 0 pwl {strobe}
rstrobe strobe_src strobe_in 1k
xbufen en en_in vdd 0 sg13g2_buf_2
xbufstrobe strobe strobe_in vdd 0 sg13g2_buf_2
xbufpre pre pre_in vdd 0 sg13g2_buf_1
xwen en 0 cparasitic c=10f
xwstrobe strobe 0 cparasitic c=10f
xwpre pre 0 cparasitic c=10f
{taps}
xcore vdd 0 vref en tap_lo tap_nom tap_hi strobe fs ref rt bit dulfuse_core
xcolumn fs pl vdd vqps 0 vref en 0 0 pre dulfuse_column_bench
{reference}
xwbit bit 0 cparasitic c=200f
xshadow q qn 0 bit vdd vdd 0 sg13g2_dfrbp_1
vfs fs_src 0 pwl {fs}
rfs fs_src fs {r_leg}
"""


def pulses(vdd, edges):
    """PWL text of a logic signal from (rise, fall) pairs in ns, with 0.2 ns edges."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise}n 0", f"{rise + 0.2}n {vdd}", f"{fall}n {vdd}", f"{fall + 0.2}n 0"]
    return " ".join(points)


def latch_offset(folder, vdd, v_ref0, i_fuse, r_leg):
    """Systematic offset: FS from a source through the leg's impedance, bisection on FS.

    REF stays on its own leg, a Norton source of that same impedance, so kickback meets
    equal impedances on both inputs. FS follows its source one to one, and the result is
    V(FS) - V(REF) at the ports before the strobe.
    """
    v_balance = v_ref0 - i_fuse * r_leg
    body = LATCH_FIXTURE.format(
        pre=pulses(vdd, [(2, 12)]), strobe=pulses(vdd, [(25, 49)]),
        fs=f"0 {{vfs}}", r_leg=r_leg, taps=tap_drivers("normal"), reference=REFERENCE_COLUMN) + f"""
.param vfs={v_balance}
.control
save v(bit) v(fs) v(ref) v(vdd)
let v_threshold = 0
let v_os = 0
let low = {v_balance - 0.015}
let high = {v_balance + 0.015}
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam vfs = $&middle
  reset
  tran 0.2n 38n
  let last = length(v(bit)) - 1
  if v(bit)[last] > 0.5 * v(vdd)[last]
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let v_threshold = (low + high) / 2
let v_search_low = {v_balance - 0.015}
let v_search_high = {v_balance + 0.015}
echo "result v_search_low $&v_search_low"
echo "result v_search_high $&v_search_high"
alterparam vfs = $&v_threshold
reset
tran 0.2n 24n
let last = length(v(fs)) - 1
let v_os = v(fs)[last] - v(ref)[last]
echo "result v_threshold $&v_threshold"
echo "result v_os $&v_os"
.endc"""
    v_threshold, v_os, low, high = need(run_deck(folder, "offset", body), "v_threshold", "v_os",
                                        "v_search_low", "v_search_high")
    margin = (high - low) / 2 ** 9
    if not low + margin < v_threshold < high - margin:
        raise BenchError(f"offset: threshold {v_threshold} V lies at the edge of the search")
    return v_threshold, v_os


def latch_delay(folder, vdd, r_leg, v_threshold):
    """Strobe to BIT at 20 mV and 2 mV above the threshold, each after a read of -20 mV."""
    points = []
    previous = None
    for start, offset in [(0, -0.020), (52, 0.020), (102, -0.020), (152, 0.002)]:
        value = v_threshold + offset
        if previous is None:
            points.append(f"0 {value}")
        else:
            points += [f"{start}n {previous}", f"{start + 0.2}n {value}"]
        previous = value
    body = LATCH_FIXTURE.format(
        pre=pulses(vdd, [(2, 12), (52, 62), (102, 112), (152, 162)]),
        strobe=pulses(vdd, [(25, 49), (75, 99), (125, 149), (175, 199)]),
        fs=" ".join(points), r_leg=r_leg, taps=tap_drivers("normal"), reference=REFERENCE_COLUMN) + f"""
.control
save v(bit) v(strobe_src)
tran 0.1n 200n
meas tran t_strobe_a when v(strobe_src)={vdd / 2} rise=2
meas tran t_bit_a when v(bit)={vdd / 2} rise=1 td=70n
meas tran t_strobe_b when v(strobe_src)={vdd / 2} rise=4
meas tran t_bit_b when v(bit)={vdd / 2} rise=1 td=170n
let t_20mv = 1e9 * (t_bit_a - t_strobe_a)
let t_2mv = 1e9 * (t_bit_b - t_strobe_b)
echo "result t_20mv $&t_20mv"
echo "result t_2mv $&t_2mv"
.endc"""
    t_20mv, t_2mv = need(run_deck(folder, "delay", body), "t_20mv", "t_2mv")
    if not 0 < t_20mv < t_2mv < 24:
        raise BenchError(f"delay: {t_20mv} ns at 20 mV and {t_2mv} ns at 2 mV")
    tau = (t_2mv - t_20mv) / math.log(10)
    return t_20mv + tau * math.log(2), tau


# TRANSISTOR TRIP
# As the trip bench: the bench top, fuse 1 swept, bisection from a settled start.
# The blown link is a plain resistor. A select switch larger than R_REF's leg puts the trip
# below zero, where every fuse reads blown; the search stops at 0 ohm and reports 0.
# Each search first bisects a window about the model's trip and falls back to the mode's
# whole range only when the trip lies outside it. A step limit cut a step's run time by about
# a fifth at 0.5 ns and left the decisions as they were; it is 0.25 ns, because at 0.5 ns the
# MR1 search of a planted fault stopped on PRE's edge at ff_hot (timestep too small).
WINDOW = 40.0      # ohm each side of the model's trip
WINDOW_STEPS = 6
RANGE_STEPS = 11


def trip_search(folder, vdd, mode, name, low, high, steps):
    body = f"""
.param rtest=1k
vdd vdd 0 {{vdd}}
vvref vref_src 0 {{vref}}
rvref vref_src vref 1k
ven en_src 0 {{vdd}}
ren en_src en 1k
{tap_drivers(mode)}
vsel1 sel1_src 0 {{vdd}}
rsel1 sel1_src sel1 1k
vpre pre_src 0 pwl {pulses(vdd, [(2, 12)])}
rpre pre_src pre 1k
vstrobe strobe_src 0 pwl {pulses(vdd, [(25, 49)])}
rstrobe strobe_src strobe 1k
vqps vqps 0 {{vqps}}
xdut vdd vqps 0 vref en tap_lo tap_nom tap_hi 0 sel1 pre strobe bit dulfuse_bench rblown={{rtest}}
xwbit bit 0 cparasitic c=200f
xshadow q qn 0 bit vdd vdd 0 sg13g2_dfrbp_1
.control
save v(bit) v(vdd)
let low = {low}
let high = {high}
let step = 0
while step < {steps}
  let middle = (low + high) / 2
  alterparam rtest = $&middle
  reset
  tran 0.2n 38n 0 0.25n
  let last = length(v(bit)) - 1
  if v(bit)[last] > 0.5 * v(vdd)[last]
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let r_trip = (low + high) / 2
echo "result r_trip $&r_trip"
.endc"""
    (r_trip,) = need(run_deck(folder, name, body), "r_trip")
    return r_trip


def transistor_trip(folder, vdd, mode="normal", guess=None):
    """The transistors' trip. A trip at 0 ohm means that every fuse, even 0 ohm, reads blown:
    a link below 0 ohm would ring against PL's 2 pF, so the search stops there."""
    if guess is not None and guess - WINDOW > 0:
        low, high = guess - WINDOW, guess + WINDOW
        r_trip = trip_search(folder, vdd, mode, f"trip_{mode}_window", low, high, WINDOW_STEPS)
        resolution = (high - low) / 2 ** WINDOW_STEPS
        if low + resolution < r_trip < high - resolution:
            return r_trip
    low, high = MODES[mode][3]
    r_trip = trip_search(folder, vdd, mode, f"trip_{mode}", low, high, RANGE_STEPS)
    if r_trip < low + 5:
        return low
    if r_trip > high - 5:
        raise BenchError(f"trip, {mode}: {r_trip} ohm lies at the top of the search")
    return r_trip


# MODEL

def model_trip(folder, parameters, vdd, temp, mode="normal", r_blown=3000.0):
    program = folder / f"model_trip_{mode}.vvp"
    defparams = folder / "model_parameters.sv"
    defparams.write_text("module model_parameters;\n" + "".join(
        f"    defparam model_trip.dut.{name} = {value!r};\n" for name, value in parameters.items())
        + "endmodule\n")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), f"-Pmodel_trip.VDD={vdd!r}",
         f"-Pmodel_trip.TEMP={temp!r}", f"-Pmodel_trip.R_BLOWN={r_blown!r}",
         f"-Pmodel_trip.MODE={MODES[mode][0]}",
         str(ROOT / "model/dulfuse_model.sv"),
         str(ROOT / "benches/model_trip.sv"), str(defparams)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / f"model_trip_{mode}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with {run.returncode}: {run.stdout.strip()}")
    results = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            results[match.group(1)] = float(match.group(2))
    r_trip, t_read_blown = need(results, "r_trip", "t_read_blown_ns")
    if not -4999 < r_trip < 9999:
        raise BenchError(f"model trip, {mode}: {r_trip} ohm lies at the edge of the search")
    return r_trip, t_read_blown


def main(model_only=False):
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    vref = float(environment("SIGNOFF_VREF"))

    # The mirror's legs carry equal currents while FS is held at REF's level, so each mode's
    # REF leg is V(REF) / I_FUSE, large-signal like the fuse leg's switches.
    leg_runs = {mode: legs(folder, vdd, mode) for mode in MODES}
    v_ref0, i_fuse, r_leg = leg_runs["normal"]
    i_refs = {mode: i for mode, (_, i, _) in leg_runs.items()}
    r_b, r_refs, tc_r = resistors(folder, temp, vref, i_refs)
    switches = {mode: select_switch(folder, vdd, temp, i_refs[mode], r_refs[mode], mode) for mode in MODES}
    _, v_th_on, tc_on = switches["normal"]
    v_threshold, v_os = latch_offset(folder, vdd, v_ref0, i_fuse, r_leg)
    t_dv, tau = latch_delay(folder, vdd, r_leg, v_threshold)

    parameters = {
        "T_SET": temp,
        "VDD_SET": vdd,
        "VREF": vref,
        "R_B": r_b,
        "TC_R": tc_r,
        "K_FUSE": i_fuse * r_b / vref,
        "K_REF": i_fuse * r_b / vref,
        "R_REF_LO": r_refs["low"],
        "R_REF": r_refs["normal"],
        "R_REF_HI": r_refs["high"],
    }
    for mode, suffix in PARAMETER_SUFFIX.items():
        parameters["R_ON_SEL" + suffix] = switches[mode][0]
    for mode, suffix in PARAMETER_SUFFIX.items():
        v_mode, i_mode, _ = leg_runs[mode]
        parameters["R_ON_REP" + suffix] = v_mode / i_mode - r_refs[mode]
    parameters.update({
        "V_TH_ON": v_th_on,
        "TC_ON": tc_on,
        "V_OS": v_os,
        "T_DV": t_dv,
        "TAU": tau,
    })
    r_model, t_read_blown = model_trip(folder, parameters, vdd, temp)
    margins_model = {mode: model_trip(folder, parameters, vdd, temp, mode)[0] for mode in ("low", "high")}

    # FIGURES
    for name, value in parameters.items():
        print(f"param_{name.lower()} = {value:.6g}")
    print(f"i_fuse_ua = {1e6 * i_fuse:.4f}")
    print(f"v_os_mv = {1e3 * v_os:.4f}")
    print(f"t_read_blown_ns = {t_read_blown:.4f}")
    print(f"r_trip = {r_model:.2f}")
    for mode, margin_model in margins_model.items():
        print(f"r_trip_{mode} = {margin_model:.2f}")
    if model_only:
        return

    # AGAINST THE TRANSISTORS
    r_transistors = transistor_trip(folder, vdd, guess=r_model)
    margins = {mode: (margin_model, transistor_trip(folder, vdd, mode, margin_model))
               for mode, margin_model in margins_model.items()}
    print(f"r_trip_transistors = {r_transistors:.2f}")
    # against at least 1 ohm, since a trip that the search stops at 0 ohm has no relative error
    print(f"trip_error_pct = {100 * abs(r_model - r_transistors) / max(abs(r_transistors), 1.0):.3f}")
    errors = []
    for mode, (margin_model, margin_transistors) in margins.items():
        errors.append(100 * abs(margin_model - margin_transistors) / max(abs(margin_transistors), 1.0))
        print(f"r_trip_transistors_{mode} = {margin_transistors:.2f}")
        print(f"trip_error_{mode}_pct = {errors[-1]:.3f}")
    print(f"margin_error_pct = {max(errors):.3f}")


if __name__ == "__main__":
    # --model-only stops after the model's own trips, for the rows and faults that read no
    # transistor trip
    try:
        main(model_only="--model-only" in sys.argv[1:])
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
