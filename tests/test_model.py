import json
import math

import pytest

from model import bench, blocks, gain
from model.errors import ModelError
from model.netlist import gain_groups, subckts
from model.stages import STAGES


# SMALL PARAMETER SETS

def unit_groups(beta, k0, units, gds_ratio=0.0, gm=1e-4):
    """Groups of identical units: the fixed part of k0 units and one switched group per entry of UNITS."""
    def group(count):
        load = gm / beta
        return {"gm_input": count * gm, "gds_input": count * gm * gds_ratio,
                "gm_load": count * load, "gmb_load": 0.0, "gds_load": 0.0, "units": count}
    fixed = group(k0)
    groups = {"fixed": {f"{name}_{state}": value for name, value in fixed.items() if name != "units"
                        for state in ("high", "low")}}
    groups["fixed"]["units"] = k0
    for index, count in enumerate(units):
        groups[f"b{index}"] = group(count)
    return groups


def flat_stage(gain_value):
    """A stage whose gain is GAIN_VALUE in every state."""
    fixed = {"gm_input": gain_value * 1e-3, "gds_input": 0.0, "gm_load": 1e-3, "gmb_load": 0.0, "gds_load": 0.0}
    return {"groups": {"fixed": {**{f"{name}_{state}": value for name, value in fixed.items()
                                    for state in ("high", "low")}, "units": 1},
                       "g": {"gm_input": 0.0, "gds_input": 0.0, "gm_load": 0.0, "gmb_load": 0.0,
                             "gds_load": 0.0, "units": 1}},
            "noise_v_rthz": 1e-9}


def chain_parameters(stage_gains=(1.0, 1.0, 1.0), front=1.0, output=1.0, loop=(0.0, 0.0)):
    parameters = {"front": {"gain": [front, 0.0], "loop_g4_high": list(loop), "loop_g4_low": list(loop),
                            "noise_v_rthz": 1e-9},
                  "output": {"gain": [output, 0.0], "noise_v_rthz": 1e-9}}
    for stage, value in zip(STAGES, stage_gains):
        parameters[stage.short] = flat_stage(value)
    return parameters


# GAIN CELL

def test_identical_units_give_the_ideal_ratio():
    beta, k0, m = 1.6, 2, 3
    groups = unit_groups(beta, k0, [m])
    k = k0 + m / 2
    for high, x in (({"fixed"}, -m / 2), ({"fixed", "b0"}, m / 2)):
        assert gain.stage_gain(groups, high) == pytest.approx(beta * (k + x) / (k - x), rel=1e-12)
        assert gain.unit_gain(beta, k, x) == pytest.approx(beta * (k + x) / (k - x), rel=1e-12)


def test_binary_groups_step_through_every_state():
    beta, k0, units = 2.0, 27, [8, 4, 2]
    groups = unit_groups(beta, k0, units)
    k = k0 + sum(units) / 2
    for code in range(8):
        high = {"fixed"} | {f"b{i}" for i in range(3) if (code >> (2 - i)) & 1}
        n = sum(units[i] for i in range(3) if f"b{i}" in high)
        x = n - sum(units) / 2
        assert gain.stage_gain(groups, high) == pytest.approx(beta * (k + x) / (k - x), rel=1e-12)


def test_output_conductance_lowers_the_high_state_as_expected():
    beta, k0, m, intrinsic = 1.6, 2, 3, 40.0
    groups = unit_groups(beta, k0, [m], gds_ratio=1 / intrinsic)
    k, x = k0 + m / 2, m / 2
    expected = beta * (k + x) / ((k - x) + beta * (k + x) / intrinsic)
    assert gain.stage_gain(groups, {"fixed", "b0"}) == pytest.approx(expected, rel=1e-12)
    assert gain.unit_gain(beta, k, x, intrinsic) == pytest.approx(expected, rel=1e-12)
    # 5 inputs against 2 loads of gm/beta: 10 % of the load conductance, so 0.83 dB off
    ideal = beta * (k + x) / (k - x)
    assert 20 * math.log10(ideal / expected) == pytest.approx(20 * math.log10(1 + 5 * 1.6 / 40 / 2), rel=1e-9)


