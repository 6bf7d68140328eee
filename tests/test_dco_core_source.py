"""Where the benches take dco_core from: wired schematic, extraction, node names and probes"""

import os
import re

import pytest

from bbpll import spice

ROOT = spice.ROOT
dco_noise = spice.load_bench("dco_noise")
PROJECT = {"coarse_bank", "coarse_bit", "fine_bank"}


def schematic_parts():
    parts = {}
    for name in ("coarse_bank.sp", "fine_bank.sp", "dco_core.sp"):
        with open(os.path.join(ROOT, "circuits", name)) as handle:
            parts.update(spice.subcircuits(handle.read()))
    return parts


def flat_core(parts=None):
    """The schematic's dco_core flattened as an extraction names it: x1/n becomes x1_n, devices X0, X1, ..."""
    parts = parts or schematic_parts()
    lines, count = [], [0]

    def walk(key, nets, prefix, values):
        name, ports, body, head = parts[key]
        defaults = dict(word.split("=") for word in head.split()[2:] if "=" in word)
        values = {**defaults, **values}
        mapping = dict(zip([port.lower() for port in ports], nets))
        for line in body:
            words = line.split()
            plain = [word for word in words if "=" not in word]
            model = plain[-1].lower()
            local = [mapping.get(word.lower(), prefix + word.lower()) for word in plain[1:-1]]
            if model in PROJECT:
                params = dict(word.split("=") for word in words if "=" in word)
                walk(model, local, prefix + plain[0].lower() + "_", params)
                continue
            params = [re.sub(r"\{(\w+)\}", lambda match: values[match.group(1)], word) for word in words if "=" in word]
            lines.append(" ".join([f"X{count[0]}", *local, plain[-1], *params]))
            count[0] += 1

    ports = parts["dco_core"][1]
    walk("dco_core", [port.lower() for port in ports], "", {})
    return "\n".join(["* dco_core, extracted by Magic", f".subckt dco_core {' '.join(ports)}", *lines,
                      "Cw0 tankp vss 1e-13", "Cw1 tankn vss 1e-13", ".ends dco_core", ""])


