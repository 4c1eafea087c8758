#!/usr/bin/env python3
"""Figures that the decks leave to a script: strobe to valid bit, decision levels, read errors, read time,
supply current and the errors of a program-and-verify run."""

import argparse
import math
import os
import pathlib
import sys


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def load(path, least=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < least:
        raise MeasureError(f"{path}: fewer than {least} time points")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name}; there are {', '.join(columns)}")
    return columns[name]


# CROSSINGS

def crossings(time, values, level, edge):
    """Times where values cross level going up (edge 'rise') or down ('fall'), interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (edge == "rise" and before < 0 <= after) or (edge == "fall" and before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{moment:g} s is after the end of the run")


# STROBE TO VALID

def strobe_to_valid(time, strobe, bit, vdd, edges):
    """Worst delay from each strobe's rising 50 % point to BIT's 50 % crossing.

    edges gives BIT's expected edge after each strobe ('rise' or 'fall'). Before
    each strobe BIT must sit within 10 % of the rail it leaves.
    """
    half = vdd / 2
    strobes = crossings(time, strobe, half, "rise")
    if len(strobes) < len(edges):
        raise MeasureError(f"{len(strobes)} strobes for {len(edges)} expected edges")
    worst = 0.0
    for number, (start, edge) in enumerate(zip(strobes, edges), 1):
        level = value_at(time, bit, start)
        rail = 0.0 if edge == "rise" else vdd
        if abs(level - rail) > 0.1 * vdd:
            raise MeasureError(f"BIT is {level:.3f} V at strobe {number}, not within 10 % of {rail:g} V")
        end = strobes[number] if number < len(strobes) else time[-1]
        after = [moment for moment in crossings(time, bit, half, edge) if start <= moment <= end]
        if not after:
            raise MeasureError(f"BIT does not {edge} after strobe {number}")
        worst = max(worst, after[0] - start)
    return worst


def decision_levels(time, strobe, nodes, rails, vdd, after=20e-9):
    """Worst distance, in % of vdd, of a node from the rail it must hold, after each strobe rises.

    nodes maps a name to its values; rails holds one {name: rail voltage} for each strobe.
    """
    strobes = crossings(time, strobe, vdd / 2, "rise")
    if len(strobes) < len(rails):
        raise MeasureError(f"{len(strobes)} strobes for {len(rails)} expected decisions")
    worst = 0.0
    for start, expected in zip(strobes, rails):
        for name, rail in expected.items():
            level = value_at(time, nodes[name], start + after)
            worst = max(worst, 100 * abs(level - rail) / vdd)
    return worst


# READ

def read_errors(finals, done, pattern, vdd, bits=16, err=0.0):
    """Data bits that differ from the pattern, sit between the logic levels, or were never read."""
    if done < 0.9 * vdd or err > 0.1 * vdd:
        return bits
    errors = 0
    for index in range(bits):
        level = finals[index]
        expected = pattern >> index & 1
        if expected and level < 0.9 * vdd or not expected and level > 0.1 * vdd:
            errors += 1
    return errors


def average(time, values, start, stop):
    """Time average of values between start and stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not inside the run")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            total += (right - left) * (value_at(time, values, left) + value_at(time, values, right)) / 2
    return total / (stop - start)


# BENCH POSTS

def post_delay(folder, vdd):
    # Columns are taken by place, because signoff renames the probes into an extracted core.
    wave = load(folder / "delay.txt")
    names = list(wave)
    if len(names) != 5:
        raise MeasureError(f"delay.txt has {len(names)} columns, not time, strobe, BIT, set_b and clr_b")
    time, strobe, bit, set_b, clr_b = (wave[name] for name in names)
    delay = strobe_to_valid(time, strobe, bit, vdd, ["rise", "fall"])
    # A blown fuse pulls set_b low, an intact one clr_b.
    rails = [{"set_b": 0.0, "clr_b": vdd}, {"set_b": vdd, "clr_b": 0.0}]
    level = decision_levels(time, strobe, {"set_b": set_b, "clr_b": clr_b}, rails, vdd)
    print(f"t_valid = {delay * 1e9:.4f}")
    print(f"level_pct = {level:.3f}")


