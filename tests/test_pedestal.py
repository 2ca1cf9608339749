"""The pedestal bench: terms, model form, couplings, prediction, the late-line reading, and a stand-in switch."""
import math
import os

import pytest

from conftest import ROOT, script

pedestal = script("benches/pedestal.py", "pedestal_bench")

KIT_NGSPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
SPICEINIT = f"set ngbehavior=hsa\nset num_threads=1\nosdi '{KIT_NGSPICE}/osdi/psp103.osdi'\n"
OTA_CELLS = ("ota_tail", "ota_in_pair", "ota_sink", "ota_cascode", "ota_load", "ota")
SWITCH_CELLS = ("switches_ramp", "switches_middle", "switches_ground", "switches_dummy", "switches")


def committed(*names):
    text = ""
    for name in names:
        with open(os.path.join(ROOT, "cells", f"{name}.spice")) as f:
            text += f.read()
    return text


# An extracted switches cell in Magic's naming: pieces of a net carry its name before '__'
EXTRACTED = """* switches, extracted by Magic
.subckt switches virtual_ground ramp vstart gate_ground gate_middle gate_ramp gate_dummy vss
X0 virtual_ground__label0xt2 gate_dummy__label6xt0 virtual_ground__label0xt1 vss__label7xt1 sg13_lv_nmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X1 middle__a_1924_740t1 gate_middle__label4xt0 vstart__label2xt0 vss__label7xt0 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 virtual_ground__label0xt0 gate_ground__label3xt0 middle__a_1924_740t0 vss__label7xt0 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 ramp__label1xt0 gate_ramp__label5xt0 middle vss__label7xt0 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Rw0 virtual_ground virtual_ground__label0xt0 36.3
Cw0 gate_dummy__label6xt0 virtual_ground__label0xn0 3.11675e-17
Cw1 gate_dummy__label6xt0 virtual_ground__label0xn1 6.2335e-17
Cw2 gate_ground__label3xt0 virtual_ground__label0xn0 2e-18
Cw3 virtual_ground__label0xt1 gate_ground__label3xt0 5e-18
Cw4 gate_ramp__label5xt0 middle 1.5e-16
Cw5 gate_middle__label4xt0 vss 1e-15
.ends switches
"""


# Terms

def test_committed_terms_read():
    terms = pedestal.read_terms()
    assert terms["k"] == 0.5
    assert terms["schematic_ground_lp_cox"] > terms["extracted_ground_lp_cox"] > 0


def test_missing_terms_include_fails(tmp_path):
    with pytest.raises(pedestal.BenchError, match="cannot be read"):
        pedestal.read_terms(str(tmp_path / "absent.inc"))


def test_garbled_terms_line_fails(tmp_path):
    text = open(pedestal.TERMS).read().replace(".param schematic_ground_vth = ", ".param schematic_ground_vth = x")
    (tmp_path / "terms.inc").write_text(text)
    with pytest.raises(pedestal.BenchError, match="line .*schematic_ground_vth"):
        pedestal.read_terms(str(tmp_path / "terms.inc"))


def test_terms_include_without_a_term_fails(tmp_path):
    lines = [line for line in open(pedestal.TERMS).read().splitlines() if "extracted_dummy_overlap" not in line]
    (tmp_path / "terms.inc").write_text("\n".join(lines) + "\n")
    with pytest.raises(pedestal.BenchError, match="no term extracted_dummy_overlap"):
        pedestal.read_terms(str(tmp_path / "terms.inc"))


# Model form

def test_schematic_netlist_takes_the_schematic_set():
    devices = pedestal.devices(committed(*SWITCH_CELLS))
    assert pedestal.form(devices) == "schematic"
    ground = pedestal.device_by_gate(devices, "gate_ground")
    assert ground.nets == ("virtual_ground", "gate_ground", "middle", "vss")


def test_copy_at_pre_layout_zero_takes_the_extracted_set():
    text = committed(*SWITCH_CELLS).replace("m='1'", "m='1' pre_layout=0")
    assert pedestal.form(pedestal.devices(text)) == "extracted"


def test_extracted_netlist_takes_the_extracted_set():
    devices = pedestal.devices(EXTRACTED)
    assert pedestal.form(devices) == "extracted"
    assert pedestal.device_by_gate(devices, "gate_dummy").w == pytest.approx(0.15e-6)


