import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2


def pulse_train(edges, stop=200e-9, step=0.1e-9, rise=0.2e-9):
    """A waveform that ramps between 0 and VDD at each (time, 'rise' or 'fall')."""
    time, values, level = [], [], 0.0
    points = round(stop / step)
    for index in range(points + 1):
        moment = index * step
        level = 0.0
        for start, edge in edges:
            if moment >= start:
                share = min(1.0, (moment - start) / rise)
                level = VDD * share if edge == "rise" else VDD * (1 - share)
        time.append(moment)
        values.append(level)
    return time, values


# CROSSINGS

def test_crossing_of_a_ramp_is_exact():
    time = [0.0, 10e-9]
    assert measure.crossings(time, [0.0, 1.2], 0.3, "rise") == pytest.approx([2.5e-9])


def test_crossing_keeps_the_edge():
    time = [0.0, 10e-9, 20e-9]
    values = [0.0, 1.2, 0.0]
    assert measure.crossings(time, values, 0.6, "rise") == pytest.approx([5e-9])
    assert measure.crossings(time, values, 0.6, "fall") == pytest.approx([15e-9])


# STROBE TO VALID

def test_strobe_to_valid_known_answer():
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall"), (120e-9, "rise"), (145e-9, "fall")])
    _, bit = pulse_train([(26e-9, "rise"), (129e-9, "fall")])
    assert measure.strobe_to_valid(time, strobe, bit, VDD, ["rise", "fall"]) == pytest.approx(9e-9, rel=0.01)


def test_strobe_to_valid_takes_the_worst_in_either_order():
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall"), (120e-9, "rise"), (145e-9, "fall")])
    _, slow_first = pulse_train([(29e-9, "rise"), (126e-9, "fall")])
    _, slow_last = pulse_train([(26e-9, "rise"), (129e-9, "fall")])
    assert measure.strobe_to_valid(time, strobe, slow_first, VDD, ["rise", "fall"]) == pytest.approx(9e-9, rel=0.01)
    assert measure.strobe_to_valid(time, strobe, slow_last, VDD, ["rise", "fall"]) == pytest.approx(9e-9, rel=0.01)


def test_strobe_to_valid_refuses_a_bit_off_its_rail():
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall"), (120e-9, "rise"), (145e-9, "fall")])
    bit = [0.5] * len(time)
    with pytest.raises(measure.MeasureError, match="not within 10 %"):
        measure.strobe_to_valid(time, strobe, bit, VDD, ["rise", "fall"])


def test_strobe_to_valid_refuses_a_missing_edge():
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall"), (120e-9, "rise"), (145e-9, "fall")])
    _, bit = pulse_train([(26e-9, "rise")])
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.strobe_to_valid(time, strobe, bit, VDD, ["rise", "fall"])


def test_strobe_to_valid_refuses_a_swapped_edge():
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall"), (120e-9, "rise"), (145e-9, "fall")])
    _, bit = pulse_train([(26e-9, "rise"), (129e-9, "fall")])
    with pytest.raises(measure.MeasureError):
        measure.strobe_to_valid(time, strobe, bit, VDD, ["fall", "rise"])


# DECISION LEVELS

def test_decision_levels_known_answer():
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall"), (120e-9, "rise"), (145e-9, "fall")])
    _, falling = pulse_train([(25e-9, "fall"), (45e-9, "rise")])
    high = [VDD] * len(time)
    # set_b falls after the first strobe, clr_b stays high; 20 ns later set_b sits at 0 V.
    rails = [{"set_b": 0.0, "clr_b": VDD}]
    assert measure.decision_levels(time, strobe, {"set_b": falling, "clr_b": high}, rails, VDD) == pytest.approx(0.0)
    sagging = [VDD - 0.12 if 30e-9 < moment < 50e-9 else VDD for moment in time]
    assert measure.decision_levels(time, strobe, {"set_b": falling, "clr_b": sagging}, rails, VDD) == pytest.approx(10.0)


def test_decision_levels_takes_the_worst_in_either_order():
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall"), (120e-9, "rise"), (145e-9, "fall")])
    low = [0.0] * len(time)
    early = [0.24 if moment < 100e-9 else 0.06 for moment in time]
    late = [0.06 if moment < 100e-9 else 0.24 for moment in time]
    rails = [{"node": 0.0}, {"node": 0.0}]
    assert measure.decision_levels(time, strobe, {"node": early}, rails, VDD) == pytest.approx(20.0)
    assert measure.decision_levels(time, strobe, {"node": late}, rails, VDD) == pytest.approx(20.0)
    assert measure.decision_levels(time, strobe, {"node": low}, rails, VDD) == pytest.approx(0.0)


