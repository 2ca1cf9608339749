"""The OTA benches against stand-in OTAs of ideal elements of known gain, offset, current and loop."""
import cmath
import math
import os
import re

import pytest

import ngspice

PORTS = "inp inn out vbp vbpc vbn vbnc vdd vss"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def bench(name, **values):
    """The deck with the shared bias stand-in reached from the project's root, as signoff does with $ROOT."""
    return ngspice.deck(name, **values).replace("$ROOT", ngspice.ROOT)


# The nets that ota_ac reads for its load cascode replica: mid_a 150 mV under vdd, ref at 0.9 V
LOAD_SOURCE_DRAIN_MV = 150
LOAD_NETS = f"""Xload vdd standin_load
Vref ref vss 0.9
"""
LOAD = f""".subckt standin_load vdd
Vmid mid_a vdd -{LOAD_SOURCE_DRAIN_MV / 1000}
.ends standin_load
"""


def amplifier(gain_db, offset_mv, idd_ua, rest):
    """A transconductor of 1 uS into a resistor to `rest`: DC gain gain_db, balanced with inp offset_mv above
    inn, drawing idd_ua from vdd."""
    gain = 10 ** (gain_db / 20)
    return LOAD + f""".subckt ota {PORTS}
Voffset shifted inn {offset_mv}m
Gm vss out inp shifted 1u
Rout out rest {gain * 1e6}
Vrest rest vss {rest}
Isupply vdd vss {idd_ua}u
{LOAD_NETS}.ends ota
"""


def loop_standin(gm, rout, pole_hz, offset_mv=0):
    """A transconductor gm with a second pole at pole_hz before it, into rout to 0.6 V, balanced with inp
    offset_mv above inn."""
    return f""".subckt ota {PORTS}
Voffset shifted inn {offset_mv}m
Ginput vss x inp shifted 1
Rx x vss 1
Cx x vss {1 / (2 * math.pi * pole_hz)}
Gm vss out x vss {gm}
Rout out rest {rout}
Vrest rest vss 0.6
.ends ota
"""


STUCK_HIGH = LOAD + f".subckt ota {PORTS}\nRstuck out vdd 1k\n{LOAD_NETS}.ends ota\n"
STUCK_LOW = LOAD + f".subckt ota {PORTS}\nRstuck out vss 1k\n{LOAD_NETS}.ends ota\n"


def value(text):
    number, unit = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower()).groups()
    return float(number) * (SUFFIX[unit] if unit else 1)


def element(deck, name):
    """The value of a two-terminal element of the deck, such as Cint, in SI units."""
    found = re.findall(rf"^{name} \S+ \S+ (\S+)$", deck, re.M)
    assert len(found) == 1, (name, found)
    return value(found[0])


def loop_gain(deck, gm, rout, pole_hz, f):
    """The stand-in's loop in the bench's integrator: gm with its pole, into rout and the loads at out,
    fed back to inn through Cint and Rhold against the capacitance at inn."""
    s = 2j * math.pi * f
    feedback = s * element(deck, "Cint") + 1 / element(deck, "Rhold")
    shunt = s * (element(deck, "Cbottom") + element(deck, "Cswitch"))
    load = 1 / rout + s * (element(deck, "Cshield") + element(deck, "Ccmp"))
    series = feedback * shunt / (feedback + shunt)
    beta = feedback / (feedback + shunt)
    return gm / (1 + s / (2 * math.pi * pole_hz)) * beta / (load + series)


def margin(deck, gm, rout, pole_hz):
    """Crossing (kHz) and phase margin (degrees) of loop_gain, by bisection on |t| = 1."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(deck, gm, rout, pole_hz, middle)) > 1:
            low = middle
        else:
            high = middle
    return low / 1e3, 180 + math.degrees(cmath.phase(loop_gain(deck, gm, rout, pole_hz, low)))


@pytest.mark.parametrize("gain_db,offset_mv,vout", [(50.3, 1.5, 0.3), (49.7, -1.5, 0.9)])
def test_ac_reads_known_gain_and_offset(tmp_path, gain_db, offset_mv, vout):
    """Just above and just below the 50 dB row, with an offset of each sign. The stand-in rests at vout, so
    holding it there takes exactly its offset, with no share of its finite gain."""
    figures = ngspice.run(tmp_path, bench("ota_ac", vout=vout), amplifier(gain_db, offset_mv, 2.0, vout))
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.1)
    assert (figures["gain_db"] >= 50) == (gain_db >= 50)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.001)
    assert figures["idd_ua"] == pytest.approx(2.0, abs=0.001)


def test_ac_offset_includes_finite_gain(tmp_path):
    """Resting at 0.6 V and held 0.32 V lower at 0.28 V, a gain of 40 dB takes inp 3.2 mV further below inn
    than its offset alone."""
    figures = ngspice.run(tmp_path, bench("ota_ac", vout=0.28), amplifier(40, 1.0, 0.0, 0.6))
    assert figures["offset_mv"] == pytest.approx(1.0 - 320 / 100, abs=0.001)
    assert figures["gain_db"] == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("cells", [STUCK_HIGH, STUCK_LOW], ids=["vdd", "vss"])
def test_ac_stuck_output_prints_failing_figures(tmp_path, cells):
    figures = ngspice.run(tmp_path, bench("ota_ac", vout=0.6), cells)
    assert figures["gain_db"] == 0
    assert figures["offset_mv"] == 1e6


def test_ac_output_short_of_target_prints_failing_figures(tmp_path):
    """An output clamped 1.5 mV under vout, just past the bench's 1 mV."""
    cells = LOAD + f""".subckt ota {PORTS}
Bclamp out vss v = min(0.6 + 1000 * (v(inp) - v(inn)), 0.5985)
{LOAD_NETS}.ends ota
"""
    figures = ngspice.run(tmp_path, bench("ota_ac", vout=0.6), cells)
    assert figures["gain_db"] == 0
    assert figures["offset_mv"] == 1e6