def test_mixed_forms_fail():
    text = committed(*SWITCH_CELLS).replace("w='0.15u' l='0.13u' ng='1' m='1'",
                                            "w='0.15u' l='0.13u' ng='1' m='1' pre_layout=0")
    assert text.count("pre_layout=0") == 1
    with pytest.raises(pedestal.BenchError, match="mix"):
        pedestal.form(pedestal.devices(text))


def test_netlist_without_switches_fails():
    with pytest.raises(pedestal.BenchError, match="no .subckt switches"):
        pedestal.devices(committed(*OTA_CELLS))


def test_terms_for_another_size_fail():
    text = committed(*SWITCH_CELLS).replace("w='0.3u' l='0.13u'", "w='0.6u' l='0.13u'")
    with pytest.raises(pedestal.BenchError, match="design/switches.py --terms"):
        pedestal.figures(text, pedestal.read_terms(), 1.2)


# Couplings

def test_couplings_sum_the_pieces_of_each_phase_net():
    coupling = pedestal.couplings(EXTRACTED)
    assert coupling["gate_dummy"] == pytest.approx(3.11675e-17 + 6.2335e-17)
    assert coupling["gate_ground"] == pytest.approx(7e-18)
    assert coupling["gate_ramp"] == 0 and coupling["gate_middle"] == 0


def test_schematic_has_no_coupling():
    assert set(pedestal.couplings(committed(*SWITCH_CELLS)).values()) == {0.0}


def test_capacitor_without_value_fails():
    with pytest.raises(pedestal.BenchError, match="no value"):
        pedestal.couplings(EXTRACTED.replace("Cw2 gate_ground__label3xt0 virtual_ground__label0xn0 2e-18",
                                             "Cw2 gate_ground__label3xt0 virtual_ground__label0xn0"))


# Prediction against a hand calculation

TERMS = {"k": 0.5, "int_cap": 1e-12, "vstart": 0.28,
         "schematic_ground_w": 0.3e-6, "schematic_ground_l": 0.13e-6,
         "schematic_dummy_w": 0.15e-6, "schematic_dummy_l": 0.13e-6,
         "schematic_ground_lp_cox": 0.2e-15, "schematic_ground_vgs": 0.9, "schematic_ground_vth": 0.5,
         "schematic_ground_overlap": 0.1e-15,
         "schematic_dummy_lp_cox": 0.1e-15, "schematic_dummy_vgs": 0.9, "schematic_dummy_vth": 0.5,
         "schematic_dummy_overlap": 0.1e-15}
NO_COUPLING = {p: 0.0 for p in pedestal.PHASES}


def test_prediction_is_eq_x_plus_eq_xi():
    p = pedestal.predict(TERMS, "schematic", NO_COUPLING, 1.2)

    # 0.5 x 0.2 fF x 0.4 V / 1 pF = 40 uV, and 1.2 V x 0.1 fF / 1.0001 pF = 119.99 uV
    assert p["injection"] == pytest.approx(40e-6, rel=1e-9)
    assert p["feedthrough"] == pytest.approx(1.2 * 0.1e-15 / (0.1e-15 + 1e-12), rel=1e-9)
    assert p["total"] == pytest.approx(159.99e-6, rel=1e-4)


def test_coupling_adds_with_the_sense_of_its_edge():
    ground = pedestal.predict(TERMS, "schematic", dict(NO_COUPLING, gate_ground=0.1e-15), 1.2)
    middle = pedestal.predict(TERMS, "schematic", dict(NO_COUPLING, gate_middle=0.1e-15), 1.2)
    ramp = pedestal.predict(TERMS, "schematic", dict(NO_COUPLING, gate_ramp=0.1e-15), 1.2)
    base = pedestal.predict(TERMS, "schematic", NO_COUPLING, 1.2)["total"]

    # A falling gate raises the output, a rising one lowers it
    assert ground["total"] - base == pytest.approx(120e-6, rel=0.01)
    assert ramp["total"] - base == pytest.approx(120e-6, rel=0.01)
    assert middle["total"] - base == pytest.approx(-120e-6, rel=0.01)


def test_driven_dummy_takes_its_charge_back():
    driven = pedestal.predict(TERMS, "schematic", NO_COUPLING, 1.2, pedestal.SENSE_DRIVEN)

    # The dummy's whole channel, 0.1 fF x 0.4 V, and both overlaps, 0.1 fF x 1.2 V
    assert driven["others"] == pytest.approx(-(40e-6 + 119.99e-6), rel=1e-4)