def test_decision_levels_judges_the_expected_rail():
    # A wrong decision, a node at the other rail, counts as 100 %.
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall")])
    high = [VDD] * len(time)
    assert measure.decision_levels(time, strobe, {"set_b": high}, [{"set_b": 0.0}], VDD) == pytest.approx(100.0)


def test_decision_levels_refuses_a_missing_strobe():
    time, strobe = pulse_train([(20e-9, "rise"), (45e-9, "fall")])
    low = [0.0] * len(time)
    with pytest.raises(measure.MeasureError, match="1 strobes for 2"):
        measure.decision_levels(time, strobe, {"node": low}, [{"node": 0.0}, {"node": 0.0}], VDD)


def test_delay_post_needs_five_columns(tmp_path):
    (tmp_path / "delay.txt").write_text("time v(strobe) v(bit)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(measure.MeasureError, match="3 columns"):
        measure.main(["delay", "--folder", str(tmp_path), "--vdd", "1.2"])


# READ

def test_read_errors_counts_each_wrong_bit():
    pattern = 0xAAAA
    levels = [VDD * (pattern >> index & 1) for index in range(16)]
    assert measure.read_errors(levels, VDD, pattern, VDD) == 0
    levels[3], levels[4] = 0.0, VDD
    assert measure.read_errors(levels, VDD, pattern, VDD) == 2


def test_read_errors_counts_an_unresolved_level_and_a_missing_read():
    levels = [VDD * (0xAAAA >> index & 1) for index in range(16)]
    levels[0] = VDD / 2
    assert measure.read_errors(levels, VDD, 0xAAAA, VDD) == 1
    assert measure.read_errors(levels, 0.0, 0xAAAA, VDD) == 16


def test_average_of_a_ramp_and_its_window():
    time = [0.0, 1e-6, 2e-6]
    values = [0.0, 1.0, 2.0]
    assert measure.average(time, values, 0.0, 2e-6) == pytest.approx(1.0)
    assert measure.average(time, values, 1e-6, 2e-6) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.average(time, values, 1e-6, 3e-6)


def test_read_errors_counts_every_bit_of_a_read_that_raised_err():
    levels = [VDD * (0xAAAA >> index & 1) for index in range(16)]
    assert measure.read_errors(levels, VDD, 0xAAAA, VDD, err=0.0) == 0
    assert measure.read_errors(levels, VDD, 0xAAAA, VDD, err=VDD) == 16


def write_read_files(folder, done_rise=3e-6, err=0.0):
    names = ["time", "i(vdd)", "v(start)", "v(sel0)", "v(done)"]
    rows = [[0.0, -100e-6, 0.0, 0.0, 0.0], [0.2e-6, -100e-6, 1.2, 0.0, 0.0], [1e-6, -100e-6, 1.2, 1.2, 0.0],
            [2e-6, -300e-6, 0.0, 0.0, 0.0], [done_rise, -300e-6, 0.0, 0.0, 1.2]]
    (folder / "read_wave.txt").write_text(
        "\n".join([" ".join(names)] + [" ".join(map(str, row)) for row in rows]) + "\n")
    finals = ["time", *(f"v(data{index})" for index in range(16)), "v(done)", "v(err)"]
    levels = [VDD * (0xAAAA >> index & 1) for index in range(16)]
    (folder / "read_final.txt").write_text(
        " ".join(finals) + "\n" + " ".join(map(str, [done_rise, *levels, VDD, err])) + "\n")


def test_read_post_prints_supply_current_and_read_time(tmp_path, capsys):
    write_read_files(tmp_path)
    measure.main(["read", "--folder", str(tmp_path), "--vdd", "1.2"])
    printed = capsys.readouterr().out.split("\n")
    assert printed[0] == "errors = 0"
    # From the rise of sel0 (0.6 us) to the rise of done (2.5 us): 390 pC in 1.9 us.
    assert float(printed[1].split("=")[1]) == pytest.approx(390 / 1.9, rel=0.001)
    # start crosses 0.6 V at 0.1 us and done at 2.5 us.
    assert printed[2].startswith("read_time = ")
    assert float(printed[2].split("=")[1]) == pytest.approx(2.4, rel=0.001)


def test_read_post_counts_a_read_that_raised_err(tmp_path, capsys):
    write_read_files(tmp_path, err=VDD)
    measure.main(["read", "--folder", str(tmp_path), "--vdd", "1.2"])
    assert capsys.readouterr().out.split("\n")[0] == "errors = 16"


def test_read_time_known_answer_and_the_first_done_after_start():
    time = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    start = [0.0, 1.2, 1.2, 0.0, 0.0]
    done = [1.2, 0.0, 0.0, 1.2, 1.2]
    # done's rise at 2.5 us counts; its level at time 0, before start, does not.
    assert measure.read_time(time, start, done, VDD) == pytest.approx(2e-6)


def test_read_time_refuses_a_read_that_never_starts_or_ends():
    time = [0.0, 1e-6, 2e-6]
    with pytest.raises(measure.MeasureError, match="start never rises"):
        measure.read_time(time, [0.0] * 3, [0.0, 0.0, 1.2], VDD)
    with pytest.raises(measure.MeasureError, match="done never rises"):
        measure.read_time(time, [0.0, 1.2, 1.2], [0.0] * 3, VDD)


# MARGIN READ

def margin_lines(words):
    """Levels of one read a mode, the mode code first."""
    lines = []
    for mode, word in words.items():
        lines += [f"{mode} {index} {VDD * (word >> index & 1)}" for index in range(16)]
    return lines


def test_margin_errors_known_answer(tmp_path):
    path = tmp_path / "margin_levels.txt"
    patterns = measure.MARGIN_PATTERNS
    path.write_text("\n".join(margin_lines(patterns)) + "\n")
    assert measure.margin_errors(path, VDD, patterns) == {0: 0, 1: 0, 2: 0}
    # MR0 reading like normal mode: bits 0 and 4, 8, 12 wrong, an eighth of a word each.
    path.write_text("\n".join(margin_lines({0: 0xCCCC, 1: 0xCCCC, 2: 0x8888})) + "\n")
    assert measure.margin_errors(path, VDD, patterns) == {0: 0, 1: 4, 2: 0}


def test_margin_errors_of_one_read_against_its_own_mode(tmp_path):
    path = tmp_path / "margin_levels.txt"
    patterns = measure.MARGIN_PATTERNS
    # MR1's word held against MR0's is wrong in bits 1 and 2 of each nibble
    path.write_text("\n".join(margin_lines({1: 0x8888})) + "\n")
    assert measure.margin_errors(path, VDD, patterns) == {1: 8}
    path.write_text("\n".join(margin_lines({2: 0x8888})) + "\n")
    assert measure.margin_errors(path, VDD, patterns) == {2: 0}


def test_margin_errors_in_either_order_of_lines(tmp_path):
    path = tmp_path / "margin_levels.txt"
    patterns = measure.MARGIN_PATTERNS
    lines = margin_lines({0: 0xCCCC, 1: 0xEEEE, 2: 0x0000})
    path.write_text("\n".join(reversed(lines)) + "\n")
    assert measure.margin_errors(path, VDD, patterns) == {0: 0, 1: 0, 2: 4}


def test_margin_post_prints_each_mode_and_the_sum(tmp_path, capsys):
    path = tmp_path / "margin_levels.txt"
    path.write_text("\n".join(margin_lines({0: 0xCCCC, 1: 0xEEEE, 2: 0x8889})) + "\n")
    measure.main(["margin", "--folder", str(tmp_path), "--vdd", "1.2"])
    printed = capsys.readouterr().out.split("\n")
    assert printed[:4] == ["errors_normal = 0", "errors_low = 0", "errors_high = 1", "errors = 1"]
    path.write_text("\n".join(margin_lines({1: 0xEEEF})) + "\n")
    measure.main(["margin", "--folder", str(tmp_path), "--vdd", "1.2"])
    assert capsys.readouterr().out.split("\n")[:2] == ["errors_low = 1", "errors = 1"]


def test_margin_errors_refuses_a_missing_bit_or_garbled_line(tmp_path):
    path = tmp_path / "margin_levels.txt"
    patterns = measure.MARGIN_PATTERNS
    lines = margin_lines(patterns)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="mode 2 lacks bit 15"):
        measure.margin_errors(path, VDD, patterns)
    path.write_text("\n".join(lines + ["1 2"]) + "\n")
    with pytest.raises(measure.MeasureError, match="not 'mode bit level'"):
        measure.margin_errors(path, VDD, patterns)
    path.write_text("\n".join(lines + ["1 16 1.2"]) + "\n")
    with pytest.raises(measure.MeasureError, match="not 'mode bit level'"):
        measure.margin_errors(path, VDD, patterns)
    path.write_text("\n".join(lines + ["3 0 1.2"]) + "\n")
    with pytest.raises(measure.MeasureError, match="no expected word for mode 3"):
        measure.margin_errors(path, VDD, patterns)
    path.write_text("\n")
    with pytest.raises(measure.MeasureError, match="no read"):
        measure.margin_errors(path, VDD, patterns)
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.margin_errors(tmp_path / "absent.txt", VDD, patterns)