def test_fixed_group_figures_follow_the_state():
    # fixed loads of 2e-4 S with every bit low and 4e-4 S with every bit high
    groups = unit_groups(1.6, 2, [4, 2], gm=1e-4)
    groups["fixed"].update(gm_load_high=4e-4, gm_load_low=2e-4)
    load = 1e-4 / 1.6
    assert gain.stage_gain(groups, {"fixed", "b0", "b1"}) == pytest.approx(8e-4 / 4e-4)
    assert gain.stage_gain(groups, {"fixed"}) == pytest.approx(2e-4 / (2e-4 + 6 * load))
    # four of six switched units high: two thirds of the way to the all-high figure
    assert gain.stage_gain(groups, {"fixed", "b0"}) == pytest.approx(6e-4 / (2e-4 + 2e-4 * 2 / 3 + 2 * load))
    del groups["fixed"]["gm_load_low"]
    with pytest.raises(ModelError):
        gain.stage_gain(groups, {"fixed"})


def test_stage_units_recover_beta_and_k():
    units = gain.stage_units(unit_groups(1.6, 2, [3]))
    assert units["beta"] == pytest.approx(1.6)
    assert units["k"] == pytest.approx(3.5)
    assert units["m"] == 3


def test_a_negative_or_missing_conductance_fails():
    groups = unit_groups(1.6, 2, [3])
    groups["b0"]["gm_load"] = -1e-4
    with pytest.raises(ModelError):
        gain.stage_gain(groups, {"fixed"})
    del groups["b0"]["gm_load"]
    with pytest.raises(ModelError):
        gain.stage_gain(groups, {"fixed"})


# CHAIN

def test_stages_add_in_db():
    parameters = chain_parameters(stage_gains=(2.0, 3.0, 5.0), front=0.9, output=0.8)
    expected = sum(20 * math.log10(value) for value in (2.0, 3.0, 5.0, 0.9, 0.8))
    assert gain.gains_db(parameters)[0] == pytest.approx(expected, rel=1e-12)


def test_loop_of_the_right_sign_lowers_the_gain_by_its_corner():
    # H = +j 0.01: a corner at A_f x 0.01 x 1 MHz, here 100 kHz, so -0.0432 dB at 1 MHz
    parameters = chain_parameters(stage_gains=(10.0, 1.0, 1.0), loop=(0.0, 0.01))
    assert gain.gains_db(parameters)[0] == pytest.approx(20 - 10 * math.log10(1 + 0.1 ** 2), abs=1e-9)
    assert gain.loop_loss_db(parameters, 0) == pytest.approx(10 * math.log10(1 + 0.1 ** 2), abs=1e-9)


# NOISE

def test_noise_is_referred_through_the_gain_ahead():
    parameters = chain_parameters(stage_gains=(4.0, 1.0, 1.0), front=2.0)
    parameters["front"]["noise_v_rthz"] = 3e-9
    parameters["gain16"]["noise_v_rthz"] = 8e-9
    parameters["gain8"]["noise_v_rthz"] = 16e-9
    parameters["fine"]["noise_v_rthz"] = 1e-15
    parameters["output"]["noise_v_rthz"] = 1e-15
    # 3, 8/2 and 16/(2 x 4) nV add as powers
    assert gain.input_noise(parameters) == pytest.approx(math.sqrt(3 ** 2 + 4 ** 2 + 2 ** 2) * 1e-9, rel=1e-6)


