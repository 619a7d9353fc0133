import pytest

from pga.split import split_rhigh

LINES = [
    "XR3 DP TAIL VSS rhigh w=2e-6 l=560e-6 m=1 b=0",
    "XR5 INT GP VSS rhigh w=2e-6 l=7e-6 m=1 b=0",
    "XC1 INT GN cap_cmim w=57.7e-6 l=57.7e-6 m=3",
]


def test_long_rhigh_in_series_pieces():
    out = split_rhigh(LINES, 4, 100e-6)
    pieces = [line for line in out if line.startswith("XR3_")]
    assert len(pieces) == 4
    assert pieces[0].split()[1] == "DP" and pieces[-1].split()[2] == "TAIL"
    assert all(pieces[k].split()[2] == pieces[k + 1].split()[1] for k in range(3))
    assert all("l=0.00014 " in piece for piece in pieces)


def test_short_rhigh_and_other_devices_stay():
    out = split_rhigh(LINES, 4, 100e-6)
    assert LINES[1] in out and LINES[2] in out


def test_no_pieces_fails():
    with pytest.raises(ValueError):
        split_rhigh(LINES, 0, 100e-6)