# PROGRAM AND VERIFY

CYCLE = 25e-9


def verify_run(blows, pulses=(1e-6, 2e-6, 4e-6), step=1e-9, overlap=False, stray_psel=False, skip_verify=None):
    """The waveforms of a program-and-verify run of bit 7, as the sequencer drives them, with
    1 ns edges. Intervals of each line are built first, then sampled."""
    lines = {name: [] for name in ("v(prog_en)", "v(prog_sel7)", "v(bias_en)", "v(tap_hi)", "v(sel7)", "v(strobe)", "v(bit)")}
    moment = 200e-9
    for number, length in enumerate(pulses):
        lines["v(prog_sel7)"].append((moment, moment + CYCLE + length + 2 * CYCLE))
        lines["v(prog_en)"].append((moment + CYCLE, moment + CYCLE + length))
        moment += 4 * CYCLE + length
        bias = moment + CYCLE
        end = bias + 21 * CYCLE + 4 * CYCLE
        if overlap and number == 0:
            bias -= 8 * CYCLE
        if skip_verify != number:
            lines["v(bias_en)"].append((bias, end + CYCLE))
            lines["v(tap_hi)"].append((bias, end + CYCLE))
            lines["v(sel7)"].append((bias + 21 * CYCLE, end))
            lines["v(strobe)"].append((end - CYCLE, end))
            if blows and number == len(pulses) - 1:
                lines["v(bit)"].append((end - CYCLE + 2e-9, end + 10 * CYCLE))
        moment = end + 2 * CYCLE
    stop = moment + 4 * CYCLE
    lines["v(done)"] = [(moment, stop + 1)]
    lines["v(data7)"] = [] if blows else [(moment - CYCLE, stop + 1)]
    lines["psel_others"] = [(300e-9, 340e-9)] if stray_psel else []
    for name in ("v(err)", "v(busy)", "sel_others", "data_others"):
        lines[name] = []
    time = [index * step for index in range(round(stop / step) + 1)]
    wave = {"time": time, "v(blows)": [float(blows)] * len(time)}
    for name, spans in lines.items():
        values = []
        for moment in time:
            level = 0.0
            for rise, fall in spans:
                level = max(level, VDD * min(1.0, max(0.0, (moment - rise) / 1e-9)) * min(1.0, max(0.0, (fall - moment) / 1e-9)))
            values.append(level)
        wave[name] = values
    return wave


