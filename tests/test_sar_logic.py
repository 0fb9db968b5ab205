"""SAR logic under Icarus against the behavioural loop"""

import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
import pytest

from cadris.array.cdac import ports as array_ports
from cadris.core import logic
from cadris.study import convert, weights as weightset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HAND = CASES / "w4_hand.json"
HAND_CASE = CASES / "sar_logic_hand.md"
COMMITTED = ROOT / "rtl" / "sar_logic.v"

# Testbench timing (ns)
PERIOD = 16.0
HIGH = 8.0
DECIDE = 3.0
LATE_DECIDE = 7.5

# Comparator codes of the testbench
NEGATIVE, POSITIVE, STALL, BOTH_LOW, FLIP_THROUGH_RESET, FLIP, LATE, RESIDUE, FLIP_UP, AT_FALL, RACE = range(11)
TAKEN = {NEGATIVE: 0, POSITIVE: 1, FLIP_THROUGH_RESET: 1, FLIP: 1, LATE: 1, FLIP_UP: 0}


def tool(name):
    """A tool the check needs; a missing one fails the check."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the SAR logic can't be checked")
    return path


@pytest.fixture(scope="module")
def hand():
    return weightset.load(HAND)


@pytest.fixture(scope="module")
def ten_bit():
    return weightset.weight_set(10, 2)


# Expected plates and controls

def start_levels(data):
    """Bottom-plate levels after sampling, 1 for VREF and 0 for VSS, in sar_core's port order."""
    levels = {}
    for port in array_ports(data):
        if port.startswith("B"):
            levels[port] = 0 if port.endswith("T") or port[2] == "B" else 1
    return levels


def levels_after(data, decisions):
    """Levels after each decision but the last, switched as convert.decisions() switches them."""
    levels = start_levels(data)
    history = []
    for number, decision in enumerate(decisions[:-1], start=1):
        if number <= data["split_msbs"]:
            if decision:
                levels[f"BPB{number}"], levels[f"BNA{number}"] = 1, 0
            else:
                levels[f"BPA{number}"], levels[f"BNB{number}"] = 0, 1
        elif decision:
            levels[f"BN{number}"] = 0
        else:
            levels[f"BP{number}"] = 0
        history.append(dict(levels))
    return history


def control_word(levels):
    """The testbench's control vector, DPA1 first: a control is high where its plate is at VSS."""
    return "".join("0" if level else "1" for level in levels.values())


def capacitance(data):
    """Each bottom-plate port's capacitance in LSB."""
    unit = data.get("unit_lsb", 1)
    sizes = {}
    for port in array_ports(data):
        if port == "BPT" or port == "BNT":
            sizes[port] = data["termination"] * unit
        elif port.startswith("B"):
            number = int(re.sub(r"\D", "", port))
            group = data["groups"][number - 1] * unit
            sizes[port] = group / 2 if number <= data["split_msbs"] else group
    return sizes


def residue(data, levels, input_lsb):
    """What the comparator sees in LSB, TOPN less TOPP, from the plate levels (convert's formula)."""
    sizes = capacitance(data)
    return input_lsb + sum(size * ((1 - levels[port]) if port[1] == "P" else -(1 - levels[port]))
                           for port, size in sizes.items())


def inputs(data, count, seed):
    """Fixed-seed inputs in LSB a little past the window, on a 1/64 LSB grid off every threshold."""
    span = 2 ** (data["bits"] - 1) + 2
    rng = np.random.default_rng(seed)
    return (np.floor(rng.uniform(-1, 1, count) * span * 64) + 0.5) / 64


def loop_decisions(data, inputs_lsb):
    array = convert.ideal(data)
    return convert.decisions(array, np.asarray(inputs_lsb) * array.vref / data["total_lsb"])


# Icarus runs

@dataclass
class Conversion:
    decisions: list
    codes: list
    input_lsb: float = 0.0

    @property
    def defaults(self):
        return sum(code in (STALL, BOTH_LOW, AT_FALL) for code in self.codes)

    def change_time(self, number):
        """When the controls of decision number change, after the rising edge of its period."""
        code = self.codes[number - 1]
        if code in (STALL, BOTH_LOW, AT_FALL):
            return HIGH
        return LATE_DECIDE if code == LATE else DECIDE


