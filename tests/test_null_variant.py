import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("null_variant", ROOT / "bench" / "null_variant.py")
variant = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(variant)
VariantError = variant.VariantError

MODELS = "/kit/models"
HEADER = f"""* typ group=mos sample 70001
.lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerMOShv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
.lib {MODELS}/cornerCAP.lib cap_typ_mismatch
.lib {MODELS}/cornerHBT.lib hbt_typ_mismatch
.lib {MODELS}/cornerDIO.lib dio_tt
.option seed=70001 method=gear reltol=1e-4
.param vdd=3.3
.param group=mos
"""

CELLS = """.subckt stack_bias G O1 O2 O3 VDD
XM1 O1 G VDD VDD sg13_hv_pmos w=20u l=4u ng=2 m=1
XM2 O2 G VDD VDD sg13_hv_pmos w=20u l=4u ng=2 m=1
XM3 O3 G VDD VDD sg13_hv_pmos w=9.2u l=4u ng=1 m=1
XMS G EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
.subckt servo IN OUT VDD VSS
XM1 d1 IN tail VDD sg13_hv_pmos w=160u l=4u ng=8 m=1
XM2 n1 OUT tail VDD sg13_hv_pmos w=160u l=4u ng=8 m=1
XM3 d1 d1 VSS VSS sg13_hv_nmos w=8u l=5u ng=1 m=1
XM4 n1 d1 VSS VSS sg13_hv_nmos w=8u l=5u ng=1 m=1
XM6 OUT n1 VSS VSS sg13_hv_nmos w=6.5u l=2u ng=1 m=1
.ends
"""

DECK = """.subckt amebias VDD VSS
XL VDD VSS a_r a_r ve ve amebias_loops
.ends amebias
.subckt amebias_loops VDD VSS
+ A_R A_R_SENSE VE VE_SENSE
XBIASA pa a_l A_R VDD VDD stack_bias
XBIASB pb b_l VDD ib VDD stack_bias
XSERVO VE_SENSE vb VDD VSS servo
.ends amebias_loops
XDUT vdd 0 amebias
.control
set num_threads=1
tran 10n 20u
echo "ic_ma = 1"
tran 10n 40u 20u
.endc
.end
"""


def lines(text):
    return variant.logical_lines(text)


def targets(cells=variant.COPY_CELLS):
    return variant.copy_targets(lines(DECK), lines(CELLS), cells)


# HEADER SWAP
@pytest.mark.parametrize("group, kept", [
    ("mos", {"cornermoslv.lib", "cornermoshv.lib"}),
    ("npn", {"cornerhbt.lib"}),
    ("passive", {"cornerres.lib", "cornercap.lib"}),
])
def test_swap_keeps_one_group(group, kept):
    header, sections = variant.swap_libraries(HEADER, group)
    assert set(sections) == set(variant.LIBRARY_GROUPS)
    assert {library for library, section in sections.items() if section.endswith("_mismatch")} == kept
    for library, section in sections.items():
        assert sum(line.lower().endswith(f"{library} {section}".lower()) for line in header.splitlines()) == 1
    assert f".lib {MODELS}/cornerDIO.lib dio_tt" in header
    assert ".option seed=70001" in header


def test_swap_of_plain_header_fails():
    with pytest.raises(VariantError, match="without mismatch"):
        variant.swap_libraries(HEADER.replace("hbt_typ_mismatch", "hbt_typ"), "mos")


def test_swap_without_library_fails():
    header = "\n".join(line for line in HEADER.splitlines() if "cornerCAP" not in line)
    with pytest.raises(VariantError, match="lacks cornercap.lib"):
        variant.swap_libraries(header, "mos")


def test_swap_of_library_loaded_twice_fails():
    with pytest.raises(VariantError, match="twice"):
        variant.swap_libraries(HEADER + f".lib {MODELS}/cornerRES.lib res_typ_mismatch\n", "npn")


def test_unknown_group_fails():
    with pytest.raises(VariantError, match="unknown group"):
        variant.swap_libraries(HEADER, "hbt")


def test_command_parameter_dropped():
    header = variant.drop_parameter(HEADER + ".param groups=2\n", "group")
    assert ".param group=mos" not in header
    assert ".param vdd=3.3" in header and ".param groups=2" in header