@pytest.mark.parametrize("blows", [True, False])
def test_verify_of_the_expected_sequence_has_no_error(blows):
    pulses = (1e-6,) if blows else (1e-6, 2e-6, 4e-6)
    errors, count, fail = measure.verify_errors(verify_run(blows, pulses), VDD, blows)
    assert (errors, count, fail) == (0, len(pulses), 0 if blows else 1)


def test_verify_counts_retries_that_are_not_doubled():
    errors, count, _ = measure.verify_errors(verify_run(False, (1e-6,) * 3), VDD, False)
    assert count == 3 and errors == 2


def test_verify_counts_a_link_that_blows_late_or_never():
    errors, _, _ = measure.verify_errors(verify_run(False), VDD, True)
    assert errors >= 3


def test_verify_counts_prog_en_with_bias_en_a_stray_select_and_a_missing_read():
    assert measure.verify_errors(verify_run(False, overlap=True), VDD, False)[0] >= 1
    assert measure.verify_errors(verify_run(False, stray_psel=True), VDD, False)[0] == 1
    assert measure.verify_errors(verify_run(False, skip_verify=1), VDD, False)[0] >= 2


def test_verify_post_prints_errors_pulses_and_the_fail_bit(tmp_path, capsys):
    wave = verify_run(True, (1e-6,), step=2e-9)
    names = list(wave)
    rows = [" ".join(names)] + [" ".join(f"{wave[name][index]:.6g}" for name in names) for index in range(len(wave["time"]))]
    (tmp_path / "verify_wave.txt").write_text("\n".join(rows) + "\n")
    measure.main(["verify", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert capsys.readouterr().out.split("\n")[:3] == ["errors = 0", "pulses = 1", "fail_bit7 = 0"]


# GARBLED INPUT

def test_a_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.load(CASES / "wave_garbled.txt")
    with pytest.raises(measure.MeasureError, match="values for 3 columns"):
        measure.load(CASES / "wave_short_row.txt")


def test_a_missing_file_or_column_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.load(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column({"time": [0.0]}, "v(bit)")


def test_a_missing_supply_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="supply voltage"):
        measure.main(["delay", "--folder", str(tmp_path), "--vdd", "nan"])