@dataclass
class Run:
    states: list = field(default_factory=list)      # (time, SAMPLE, DONE, controls)
    dones: list = field(default_factory=list)       # (time, D, DEFAULTS)
    ended: bool = False
    timeout: bool = False


def rtl_for(data, folder):
    path = folder / "sar_logic.v"
    path.write_text(logic.render(data, "test weights"))
    return path


def compile_bench(data, rtl, folder):
    terms = [{"name": "D" + port[1:], "lsb": repr(float(size)), "sign": "+" if port[1] == "P" else "-"}
             for port, size in capacitance(data).items()]
    template = jinja2.Template((CASES / "sar_logic_tb.v.j2").read_text(), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    bench = folder / "sar_logic_tb.v"
    bench.write_text(template.render(decisions=data["decisions"], flag_width=data["decisions"].bit_length(),
                                     controls=logic.controls(data), terms=terms))
    binary = folder / "sar_logic_tb.vvp"
    result = subprocess.run([tool("iverilog"), "-g2005", "-Wall", "-o", str(binary), str(rtl), str(bench)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    return binary


def simulate(data, binary, conversions, folder):
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(f"{item.input_lsb!r} {' '.join(map(str, item.codes))}\n" for item in conversions))
    log = folder / "sar_logic.log"
    periods = (len(conversions) + 2) * (data["decisions"] + 2) + 8
    result = subprocess.run([tool("vvp"), "-n", str(binary), f"+stimulus={stimulus}",
                             f"+log={log}", f"+periods={periods}"], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    run = Run()
    for line in log.read_text().splitlines():
        fields = line.split()
        if fields[0] == "state":
            state = (round(float(fields[1]), 3), fields[2], fields[3], fields[4])
            if run.states and run.states[-1][0] == state[0]:
                run.states[-1] = state
            else:
                run.states.append(state)
        elif fields[0] == "done":
            run.dones.append((round(float(fields[1]), 3), fields[2], int(fields[3])))
        elif fields[0] == "end":
            run.ended = True
        elif fields[0] == "timeout":
            run.timeout = True
    return run


def sample_falls(run):
    falls, rises = [], []
    for before, after in zip(run.states, run.states[1:]):
        if before[1] == "1" and after[1] == "0":
            falls.append(after[0])
        if before[1] == "0" and after[1] == "1":
            rises.append(after[0])
    return falls, rises


def check_run(data, run, conversions):
    """Sequence, controls and their times, decisions and defaults of every conversion."""
    decisions = data["decisions"]
    length = (decisions + 2) * PERIOD
    assert run.ended and not run.timeout, "the testbench did not finish its conversions"
    falls, rises = sample_falls(run)
    assert len(falls) == len(conversions), f"SAMPLE fell {len(falls)} times for {len(conversions)} conversions"

    # SAMPLE high for two periods, a conversion every M + 2 periods
    for index, fall in enumerate(falls[1:]):
        assert fall - falls[index] == length, f"conversion {index + 1} took {fall - falls[index]} ns, not {length}"
        assert fall - rises[index] == 2 * PERIOD, f"SAMPLE was high {fall - rises[index]} ns before conversion {index + 2}"

    # Control changes: each decision's group, then the start levels one period before SAMPLE falls again
    start = control_word(start_levels(data))
    expected = []
    for fall, item in zip(falls, conversions):
        for number, levels in enumerate(levels_after(data, item.decisions), start=1):
            rise = fall + HIGH + (number - 1) * PERIOD
            expected.append((round(rise + item.change_time(number), 3), control_word(levels)))
        expected.append((fall + (decisions + 1) * PERIOD, start))
    before = [state for state in run.states if state[0] <= falls[0]]
    assert before[-1][3] == start, f"controls {before[-1][3]} at the first SAMPLE fall, not the start levels {start}"
    end = expected[-1][0]
    changes = [(time, word) for (time, *_, word), previous in zip(run.states[1:], run.states)
               if word != previous[3] and falls[0] < time <= end]
    for index, (got, wanted) in enumerate(zip(changes, expected)):
        assert got == wanted, f"control change {index + 1}: {got[1]} at {got[0]} ns, expected {wanted[1]} at {wanted[0]} ns"
    assert len(changes) == len(expected), f"{len(changes)} control changes, expected {len(expected)}"

    # Decisions and defaults at DONE, which rises as the last decision period ends
    assert len(run.dones) >= len(conversions)
    for index, (fall, item, (time, word, defaults)) in enumerate(zip(falls, conversions, run.dones)):
        assert time == fall + decisions * PERIOD + 1, f"conversion {index + 1}: DONE at {time - 1} ns"
        assert word == "".join(map(str, item.decisions)), f"conversion {index + 1}: D = {word}, loop {item.decisions}"
        assert defaults == item.defaults, f"conversion {index + 1}: DEFAULTS = {defaults}, expected {item.defaults}"


def loop_conversions(data, count, seed):
    values = inputs(data, count, seed)
    return [Conversion(list(map(int, row)), [RESIDUE] * data["decisions"], float(value))
            for value, row in zip(values, loop_decisions(data, values))]


# Generated file

def test_committed_logic_is_generated(ten_bit):
    text = COMMITTED.read_text()
    print(f"{COMMITTED.relative_to(ROOT)}: {len(text.splitlines())} lines")

    assert text == logic.render(ten_bit, "build/w10.json")
    assert "Generated by `cadris logic --weights build/w10.json`" in text.splitlines()[1]
    assert "`timescale 1ns / 1ps" in text


def test_expected_levels_follow_the_loop(ten_bit):
    values = inputs(ten_bit, 64, 3)
    rows = loop_decisions(ten_bit, values)
    for value, row in zip(values, rows):
        levels = [start_levels(ten_bit)] + levels_after(ten_bit, list(row))
        seen = [int(residue(ten_bit, level, value) > 0) for level in levels]
        assert seen == list(row), f"input {value} LSB"
    print(f"plate levels of {len(values)} inputs give the loop's decisions")


# Closed loop: the testbench's comparator sees the residue of the logic's own controls

def test_hand_set_against_loop(hand, tmp_path):
    conversions = loop_conversions(hand, 256, 41)
    run = simulate(hand, compile_bench(hand, rtl_for(hand, tmp_path), tmp_path), conversions, tmp_path)
    print(f"4-bit hand set: {len(conversions)} inputs, {len(run.states)} logged states")

    check_run(hand, run, conversions)
    codes = {tuple(item.decisions) for item in conversions}
    assert len(codes) > 10


def test_ten_bit_against_loop(ten_bit, tmp_path):
    conversions = loop_conversions(ten_bit, 256, 42)
    run = simulate(ten_bit, compile_bench(ten_bit, COMMITTED, tmp_path), conversions, tmp_path)
    print(f"10-bit set, {COMMITTED.relative_to(ROOT)}: {len(conversions)} inputs, {len(run.states)} logged states")

    check_run(ten_bit, run, conversions)
    for number in range(ten_bit["decisions"]):
        assert {item.decisions[number] for item in conversions} == {0, 1}, f"decision {number + 1} never flips"


# Faulty comparators, on the 10-bit set

def forced(codes):
    return Conversion([TAKEN.get(code, 0) for code in codes], list(codes))


def test_stalled_comparator(ten_bit, tmp_path):
    decisions = ten_bit["decisions"]
    rng = np.random.default_rng(5)
    conversions = []
    for number in range(decisions):
        codes = list(rng.integers(NEGATIVE, POSITIVE + 1, decisions))
        codes[number] = STALL
        conversions.append(forced(codes))
    conversions.append(forced([STALL] * decisions))
    conversions.append(forced([STALL, POSITIVE] * (decisions // 2) + [STALL] * (decisions % 2)))
    conversions += loop_conversions(ten_bit, 4, 6)
    run = simulate(ten_bit, compile_bench(ten_bit, COMMITTED, tmp_path), conversions, tmp_path)
    print(f"stalled comparator: {len(conversions)} conversions, DEFAULTS {[done[2] for done in run.dones]}")

    check_run(ten_bit, run, conversions)
    assert run.dones[decisions][1:] == ("0" * decisions, decisions)


def test_both_outputs_low_do_not_latch(ten_bit, tmp_path):
    decisions = ten_bit["decisions"]
    conversions = [forced([BOTH_LOW if index == number else POSITIVE for index in range(decisions)])
                   for number in range(decisions)]
    conversions.append(forced([BOTH_LOW] * decisions))
    run = simulate(ten_bit, compile_bench(ten_bit, COMMITTED, tmp_path), conversions, tmp_path)
    print(f"both outputs low: {len(conversions)} conversions, DEFAULTS {[done[2] for done in run.dones]}")

    check_run(ten_bit, run, conversions)
    assert [done[1].count("0") for done in run.dones[:decisions]] == [1] * decisions


def test_first_decision_holds(ten_bit, tmp_path):
    decisions = ten_bit["decisions"]
    conversions = [forced([FLIP_THROUGH_RESET] * decisions), forced([FLIP] * decisions), forced([FLIP_UP] * decisions),
                   forced([LATE, NEGATIVE] * (decisions // 2) + [LATE] * (decisions % 2))]
    run = simulate(ten_bit, compile_bench(ten_bit, COMMITTED, tmp_path), conversions, tmp_path)
    print(f"flipping and late comparator: {len(conversions)} conversions")

    check_run(ten_bit, run, conversions)
    assert [done[1] for done in run.dones[:3]] == ["1" * decisions, "1" * decisions, "0" * decisions]


def test_decision_at_falling_edge(ten_bit, tmp_path):
    decisions = ten_bit["decisions"]
    conversion = Conversion([0] * decisions, [AT_FALL] * decisions)
    run = simulate(ten_bit, compile_bench(ten_bit, COMMITTED, tmp_path), [conversion], tmp_path)
    conversion.decisions = [int(bit) for bit in run.dones[0][1]]
    print(f"decisions with the falling edge: D = {run.dones[0][1]}, DEFAULTS = {run.dones[0][2]}")

    check_run(ten_bit, run, [conversion])


def test_decision_racing_the_falling_edge(ten_bit, tmp_path):
    decisions = ten_bit["decisions"]
    expected = [1] * (decisions - 1) + [0]
    conversion = Conversion(expected, [RACE] * (decisions - 1) + [STALL])
    run = simulate(ten_bit, compile_bench(ten_bit, COMMITTED, tmp_path), [conversion], tmp_path)
    fall = sample_falls(run)[0][0]
    print(f"decisions racing the falling edge: D = {run.dones[0][1]}, DEFAULTS = {run.dones[0][2]}")

    assert run.ended and run.dones[0][1:] == ("".join(map(str, expected)), decisions)
    for number, levels in enumerate(levels_after(ten_bit, expected), start=1):
        before_next = [state for state in run.states if state[0] < fall + HIGH + number * PERIOD]
        assert before_next[-1][3] == control_word(levels), f"decision {number}: the plates do not follow D"


# Hand case

def hand_table():
    """Rows of the hand case's control table: (decision, input or residue, d, change time, controls)."""
    names, rows = None, []
    for line in HAND_CASE.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == "Decision k":
            names = cells
        elif names and (cells[0] == "start" or cells[0].isdigit()):
            row = dict(zip(names, cells))
            controls = "".join(row[name].replace(" ", "") for name in names if name.startswith("DP"))
            rows.append(row | {"controls": controls})
    assert rows, f"{HAND_CASE}: no control table"
    return names, rows


def test_hand_case(hand, tmp_path):
    names, rows = hand_table()
    input_lsb = float(re.search(r"x = ([+-][0-9.]+) LSB", HAND_CASE.read_text()).group(1))
    control_names = " ".join(name for name in names if name.startswith("DP")).split()
    assert control_names == logic.controls(hand)

    decisions = [int(row["d_k"]) for row in rows[1:]]
    conversion = Conversion(decisions, [RESIDUE] * hand["decisions"], input_lsb)
    run = simulate(hand, compile_bench(hand, rtl_for(hand, tmp_path), tmp_path), [conversion], tmp_path)
    check_run(hand, run, [conversion])
    fall = sample_falls(run)[0][0]
    print(f"hand case x = {input_lsb} LSB: decisions {decisions}, SAMPLE falls at {fall} ns")

    assert list(loop_decisions(hand, [input_lsb])[0]) == decisions
    for row in rows:
        number = 0 if row["Decision k"] == "start" else int(row["Decision k"])
        if number:
            levels = ([start_levels(hand)] + levels_after(hand, decisions))[number - 1]
            assert float(row["Residue (LSB)"]) == pytest.approx(residue(hand, levels, input_lsb))
        at = fall + float(row["Controls change (ns)"]) if row["Controls change (ns)"] != "none" else None
        states = [state for state in run.states if state[0] <= (at if at is not None else fall + number * PERIOD)]
        assert states[-1][3] == row["controls"], f"decision {number}: Icarus {states[-1][3]}, hand {row['controls']}"
        if at is not None and number:
            assert states[-1][0] == at, f"decision {number}: controls changed at {states[-1][0] - fall} ns after SAMPLE fell"
    assert run.dones[0][1:] == ("".join(map(str, decisions)), 0)


# Generator

def cadris(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "cadris.cli", *arguments], capture_output=True, text=True, cwd=cwd)


@pytest.mark.parametrize("case", ["missing", "not JSON", "wrong key", "no groups"])
def test_bad_weights_write_nothing(case, tmp_path):
    weights = tmp_path / "weights.json"
    text = HAND.read_text()
    if case == "not JSON":
        weights.write_text(text[:-20])
    elif case == "wrong key":
        weights.write_text(text.replace('"decisions": 5', '"decisions": 6'))
    elif case == "no groups":
        weights.write_text(re.sub(r'"groups": \[[^]]*\],', "", text))
    output = tmp_path / "sar_logic.v"
    result = cadris("logic", "--weights", str(weights), "-o", str(output))
    print(f"{case}: {result.stderr.strip()}")

    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert str(weights) in result.stderr
    assert not output.exists() and not list(tmp_path.glob(".*.part"))


def test_bad_weights_keep_old_output(tmp_path):
    output = tmp_path / "sar_logic.v"
    output.write_text("old\n")
    result = cadris("logic", "--weights", str(tmp_path / "none.json"), "-o", str(output))

    assert result.returncode != 0 and output.read_text() == "old\n"


@pytest.mark.parametrize("bits", [8, 12])
def test_other_sets(bits, tmp_path):
    weights = tmp_path / f"w{bits}.json"
    assert cadris("weights", "--bits", str(bits), "--split-msbs", "2", "-o", str(weights)).returncode == 0
    rtl = tmp_path / "sar_logic.v"
    result = cadris("logic", "--weights", str(weights), "-o", str(rtl))
    assert result.returncode == 0, result.stderr
    data = weightset.load(weights)
    print(f"{bits}-bit set: {result.stdout.splitlines()[0]}")

    conversions = loop_conversions(data, 64, bits)
    run = simulate(data, compile_bench(data, rtl, tmp_path), conversions, tmp_path)
    check_run(data, run, conversions)
    assert f"[{data['decisions'] - 1}:0] D" in rtl.read_text()


# Synthesis

def synthesize(rtl):
    return subprocess.run([tool("yosys"), "-p",
                           f"read_verilog {rtl}; synth -top sar_logic; check -assert; stat"],
                          capture_output=True, text=True)


def test_synthesis():
    result = synthesize(COMMITTED)
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(\$_\w+)", result.stdout, re.MULTILINE)}
    print(f"yosys: {', '.join(f'{count} {name}' for name, count in cells.items())}")

    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert cells, "yosys printed no cell statistics"
    assert not [name for name in cells if "LATCH" in name.upper() or "_SR" in name.upper()]
    assert "latch inferred" not in result.stdout.lower()
    assert sum(count for name, count in cells.items() if "DFF" in name) > 0


def test_synthesis_finds_a_latch(tmp_path):
    rtl = tmp_path / "sar_logic.v"
    text = COMMITTED.read_text()
    rtl.write_text(text.replace("    always @(posedge positive or posedge clear)",
                                "    reg held;\n    always @(*) if (CLK) held = OUTP;\n\n"
                                "    always @(posedge positive or posedge clear)"))
    result = synthesize(rtl)

    assert "latch inferred" in result.stdout.lower() or "DLATCH" in result.stdout