def read_time(time, start, done, vdd):
    """From the first rise of start to the first rise of done after it."""
    starts = crossings(time, start, vdd / 2, "rise")
    if not starts:
        raise MeasureError("start never rises")
    stops = [moment for moment in crossings(time, done, vdd / 2, "rise") if moment > starts[0]]
    if not stops:
        raise MeasureError("done never rises after start")
    return stops[0] - starts[0]


def margin_errors(path, vdd, patterns):
    """Wrong data bits of each read in the file, from lines 'MODE BIT LEVEL', MODE being the
    sequencer's mode code; patterns maps each code to the word that its read must give."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    levels = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            mode, index, level = int(words[0]), int(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: not 'mode bit level' in {line.strip()!r}") from None
        if len(words) != 3 or not math.isfinite(level) or not 0 <= index < 16:
            raise MeasureError(f"{path}:{number}: not 'mode bit level' in {line.strip()!r}")
        if mode not in patterns:
            raise MeasureError(f"{path}:{number}: no expected word for mode {mode}")
        levels[mode, index] = level
    errors = {}
    for mode in sorted({mode for mode, _ in levels}):
        found = [levels.get((mode, index)) for index in range(16)]
        if None in found:
            raise MeasureError(f"{path}: the read in mode {mode} lacks bit {found.index(None)}")
        errors[mode] = read_errors(found, vdd, patterns[mode], vdd)
    if not errors:
        raise MeasureError(f"{path}: no read")
    return errors


def post_read(folder, vdd, pattern):
    wave = load(folder / "read_wave.txt")
    finals = load(folder / "read_final.txt", least=1)
    time = column(wave, "time")
    levels = [column(finals, f"v(data{index})")[-1] for index in range(16)]
    done = column(finals, "v(done)")[-1]
    err = column(finals, "v(err)")[-1]
    print(f"errors = {read_errors(levels, done, pattern, vdd, err=err)}")
    # A read that never finishes is averaged to the end of the run.
    starts = crossings(time, column(wave, "v(sel0)"), vdd / 2, "rise")
    stops = crossings(time, column(wave, "v(done)"), vdd / 2, "rise") or [time[-1]]
    if not starts or stops[0] <= starts[0]:
        raise MeasureError("no read window from the rise of sel0 to the rise of done")
    supply = average(time, column(wave, "i(vdd)"), starts[0], stops[0])
    print(f"idd = {-supply * 1e6:.4f}")
    duration = read_time(time, column(wave, "v(start)"), column(wave, "v(done)"), vdd)
    print(f"read_time = {duration * 1e6:.4f}")


# Expected words of the margin column (an intact link, 700, 1600 and 3000 ohm, repeated)
# in normal mode, MR0 and MR1, by the sequencer's mode code.
MARGIN_PATTERNS = {0: 0xCCCC, 1: 0xEEEE, 2: 0x8888}
MARGIN_NAMES = {0: "normal", 1: "low", 2: "high"}


def post_margin(folder, vdd):
    errors = margin_errors(folder / "margin_levels.txt", vdd, MARGIN_PATTERNS)
    for mode, count in errors.items():
        print(f"errors_{MARGIN_NAMES[mode]} = {count}")
    print(f"errors = {sum(errors.values())}")


# PROGRAM AND VERIFY

CYCLE = 25e-9
# Pulses of the sequencer built for the transistor runs: a tenth of the product's 10, 20 and 40 us.
TENTH_PULSES = (1e-6, 2e-6, 4e-6)
BIAS_WAIT = 21 * CYCLE


def intervals(time, values, level):
    """(rise, fall) of each time that values is above level; a fall missing at the end is None."""
    rises, falls = crossings(time, values, level, "rise"), crossings(time, values, level, "fall")
    if values[0] > level:
        rises = [time[0]] + rises
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        found.append((rise, later[0] if later else None))
    return found


def verify_errors(wave, vdd, blows, pulses=TENTH_PULSES):
    """Departures of one program-and-verify run of bit 7 from its expected sequence.

    A link that blows takes one pulse and verifies; one that never blows takes every pulse,
    each followed by a verify read, and sets bit 7 alone in the fail mask. Each departure
    counts one error. Returns (errors, pulses seen, fail mask read at the end as 0 or 1)."""
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    time = column(wave, "time")
    get = lambda name: column(wave, name)
    expected = pulses[:1] if blows else pulses
    errors = 0
    program = intervals(time, get("v(prog_en)"), half)
    errors += abs(len(program) - len(expected))
    # Pulse lengths within half a cycle.
    for (rise, fall), length in zip(program, expected):
        if fall is None or abs(fall - rise - length) > CYCLE / 2:
            errors += 1
    # PSEL7 at least one cycle either side of each pulse, less 1 ns for the edges.
    selects = intervals(time, get("v(prog_sel7)"), half)
    errors += abs(len(selects) - len(program))
    for rise, fall in program:
        around = [(up, down) for up, down in selects if up <= rise and (down is None or fall is None or down >= fall)]
        if not around or fall is None or around[0][1] is None:
            errors += 1
        elif rise - around[0][0] < CYCLE - 1e-9 or around[0][1] - fall < CYCLE - 1e-9:
            errors += 1
    # No other select of either kind, and never PROG_EN with BIAS_EN.
    errors += any(level > half for level in get("psel_others"))
    errors += any(level > half for level in get("sel_others"))
    errors += any(p > half and b > half for p, b in zip(get("v(prog_en)"), get("v(bias_en)")))
    # One verify read after each pulse: MR1, bit 7 alone, after the bias wait.
    strobes = intervals(time, get("v(strobe)"), half)
    errors += abs(len(strobes) - len(program))
    bias = crossings(time, get("v(bias_en)"), half, "rise")
    for number, (rise, fall) in enumerate(program):
        after = fall if fall is not None else time[-1]
        before = program[number + 1][0] if number + 1 < len(program) else time[-1]
        inside = [(up, down) for up, down in strobes if after < up < before]
        if len(inside) != 1 or inside[0][1] is None:
            errors += 1
            continue
        up, down = inside[0]
        waited = [moment for moment in bias if after < moment < up]
        if not waited or up - waited[-1] < BIAS_WAIT - 1e-9:
            errors += 1
        if value_at(time, get("v(sel7)"), up) < high or value_at(time, get("v(tap_hi)"), up) < high:
            errors += 1
        # BIT just before the strobe ends: 1 once blown, else 0.
        level = value_at(time, get("v(bit)"), down - 1e-9)
        last = number == len(expected) - 1
        wanted = 1 if blows and last else 0
        if wanted and level < high or not wanted and level > low:
            errors += 1
    # The end: done, no err, not busy, bit 7 of the fail mask alone as expected.
    end = {name: get(name)[-1] for name in ("v(done)", "v(err)", "v(busy)", "v(data7)", "data_others")}
    errors += end["v(done)"] < high
    errors += end["v(err)"] > low
    errors += end["v(busy)"] > low
    errors += end["data_others"] > low
    fail = 1 if end["v(data7)"] > high else 0 if end["v(data7)"] < low else None
    errors += fail != (0 if blows else 1)
    return errors, len(program), fail


def post_verify(folder, vdd):
    wave = load(folder / "verify_wave.txt")
    flag = column(wave, "v(blows)")[0]
    if flag not in (0.0, 1.0):
        raise MeasureError(f"v(blows) is {flag:g}, neither 0 nor 1")
    errors, count, fail = verify_errors(wave, vdd, flag == 1.0)
    print(f"errors = {errors}")
    print(f"pulses = {count}")
    if fail is not None:
        print(f"fail_bit7 = {fail}")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["delay", "read", "margin", "verify"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--pattern", type=lambda word: int(word, 0), default=0xAAAA)
    options = parser.parse_args(arguments)
    if not math.isfinite(options.vdd) or options.vdd <= 0:
        raise MeasureError("the supply voltage is not given (--vdd or SIGNOFF_VDD)")
    folder = pathlib.Path(options.folder)
    if options.bench == "delay":
        post_delay(folder, options.vdd)
    elif options.bench == "margin":
        post_margin(folder, options.vdd)
    elif options.bench == "verify":
        post_verify(folder, options.vdd)
    else:
        post_read(folder, options.vdd, options.pattern)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"measure: {error}")