def test_a_missing_noise_figure_fails():
    parameters = chain_parameters()
    del parameters["gain8"]["noise_v_rthz"]
    with pytest.raises(ModelError):
        gain.input_noise(parameters)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(chain_parameters(stage_gains=(2.0, 2.0, 2.0))))
    assert gain.gains_db(bench.read_parameters(path))[5] == pytest.approx(60 * math.log10(2), rel=1e-12)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        bench.read_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"front": {"gain": [1.0, 0.0], ')
    with pytest.raises(ModelError, match="not JSON"):
        bench.read_parameters(path)


def test_parameter_file_without_a_stage_fails(tmp_path):
    parameters = chain_parameters()
    del parameters["fine"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ModelError, match="fine"):
        bench.read_parameters(path)


def test_parameter_file_with_a_text_gain_fails(tmp_path):
    parameters = chain_parameters()
    parameters["output"]["gain"] = ["0.9", "x"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ModelError):
        bench.read_parameters(path)


# FIGURES

def steps_with(first, second):
    """32 gains in 1 dB steps except two: steps 3 and 20 set to FIRST and SECOND."""
    gains, level = [0.0], 0.0
    for step in range(1, 32):
        level += first if step == 3 else second if step == 20 else 1.0
        gains.append(level)
    return gains


def test_worst_step_error_in_both_orders():
    assert bench.worst_step_error(steps_with(1.3, 0.8)) == pytest.approx(0.3)
    assert bench.worst_step_error(steps_with(0.8, 1.3)) == pytest.approx(0.3)
    assert bench.worst_step_error(steps_with(0.6, 1.1)) == pytest.approx(0.4)


def test_step_error_difference_is_a_magnitude():
    model = bench.worst_step_error(steps_with(1.3, 1.0))
    chain = bench.worst_step_error(steps_with(1.1, 1.0))
    assert abs(model - chain) == pytest.approx(0.2)
    assert abs(chain - model) == pytest.approx(0.2)


def test_step_error_needs_32_codes():
    with pytest.raises(Exception):
        bench.worst_step_error([0.0, 1.0, 2.0])


# NETLIST AND SIMULATOR OUTPUT

STAGE_NETLIST = """* two stages
.subckt pga_gain8 VDD VSS INP INN OUTP OUTN G IB
XMIFN OUTP INN CSF VSS sg13_hv_nmos w=26u l=0.6u ng=11 m=1
XMIGN OUTP INN CSG VSS sg13_hv_nmos w=2.3u l=0.6u ng=1 m=7
XMLFP VDD VDD OUTP VSS sg13_hv_nmos w=4.58u l=0.6u ng=11 m=1
X7 OUTP LGG VDD VSS sg13_hv_nmos w=0.4u
+ l=0.6u ng=1 m=7
XMSW CSF VDD TDF VSS sg13_hv_nmos w=18u l=0.6u
.ends
"""


def test_groups_are_found_with_either_channel_end_named_drain():
    cells = subckts(STAGE_NETLIST)
    inputs, loads = gain_groups(cells["pga_gain8"], STAGES[1].tails, STAGES[1].load_gates)
    assert [device.name for device in inputs["g"]] == ["xmign"]
    assert [device.name for device in loads["g"]] == ["x7"]
    assert loads["g"][0].fingers == 7
    assert inputs["fixed"][0].fingers == 11


def test_a_stage_without_a_group_fails():
    cells = subckts(STAGE_NETLIST.replace("X7 OUTP LGG", "X7 OUTP LGX"))
    with pytest.raises(ModelError, match="unknown gate"):
        gain_groups(cells["pga_gain8"], STAGES[1].tails, STAGES[1].load_gates)
    cells = subckts(STAGE_NETLIST.replace("XMIGN OUTP INN CSG", "XMIGN OUTP INP CSG"))
    with pytest.raises(ModelError, match="no input device"):
        gain_groups(cells["pga_gain8"], STAGES[1].tails, STAGES[1].load_gates)


def test_an_unclosed_subckt_fails():
    with pytest.raises(ModelError):
        subckts(STAGE_NETLIST.replace(".ends", ""))


def test_simulator_results_are_read_and_garbled_ones_fail():
    assert blocks.results("x\n@@ noise 5.48E-09\n@@ gain.re 0.99\n") == {"noise": 5.48e-9, "gain.re": 0.99}
    with pytest.raises(ModelError):
        blocks.results("@@ noise nan-ish\n")
    with pytest.raises(ModelError):
        blocks.results("no results here\n")


# GAIN TABLES FOR THE AGC

def write_gains(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_gain_table_reads_every_code(tmp_path):
    from model.gains import read_gains
    path = write_gains(tmp_path / "model_gains.txt", [f"{code} {code + 0.25:.6f}" for code in range(32)])
    gains = read_gains(path)
    assert gains[0] == 0.25 and gains[31] == 31.25


@pytest.mark.parametrize("lines", [
    [f"{code} {code:.3f}" for code in range(31)],
    [f"{code} {code:.3f}" for code in reversed(range(32))],
    [f"{code} nan" for code in range(32)],
    [f"{code}" for code in range(32)],
])
def test_gain_table_refuses_a_short_or_garbled_file(tmp_path, lines):
    from model.gains import read_gains
    with pytest.raises(ModelError):
        read_gains(write_gains(tmp_path / "model_gains.txt", lines))
    with pytest.raises(ModelError):
        read_gains(tmp_path / "missing.txt")
