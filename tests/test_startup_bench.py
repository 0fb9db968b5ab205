"""Start-up bench: three conversions of a stub sar_core under ngspice and Icarus after the supply ramp"""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadris.core import startup
from cadris.files import InputError
from cadris.study import convert
from cadris.study import weights as weightset

from benchlib import stub_latched

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
STUB_CORE = CASES / "stub_sar_core.spice"
NEVER_DONE = CASES / "carry_never_done.v"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
VREF = 1.8
UNIT_F = 10e-15
PARASITIC_F = 370e-15
KICK_F = 2e-15


@pytest.fixture(scope="module")
def data():
    return weightset.weight_set(10, 2)


def lsb(data):
    return VREF / data["total_lsb"]


def offset_volts(data, codes):
    """Comparator offset at the top plates that moves the input by codes LSB. The stub's top plates carry
    the array, its parasitic and the two kick capacitors."""
    plate = data["total_units"] * UNIT_F
    return codes * lsb(data) * plate / (plate + PARASITIC_F + KICK_F)


def header(folder, text="* stub\n.option seed=1\n.temp 27\n.param vdd=1.8\n", name="header.spice"):
    path = folder / name
    path.write_text(text)
    return path


def stub_run(tmp_path, *options, offset=0.0, rtl=None, netlist=None, head=None, weights=None):
    """The command on the stub core, with a stale record in the work folder that every run must remove."""
    if weights is None:
        weights = tmp_path / "w10.json"
        weightset.save(weightset.weight_set(10, 2), weights)
    if netlist is None:
        netlist = tmp_path / "cells.spice"
        netlist.write_text(stub_latched(STUB_CORE.read_text(), offset))
    work = tmp_path / "work"
    work.mkdir(exist_ok=True)
    (work / startup.RECORD).write_text("{\"stale\": true}\n")
    command = [sys.executable, "-m", "cadris.core.startup", "--netlist", str(netlist), "--header", str(head or header(tmp_path)),
               "--work", str(work), "--weights", str(weights), *options]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done, dict(FIGURE.findall(done.stdout)), work / startup.RECORD


def failed_alone(done, record, message):
    """Exit 2, the reason in one line, no figure and no record."""
    assert done.returncode == 2
    assert message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not FIGURE.search(done.stdout)
    assert not record.exists()


# Inputs of the loop

@pytest.mark.parametrize("code", [0, 1, 300, 511, 512, 700, 1022, 1023])
def test_middle_of_each_code(data, code):
    inputs, codes = startup.middle_inputs(data, VREF, [code])
    array = convert.ideal(data, vref=VREF)
    edges = [inputs[0] - 0.45 * lsb(data), inputs[0] + 0.45 * lsb(data)]
    print(f"code {code}: middle at {inputs[0] / lsb(data):+.4f} LSB, loop code {codes[0]}")
    assert codes == [code]
    if 0 < code < 1023:
        assert list(convert.codes(array, edges)) == [code, code]


@pytest.mark.parametrize("values, message", [
    (["700", "300"], "2 codes given"),
    (["700", "300", "700", "1"], "4 codes given"),
    (["700", "1024", "700"], "1024 lies outside 0 to 1023"),
    (["-1", "300", "700"], "-1 lies outside"),
    (["700", "3x0", "700"], "3x0 is not a whole number"),
])
def test_bad_codes(data, values, message):
    with pytest.raises(InputError, match=message):
        startup.read_codes(values, data)


# The deck

def test_committed_deck_fits_the_weights(data):
    text = (ROOT / startup.DECK).read_text()
    startup.check_deck(text, data, startup.DECK)
    deck = startup.startup_deck(text, "/run/header.spice", "/run/cells.spice", [1e-3, -2e-3, 3e-3], 250)
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert ".param vin1 = 1.000000000e-03" in deck and ".param vin3 = 3.000000000e-03" in deck
    assert ".param ramp = 250n" in deck
    assert 'sim_args=["sar_logic.vvp"]' in deck


@pytest.mark.parametrize("before, after, message", [
    ("+ clk clkb outp outn vdd vss sar_core", "+ clkb clk outp outn vdd vss sar_core", "Xdut"),
    ("dpt_d dnt_d\n+ d1_d", "dnt_d dpt_d\n+ d1_d", "Alogic"),
    (".param vin2 = 0\n", "", ".param vin2"),
    (".param ramp = 400n\n", "", ".param ramp"),
    (".include cells.spice\n", "", "cells.spice"),
])
def test_deck_that_does_not_fit(data, before, after, message):
    text = (ROOT / startup.DECK).read_text()
    assert before in text
    with pytest.raises(InputError, match=re.escape(message)):
        startup.check_deck(text.replace(before, after, 1), data, "startup.sp")


# Reading the log

def log(data, rises=3, **changes):
    lines = ["step2 = 4.98e-07", "step3 = 7.06e-07"]
    for k in range(1, rises + 1):
        values = {"t_sample": f"{(273 + 208 * k) * 1e-9:e}", "t_done": f"{(449 + 208 * k) * 1e-9:e}"}
        values |= {f"decision{index}": f"{VREF * (index % 2):e}" for index in range(1, data["decisions"] + 1)}
        values |= {f"defaults{bit}": f"{VREF * (bit == 0):e}" for bit in range(4)}
        for name, value in values.items():
            lines.append(f"{name}_{k:<10d}= {changes.get(f'{name}_{k}', value)}")
    return "\n".join(lines) + "\n"