# Late-line reading

def waveform(step, slope, tau=0.3e-6, reset=0.28, stop=pedestal.STOP_S):
    """Reset level, then the step settling with tau, and a constant slope from the instant virtual ground floats."""
    times = [i * 5e-9 for i in range(int(stop / 5e-9) + 1)]
    values = []
    for t in times:
        if t < pedestal.FLOATS_S:
            values.append(reset)
        else:
            dt = t - pedestal.FLOATS_S
            values.append(reset + step * (1 - math.exp(-dt / tau)) + slope * dt)
    return times, values


@pytest.mark.parametrize("step", [0.3e-3, -0.3e-3])
@pytest.mark.parametrize("slope", [-38.6, 38.6])
def test_late_line_reads_the_step_under_leakage(step, slope):
    got = pedestal.measure(*waveform(step, slope))
    assert got.settled
    assert got.step == pytest.approx(step, rel=1e-3)
    assert got.slope == pytest.approx(slope, rel=1e-3)


def test_output_still_settling_is_not_settled():
    got = pedestal.measure(*waveform(0.3e-3, 0, tau=3e-6))
    assert not got.settled


def test_unsettled_run_gives_a_failing_ratio():
    held = pedestal.Step(0.28, 0.2803, 0, False)
    driven = pedestal.Step(0.28, 0.28003, 0, True)
    assert pedestal.ratio(0.3e-3, held, driven) == 0


@pytest.mark.parametrize("predicted, low", [(0.699, True), (0.701, False), (1.299, False), (1.301, True)])
def test_ratio_just_past_the_bounds(predicted, low):
    held = pedestal.Step(0.28, 0.281, 0, True)
    ratio = pedestal.ratio(predicted * 1e-3, held, held)
    assert ratio == pytest.approx(predicted)
    assert (not 0.7 <= float(f"{ratio:.6g}") <= 1.3) == low


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "held.data").write_text(" 0.0 0.28\n 1e-9 nan?\n")
    with pytest.raises(pedestal.BenchError, match="line 2"):
        pedestal.read_data(str(tmp_path / "held.data"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(pedestal.BenchError, match="no waveform"):
        pedestal.read_data(str(tmp_path / "held.data"))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert pedestal.main() == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# The transient on a stand-in switch

# An ideal switch from virtual ground to the ramp on the ground phase, and a capacitor stepped 20 ns after it
# opens, which puts a known charge on virtual ground
INJECT_F = 0.2e-15
STEP_V = 1.2
STANDIN = """.model standin_switch sw vt=0.6 vh=0.05 ron=1k roff=1e15
.subckt switches virtual_ground ramp vstart gate_ground gate_middle gate_ramp gate_dummy vss
Sground virtual_ground ramp gate_ground vss standin_switch
Cinject virtual_ground kick {inject}
Vkick kick vss pwl(0 {before} {t0} {before} {t1} {after})
Ileak virtual_ground vss 7p
.ends switches
"""


def standin(sense):
    before, after = (STEP_V, 0) if sense < 0 else (0, STEP_V)
    t0 = pedestal.FLOATS_S + 20e-9
    return STANDIN.format(inject=INJECT_F, before=before, after=after, t0=t0, t1=t0 + pedestal.EDGE_S)


@pytest.mark.parametrize("sense", [-1, +1])
def test_standin_switch_reads_its_known_charge(tmp_path, sense):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT_NGSPICE}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(standin(sense) + committed(*OTA_CELLS))

    times, values = pedestal.simulate(str(tmp_path), "held", str(header), str(netlist), 1.2, pedestal.SENSE)
    got = pedestal.measure(times, values)

    # A falling step takes charge from virtual ground, and the output rises by it over int_cap
    expected = -sense * INJECT_F * STEP_V / pedestal.INT_CAP_F
    assert got.settled
    assert got.step == pytest.approx(expected, rel=0.02)


def test_unknown_device_under_switches_fails():
    text = EXTRACTED.replace("Rw0 virtual_ground", "X9 virtual_ground ramp cap_cmim w=1u l=1u\nRw0 virtual_ground")
    with pytest.raises(pedestal.BenchError, match="neither a cell of the netlist nor a kit MOS"):
        pedestal.devices(text)
