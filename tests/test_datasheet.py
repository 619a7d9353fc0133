import pytest

from pga import datasheet, plots
from pga.measure import MeasureError

VALUES = """row,where,value,unit,netlist
gain_step_min_mismatch,"tt, 3sigma of 20 samples",1.01,dB,schematic
gain_step_min_mismatch,"tt, 3sigma of 20 samples",0.92,dB,schematic
gain_step_max_mismatch,"tt, 3sigma of 20 samples",0.96,dB,schematic
gain_step_max_mismatch,"tt, 3sigma of 20 samples",1.19,dB,schematic
gain_error_min_mismatch,"tt, 3sigma of 20 samples",-0.14,dB,schematic
gain_error_min_mismatch,"tt, 3sigma of 20 samples",0.01,dB,schematic
gain_error_max_mismatch,"tt, 3sigma of 20 samples",-0.09,dB,schematic
gain_error_max_mismatch,"tt, 3sigma of 20 samples",0.29,dB,schematic
offset,"slow_cold, 3sigma of 30 samples",0.0122,V,schematic
offset,"slow_cold, 3sigma of 30 samples",-0.0114,V,schematic
"""


def runs_with(bandwidths):
    """Nominal runs of the bandwidth bench only, one figure per corner."""
    return {"bandwidth": {corner: {0: {"bw_hz": value}} for corner, value in bandwidths.items()}}


def rows(text=VALUES):
    import csv
    import io
    return list(csv.DictReader(io.StringIO(text)))


def test_least_typical_and_greatest_in_both_orders(monkeypatch):
    monkeypatch.setattr(datasheet, "CHARACTERISTICS",
                        (("-3 dB bandwidth", "bandwidth.bw_hz", "MHz", 1e-6, "t", ""),))
    first = datasheet.characteristics(runs_with({"tt": 99e6, "slow_cold": 123e6, "fast_hot": 80e6}))
    second = datasheet.characteristics(runs_with({"tt": 99e6, "slow_cold": 80e6, "fast_hot": 123e6}))
    assert first[2] == second[2]
    assert "| 80 | 99 | 123 | MHz |" in first[2]


def test_a_characteristic_that_no_run_printed_fails(monkeypatch):
    monkeypatch.setattr(datasheet, "CHARACTERISTICS",
                        (("Noise", "noise.irn_v_rthz", "nV/rtHz", 1e9, "t", ""),))
    with pytest.raises(MeasureError):
        datasheet.characteristics(runs_with({"tt": 99e6}))


def test_mismatch_pairs_are_sorted_and_scaled():
    lines = datasheet.mismatch(rows())
    assert "| Smallest gain step | tt | 0.92 | 1.01 | dB | 20 |" in lines
    assert any(line.startswith("| Residual output offset") and "| -11.4 | 12.2 | mV | 30 |" in line for line in lines)


def test_mismatch_with_a_missing_row_or_a_garbled_value_fails():
    with pytest.raises(MeasureError):
        datasheet.mismatch(rows(VALUES.replace("offset,", "offsets,")))
    with pytest.raises(MeasureError):
        datasheet.mismatch(rows(VALUES.replace("0.0122", "twelve")))
    with pytest.raises(MeasureError):
        datasheet.mismatch(rows(VALUES.replace("3sigma of 30", "about 30")))


def test_update_needs_one_block(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nAfter.\n")
    datasheet.update(sheet, f"{datasheet.BEGIN}\nnew\n{datasheet.END}")
    assert sheet.read_text() == f"# Sheet\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nAfter.\n"
    sheet.write_text("# Sheet without a block\n")
    with pytest.raises(MeasureError):
        datasheet.update(sheet, "x")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.table(tmp_path, "abc")
    with pytest.raises(MeasureError):
        plots.step_error(tmp_path, tmp_path)


def test_step_error_plot_from_a_gain_run(tmp_path):
    folder = tmp_path / "gain" / "tt"
    folder.mkdir(parents=True)
    # wrdata (single scale) of vout and vin at 1 MHz, one line a code, the gain rising 1 dB a code
    lines = [f"1e6 {10 ** (code / 20):.9e} 0 1 0" for code in range(32)]
    (folder / "gain_codes.txt").write_text("\n".join(lines) + "\n")
    assert plots.step_error(tmp_path, tmp_path).stat().st_size > 1000


def test_headroom_reads_the_model_levels(tmp_path):
    import json
    folder = tmp_path / "model" / "slow_cold"
    folder.mkdir(parents=True)
    stages = {name: {"input_cm_v": 1.9, "tail_v": 0.8, "output_cm_v": 1.7} for name in ("gain16", "gain8", "fine")}
    (folder / "parameters.json").write_text(json.dumps(stages))
    (folder / "header.spice").write_text("* slow_cold\n.param vdd=2.97\n")
    vdd, lines = datasheet.headroom(tmp_path)
    assert vdd == 2.97
    assert lines[2] == "| gain16 | 1.90 V | 0.80 V | 1.70 V | 1.27 V | 1.10 V |"
    del stages["fine"]["tail_v"]
    (folder / "parameters.json").write_text(json.dumps(stages))
    with pytest.raises(MeasureError):
        datasheet.headroom(tmp_path)
    (folder / "parameters.json").write_text("{")
    with pytest.raises(MeasureError):
        datasheet.headroom(tmp_path)