def test_read_three_conversions(data):
    text = log(data)
    conversions = startup.read_conversions(text, data, VREF, "run.log")
    steps = startup.check_steps(text, conversions, "run.log")
    print(conversions, steps)
    assert [conversion["decisions"] for conversion in conversions] == [[index % 2 for index in range(1, 12)]] * 3
    assert [conversion["defaults"] for conversion in conversions] == [1, 1, 1]
    assert conversions[2]["done_s"] == pytest.approx(1073e-9)


@pytest.mark.parametrize("rises", [0, 1, 2])
def test_done_rising_fewer_than_three_times(data, rises):
    with pytest.raises(InputError, match=f"DONE rose {rises} times, not 3"):
        startup.read_conversions(log(data, rises), data, VREF, "run.log")


@pytest.mark.parametrize("changes, message", [
    ({"decision4_2": "0.9"}, "decision4 = 0.9 V is neither 0 nor VDD"),
    ({"defaults1_3": "garbled"}, "defaults1 = garbled is not a number"),
    ({"t_done_1": "nan"}, "t_done_1 = nan is not a number"),
])
def test_garbled_levels(data, changes, message):
    with pytest.raises(InputError, match=message):
        startup.read_conversions(log(data, **changes), data, VREF, "run.log")


def test_input_step_outside_sample_low(data):
    text = log(data).replace("step3 = 7.06e-07", "step3 = 8.70e-07")
    conversions = startup.read_conversions(text, data, VREF, "run.log")
    with pytest.raises(InputError, match="the input to conversion 3 steps at 870.00 ns, outside SAMPLE low"):
        startup.check_steps(text, conversions, "run.log")


# Whole runs under ngspice and Icarus, on the behavioural stand-in for sar_core

needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("iverilog")), reason="ngspice and iverilog run the conversions")


@needs_tools
def test_ideal_stub_gives_the_loop_codes(tmp_path):
    done, figures, record = stub_run(tmp_path)
    assert done.returncode == 0
    assert figures == {"code_error": "0", "defaults": "0"}
    found = json.loads(record.read_text())
    assert [conversion["loop_code"] for conversion in found["conversions"]] == [700, 300, 700]
    assert [conversion["code"] for conversion in found["conversions"]] == [700, 300, 700]
    # DONE 1 ns after the 13th, 26th and 39th falling CLK edges from 448 ns
    assert np.allclose([conversion["done_s"] for conversion in found["conversions"]], [657e-9, 865e-9, 1073e-9], atol=0.5e-9)


@needs_tools
@pytest.mark.parametrize("codes", [1, 2])
def test_offset_moves_the_codes(tmp_path, data, codes):
    offset = offset_volts(data, codes)
    inputs, _ = startup.middle_inputs(data, VREF, startup.CODES)
    shifted = convert.ideal(data, unit=UNIT_F, parasitic=PARASITIC_F + KICK_F, vref=VREF, offset=offset)
    print(f"offset {offset * 1e3:.4f} mV at the top plates; the loop with it gives {list(convert.codes(shifted, inputs))}")
    assert list(convert.codes(shifted, inputs)) == [code + codes for code in startup.CODES]

    done, figures, record = stub_run(tmp_path, offset=offset)
    assert done.returncode == 0
    assert figures == {"code_error": str(codes), "defaults": "0"}
    found = json.loads(record.read_text())
    assert [conversion["error"] for conversion in found["conversions"]] == [codes] * 3


@needs_tools
def test_logic_that_never_raises_done(tmp_path):
    done, _, record = stub_run(tmp_path, rtl=NEVER_DONE)
    failed_alone(done, record, "DONE rose 0 times, not 3")


def test_bad_inputs_fail_before_any_run(tmp_path):
    weights = tmp_path / "w10.json"
    weightset.save(weightset.weight_set(10, 2), weights)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"bits\": 10, ")
    stub = tmp_path / "stub.spice"
    stub.write_text(STUB_CORE.read_text())
    cases = [
        ({"netlist": tmp_path / "none.spice"}, [], "none.spice"),
        ({"weights": garbled}, [], "garbled.json"),
        ({"head": header(tmp_path, "* no supply\n.temp 27\n", "no_supply.spice")}, [], "no .param vdd"),
        ({}, ["--codes", "700", "1024", "700"], "1024 lies outside 0 to 1023"),
        ({}, ["--codes", "700", "300"], "2 codes given"),
        ({}, ["--codes", "700", "300", "700", "300"], "4 codes given"),
        ({}, ["--ramp-ns", "-5"], "--ramp-ns: -5 must be a positive time"),
        ({}, ["--bogus"], "unrecognized arguments"),
    ]
    for files, options, message in cases:
        print(f"expecting: {message}")
        done, _, record = stub_run(tmp_path, *options, **({"netlist": stub, "weights": weights} | files))
        failed_alone(done, record, message)
        assert not done.stdout.strip()