def test_ac_no_gain_prints_failing_gain(tmp_path):
    """An output held at 0.6 V by a source, whatever its inputs: the output is held but has no gain."""
    cells = LOAD + f".subckt ota {PORTS}\nVfixed out vss 0.6\n{LOAD_NETS}.ends ota\n"
    figures = ngspice.run(tmp_path, bench("ota_ac", vout=0.6), cells)
    assert figures["gain_db"] < 50


def test_ac_reads_the_load_cascode_through_its_replica(tmp_path):
    """The replica takes the held source and drain of the reference-side load cascode and the bias stand-in's
    vbpc, and reads the kit model's saturation voltage and current there, as a plain operating point of the
    same device does."""
    figures = ngspice.run(tmp_path, bench("ota_ac", vout=0.6), amplifier(60, 0, 0, 0.6))
    assert figures["load_cascode_vsd_mv"] == pytest.approx(LOAD_SOURCE_DRAIN_MV, abs=1e-6)
    replica = re.search(r"^Xm d g s b (.*)$", open(os.path.join(ngspice.ROOT, "benches", "ota_bias.inc")).read(),
                        re.M).group(1)
    vbpc = figures["vbpc_v"]
    alone = f"""operating point of one load device
Vd d 0 0.9
Vg g 0 {vbpc}
Vs s 0 {1.2 - LOAD_SOURCE_DRAIN_MV / 1000}
Vb b 0 1.2
Xm d g s b {replica}
.control
op
let vdsat = @n.xm.nsg13_lv_pmos[vdss] * 1000
let current = -i(Vs) * 1e6
echo "vdsat_mv = $&vdsat"
echo "current_ua = $&current"
.endc
.end
"""
    (tmp_path / "alone").mkdir()
    point = ngspice.run(tmp_path / "alone", alone, "")
    assert figures["load_cascode_vdsat_mv"] == pytest.approx(point["vdsat_mv"], rel=1e-6)
    assert figures["branch_ua"] == pytest.approx(point["current_ua"], rel=1e-6)


@pytest.mark.parametrize("pole_hz,above", [(2.8e6, True), (2.3e6, False)])
def test_loop_reads_known_margin(tmp_path, pole_hz, above):
    """A loop of 2 uS into 1 GOhm with a second pole: the margin computed from the bench's own loads lies on
    the stated side of 60 degrees, and the bench reads it within 0.2 degrees and its crossing within 1 %."""
    deck = bench("ota_loop")
    ugf_khz, pm_deg = margin(deck, 2e-6, 1e9, pole_hz)
    assert (pm_deg > 60) == above
    figures = ngspice.run(tmp_path, deck, loop_standin(2e-6, 1e9, pole_hz))
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=0.2)
    assert figures["ugf_khz"] == pytest.approx(ugf_khz, rel=0.01)


@pytest.mark.parametrize("cells", [STUCK_HIGH, STUCK_LOW], ids=["vdd", "vss"])
def test_loop_stuck_output_prints_failing_margin(tmp_path, cells):
    figures = ngspice.run(tmp_path, bench("ota_loop"), cells)
    assert figures["pm_deg"] == 0
    assert figures["ugf_khz"] == 0


@pytest.mark.parametrize("offset_mv,held", [(90, True), (110, False)])
def test_loop_output_held_within_100_mv(tmp_path, offset_mv, held):
    """An offset of inp over inn lowers the output from 0.6 V by as much; past 0.1 V the bench prints the
    failing margin."""
    figures = ngspice.run(tmp_path, bench("ota_loop"), loop_standin(2e-6, 1e9, 2.8e6, offset_mv))
    assert (figures["pm_deg"] > 60) == held
    assert (figures["ugf_khz"] > 0) == held


def test_loop_without_crossing_prints_failing_margin(tmp_path):
    """A loop gain under 1 at every frequency, with the output held near 0.6 V."""
    figures = ngspice.run(tmp_path, bench("ota_loop"), loop_standin(1e-12, 1e9, 1e9))
    assert figures["pm_deg"] == 0
    assert figures["ugf_khz"] == 0


def test_loop_positive_feedback_prints_failing_margin(tmp_path):
    """The stand-in with its inputs swapped: the output still rests at 0.6 V and the loop gain crosses 1, but
    its phase at 1 Hz is 180 degrees."""
    figures = ngspice.run(tmp_path, bench("ota_loop"), loop_standin(-2e-6, 1e9, 2.8e6))
    assert figures["pm_deg"] == 0
    assert figures["ugf_khz"] == 0
