import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("parallel", Path(__file__).parents[1] / "layout" / "parallel.py")
parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(parallel)

NETLIST = """\
* extracted
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=8u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=8u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=8u pre_layout=0
Cw0 A B 4e-15
.ends cell
""".splitlines()


def instance(lines, name):
    return next(line.split() for line in lines if line.startswith(name + " "))


def parameters(fields):
    return {key: parallel.value(text) for key, text in (field.split("=") for field in fields[6:])}


def test_parallel_units_merge_with_areas_on_their_nets():
    merged = parallel.merge(NETLIST)
    first = instance(merged, "X0")
    values = parameters(first)
    assert values["m"] == 2
    # net A faces X0's drain (1p, 2u) and X1's source (7p, 8u)
    assert first[1] == "A" and first[3] == "B"
    assert values["ad"] * 2 == pytest.approx(8e-12)
    assert values["pd"] * 2 == pytest.approx(10e-6)
    assert values["as"] * 2 == pytest.approx(8e-12)
    assert values["ps"] * 2 == pytest.approx(10e-6)


def test_other_sizes_and_capacitors_stay():
    merged = parallel.merge(NETLIST)
    assert parameters(instance(merged, "X2"))["m"] == 1
    assert "Cw0 A B 4e-15" in merged
    assert not any(line.startswith("X1 ") for line in merged)


def test_a_parameter_without_value_fails():
    with pytest.raises(parallel.NetlistError):
        parallel.merge(["X0 A G B VSS sg13_hv_nmos ad=1p pd pd=2u as=3p ps=4u w=2u l=8u"])


def test_a_unit_with_m_fails():
    with pytest.raises(parallel.NetlistError):
        parallel.merge(["X0 A G B VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=8u m=2"])


def test_a_missing_netlist_fails(tmp_path):
    assert parallel.main(["parallel", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


SCHEMATIC = """\
.subckt cell A B G VSS
XMA B G A VSS sg13_hv_nmos w=4u l=8u ng=1 m=1
XMB A G B VSS sg13_hv_nmos w=1u l=8u ng=1 m=1
XMC A A B VSS sg13_hv_nmos w=1u l=8u ng=1 m=1
.ends cell
""".splitlines()


def test_a_merged_device_takes_the_one_schematic_name_on_its_nets():
    devices = parallel.schematic_devices(SCHEMATIC)
    renamed = parallel.rename(parallel.merge(NETLIST), devices)
    # XMA and XMB share model and nets, so neither name is taken; XMC has no merged device
    assert [line.split()[0] for line in renamed if line.startswith("X")] == ["X0", "X2"]


def test_a_unique_match_is_renamed():
    devices = parallel.schematic_devices(SCHEMATIC[:2] + SCHEMATIC[3:])
    renamed = parallel.rename(parallel.merge(NETLIST[:3] + NETLIST[5:]), devices)
    assert instance(renamed, "XMA")[1:6] == ["A", "G", "B", "VSS", "sg13_hv_nmos"]


def test_a_schematic_without_devices_fails():
    with pytest.raises(parallel.NetlistError):
        parallel.schematic_devices([".subckt cell A", ".ends cell"])


def test_a_garbled_schematic_device_fails():
    with pytest.raises(parallel.NetlistError):
        parallel.schematic_devices(["XM1 A sg13_hv_nmos"])