def test_injection_refuses_mismatch_header():
    with pytest.raises(VariantError, match="without samples"):
        variant.nominal_header(HEADER)
    plain = HEADER.replace("_mismatch", "")
    assert variant.nominal_header(plain) == plain


# MISMATCH CHECK
def spreads(**drawn):
    values = {f"pair_{kind}_pct": 0.0 for kind in variant.PAIR_SOURCES}
    values.update({f"pair_{kind}_pct": value for kind, value in drawn.items()})
    return values


@pytest.mark.parametrize("drawn", [{"nmos": 0.8, "pmos": 0.0}, {"nmos": 0.0, "pmos": 0.8}])
def test_kept_group_drawn_by_either_pair(drawn):
    variant.judge_pairs(spreads(**drawn), "mos")


def test_kept_group_without_draw_fails():
    with pytest.raises(VariantError, match="mos devices show no mismatch"):
        variant.judge_pairs(spreads(), "mos")


@pytest.mark.parametrize("drawn", [{"rsil": 0.5, "rppd": 0.0}, {"rsil": 0.0, "rppd": 0.5}])
def test_held_group_drawn_by_either_pair_fails(drawn):
    with pytest.raises(VariantError, match="res devices still mismatch"):
        variant.judge_pairs(spreads(npn=12.0, **drawn), "npn")


def test_rounding_counts_as_held():
    variant.judge_pairs(spreads(npn=12.0, rppd=7e-13, cmim=0.0), "npn")


def test_missing_pair_fails():
    values = spreads(npn=12.0)
    del values["pair_cmim_pct"]
    with pytest.raises(VariantError, match="no pair_cmim_pct"):
        variant.judge_pairs(values, "npn")


# LOOP INJECTION
@pytest.mark.parametrize("loop, drive, step", [("loop_a", "a_r", "1.0m"), ("loop_servo", "ve", "0.1m")])
def test_loop_source_lifts_sense_input(loop, drive, step):
    edited = variant.inject_loop(lines(DECK), loop)
    index = next(i for i, line in enumerate(edited) if line.startswith("XL "))
    tokens = edited[index].split()
    ports = variant.subcircuits(edited)["amebias_loops"]["ports"]
    sense = variant.LOOPS[loop][1].lower()
    assert tokens[1 + ports.index(sense)] == "inject_sense"
    assert tokens.count(drive) == 1
    assert edited[index + 1] == f"VINJECT inject_sense {drive} DC {step}"
    assert len(edited) == len(lines(DECK)) + 1


def test_loop_not_closed_in_wrapper_fails():
    deck = DECK.replace("XL VDD VSS a_r a_r ve ve", "XL VDD VSS a_r a_s ve ve")
    with pytest.raises(VariantError, match="not tied"):
        variant.inject_loop(lines(deck), "loop_a")


def test_loop_without_port_fails():
    with pytest.raises(VariantError, match="no port B_R0"):
        variant.inject_loop(lines(DECK), "loop_b")


# COPY INJECTION
def test_targets_leave_out_spares_and_switches():
    assert targets() == ["xbiasa.xm1", "xbiasa.xm2", "xbiasb.xm1", "xbiasb.xm3",
                         "xservo.xm1", "xservo.xm2", "xservo.xm3", "xservo.xm4"]


def test_missing_named_device_fails():
    with pytest.raises(VariantError, match="lacks xm5"):
        targets({"servo": ("xm1", "xm5")})


def test_width_scaled_on_one_instance_only():
    edited = variant.inject_copy(lines(DECK), lines(CELLS), "xbiasa.xm2")
    cells = variant.subcircuits(edited)
    clone = edited[cells["stack_bias_inject"]["start"]:cells["stack_bias_inject"]["end"] + 1]
    assert clone[0] == ".subckt stack_bias_inject G O1 O2 O3 VDD"
    assert clone[2] == "XM2 O2 G VDD VDD sg13_hv_pmos w=2.02e-05 l=4u ng=2 m=1"
    assert clone[1] == "XM1 O1 G VDD VDD sg13_hv_pmos w=20u l=4u ng=2 m=1"
    assert "XBIASA pa a_l A_R VDD VDD stack_bias_inject" in edited
    assert "XBIASB pb b_l VDD ib VDD stack_bias" in edited