def setting_with(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return {"netlist": str(netlist), "dir": str(tmp_path)}


def leaf_text():
    with open(os.path.join(ROOT, "circuits", "coarse_bank.sp")) as first, \
            open(os.path.join(ROOT, "circuits", "fine_bank.sp")) as second:
        return first.read() + "\n" + second.read()


def test_schematic_state_writes_renamed_hierarchy(tmp_path):
    setting = setting_with(tmp_path, leaf_text())
    found = spice.core(setting)
    assert found["kind"] == "schematic" and found["name"] == "dco_core_wired"
    parts = spice.subcircuits(open(found["include"]).read())
    assert {"dco_core_wired", "coarse_bank_wired", "coarse_bit_wired", "dco_core_wires", "coarse_bit_wires"} <= set(parts)
    # no name that the sign-off netlist holds is defined again
    assert not {"dco_core", "coarse_bank", "coarse_bit", "fine_bank"} & set(parts)
    bit = parts["coarse_bit_wired"][2]
    assert "xwires a b vss coarse_bit_wires units={units}" in bit
    core = parts["dco_core_wired"][2]
    assert any(line.endswith("coarse_bank_wired") for line in core)
    assert any(line.endswith(" fine_bank") for line in core)
    assert any(line.startswith("xwires tankp tankn ct vbpf fcell14") for line in core)


def test_wire_estimates_stay_out_of_the_lvs_netlists():
    for name in ("dco_core.sp", "coarse_bank.sp", "fine_bank.sp"):
        with open(os.path.join(ROOT, "circuits", name)) as handle:
            for part in spice.subcircuits(handle.read()).values():
                assert not [line for line in part[2] if line[0] in "cC"], name


def test_schematic_in_netlist_is_wired_too(tmp_path):
    with open(os.path.join(ROOT, "circuits", "dco_core.sp")) as handle:
        setting = setting_with(tmp_path, leaf_text() + handle.read())
    found = spice.core(setting)
    assert found["kind"] == "schematic" and found["name"] == "dco_core_wired"


def test_missing_net_for_estimates_fails(tmp_path):
    text = leaf_text().replace("xsw a bit b", "xsw aa bit b").replace("xra a bias", "xra aa bias") \
        .replace("xcp tankp a ", "xcp tankp aa ")
    setting = setting_with(tmp_path, text)
    with pytest.raises(spice.SimulationError, match="no net a"):
        spice.core(setting)


def test_extracted_state_and_flat_names(tmp_path):
    setting = setting_with(tmp_path, flat_core())
    found = spice.core(setting)
    assert found["kind"] == "extracted" and found["name"] == "dco_core" and found["include"] == ""
    assert spice.core_node(setting, "xcoarse.xbit3.b") == "xcoarse_xbit3_b"
    assert spice.core_name(setting, "xtop.xcore.xcoarse.xbit0.a") == "xtop.xcore.xcoarse_xbit0_a"
    with pytest.raises(spice.SimulationError, match="no net xcoarse_xbit7_a"):
        spice.core_node(setting, "xcoarse.xbit7.a")


def test_deck_text_follows_the_core(tmp_path):
    deck = ("xcore tankp tankn ct vbp c4\n+ vdd 0 dco_core\nxcoil tankp tankn ct 0 coil\n"
            ".ic v(xcore.xcoarse.xbit4.a)=1.8 v(tankp)=0.7\nsave v(xcore.xcoarse.xbit0.b)\n")
    wired = spice.with_core(setting_with(tmp_path / "a", leaf_text()) if os.makedirs(tmp_path / "a") is None else None,
                            deck)
    assert "+ vdd 0 dco_core_wired\n" in wired and "v(xcore.xcoarse.xbit4.a)" in wired
    os.makedirs(tmp_path / "b")
    flat = spice.with_core(setting_with(tmp_path / "b", flat_core()), deck)
    assert "+ vdd 0 dco_core\n" in flat
    assert "v(xcore.xcoarse_xbit4_a)=1.8" in flat and "save v(xcore.xcoarse_xbit0_b)" in flat
    with pytest.raises(spice.SimulationError, match="0 instances"):
        spice.with_core(setting_with(tmp_path / "b", flat_core()), "xother a b dco_core\n")


def test_extracted_roles_probes_and_noise_names(tmp_path):
    setting = setting_with(tmp_path, flat_core())
    roles = dco_noise.device_roles(spice.core(setting)["body"])
    assert sorted(set(roles.values())) == ["xbank", "xcfilt", "xpairn", "xpairp", "xrfilt", "xtail"]
    pair = [name for name, role in roles.items() if role == "xpairp"]
    assert len(pair) == 1
    deck = "echo RESULT gm $&@m.xcore.xpairp.msky130_fd_pr__nfet_01v8_lvt[gm]\n"
    text = dco_noise.core_probes(setting, deck)
    assert f"let probe_gm = (@m.xcore.{pair[0]}.msky130_fd_pr__nfet_01v8_lvt[gm])" in text
    assert "echo RESULT gm $&probe_gm" in text
    tail = [name for name, role in roles.items() if role == "xtail"][0]
    assert dco_noise.group_of(dco_noise.canonical(f"m.xcore.{tail}.msky130_fd_pr__pfet_01v8", roles)) == "tail"
    bank = [name for name, role in roles.items() if role == "xbank"][0]
    assert dco_noise.group_of(dco_noise.canonical(f"m.xcore.{bank}.msky130_fd_pr__nfet_01v8_lvt", roles)) == "banks"
    with pytest.raises(dco_noise.MeasurementError):
        dco_noise.core_probes(setting, "echo RESULT x $&@m.xcore.xfixp.msky130_fd_pr__nfet_01v8_lvt[gm]\n")


def test_extraction_without_a_tail_fails(tmp_path):
    text = "\n".join(line for line in flat_core().splitlines() if " vbpf " not in f" {line} " or "pfet" not in line)
    setting = setting_with(tmp_path, text)
    with pytest.raises(dco_noise.MeasurementError, match="xtail"):
        dco_noise.device_roles(spice.core(setting)["body"])


def test_filter_resistor_in_segments(tmp_path):
    text = flat_core()
    line = next(each for each in text.splitlines() if "res_xhigh_po" in each and " vbpf " in f" {each} ")
    words = line.split()
    first = words[1:3].index("vbp") + 1
    segments = []
    for n, (a, b) in enumerate((("vbp", "seg1"), ("seg1", "seg2"), ("seg2", "vbpf"))):
        parts = list(words)
        parts[0] = f"Xseg{n}"
        parts[first], parts[3 - first] = a, b
        segments.append(" ".join(parts))
    setting = setting_with(tmp_path, text.replace(line, "\n".join(segments)))
    roles = dco_noise.device_roles(spice.core(setting)["body"])
    assert sorted(name for name, role in roles.items() if role == "xrfilt") == ["xseg0", "xseg1", "xseg2"]
    broken = text.replace(line, "\n".join(segments[:2]))
    with pytest.raises(dco_noise.MeasurementError, match="xrfilt"):
        dco_noise.device_roles(spice.core(setting_with(tmp_path / "broken", broken) if os.makedirs(tmp_path / "broken") is None else None)["body"])