def test_device_without_width_fails():
    cells = CELLS.replace("w=9.2u l=4u", "l=4u")
    with pytest.raises(VariantError, match="has no w"):
        variant.inject_copy(lines(DECK), lines(cells), "xbiasa.xm3")


def test_unknown_device_fails():
    with pytest.raises(VariantError, match="no device xm9"):
        variant.inject_copy(lines(DECK), lines(CELLS), "xbiasa.xm9")


@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("9.05e-6", 9.05e-6), ("4.6U", 4.6e-6),
                                         ("1meg", 1e6), ("2m", 2e-3), ("100", 100.0)])
def test_spice_numbers(text, value):
    assert variant.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_number_fails():
    with pytest.raises(VariantError, match="not a number"):
        variant.spice_number("2o0u")


# PROBES
def test_probes_follow_first_transient():
    devices = {"xbiasa.xm1": {"model": "sg13_hv_pmos", "w": 20e-6, "l": 4e-6}}
    edited = variant.add_probes(lines(DECK), devices)
    first = edited.index("tran 10n 20u")
    assert edited[first + 1] == "let probe_gm = @n.xdut.xl.xbiasa.xm1.nsg13_hv_pmos[gm]"
    assert edited[first + 3] == 'echo "probe xbiasa.xm1 $&probe_gm $&probe_ids"'
    assert edited[first + 4] == 'echo "ic_ma = 1"'


def test_probes_without_transient_fail():
    deck = DECK.replace("tran 10n 20u\n", "").replace("tran 10n 40u 20u\n", "")
    with pytest.raises(VariantError, match="no transient"):
        variant.add_probes(lines(deck), {})


def test_probe_lines_read():
    devices = {"xservo.xm1": {"model": "sg13_hv_pmos"}, "xservo.xm3": {"model": "sg13_hv_nmos"}}
    log = "probe xservo.xm1 7.03E-05 4.55E-06\nnoise\nprobe xservo.xm3 3.34E-05 4.55E-06\n"
    probes = variant.read_probes(log, devices)
    assert probes["xservo.xm1"]["gm"] == pytest.approx(7.03e-5)
    assert probes["xservo.xm3"]["model"] == "sg13_hv_nmos"


def test_missing_probe_fails():
    with pytest.raises(VariantError, match="no operating point for xservo.xm3"):
        variant.read_probes("probe xservo.xm1 7.03E-05 4.55E-06\n",
                            {"xservo.xm1": {}, "xservo.xm3": {}})


def test_garbled_probe_fails():
    with pytest.raises(VariantError, match="unreadable probe"):
        variant.read_probes("probe xservo.xm1 7.03E-05 nan?\n", {"xservo.xm1": {}})


# NETLIST TEXT
def test_continuation_joined():
    assert lines(".subckt a X\n+ Y Z\n* note\n.ends\n") == [".subckt a X Y Z", ".ends"]


def test_subcircuit_without_end_fails():
    with pytest.raises(VariantError, match="no .ends"):
        variant.subcircuits(lines(".subckt a X\nR1 X 0 1k\n"))


# RUNS
def fake_ngspice(folder, text, status=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {status}\n")
    script.chmod(0o755)


@pytest.mark.parametrize("log, status", [("Error: no such vector v(x)", 0), ("ic_ma = 1", 1),
                                         ("doAnalyses: TRAN:  Timestep too small", 0)])
def test_failed_simulation_fails(tmp_path, monkeypatch, log, status):
    fake_ngspice(tmp_path, log, status)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(VariantError, match="run.sp failed"):
        variant.simulate("title\n.end\n", tmp_path, "run")
    assert (tmp_path / "run.log").exists()


def test_clean_simulation_returns_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "pair_npn_pct = 1.5")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert variant.figures(variant.simulate("title\n.end\n", tmp_path, "run")) == {"pair_npn_pct": 1.5}


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert variant.main(["--group", "mos"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER" in captured.err
