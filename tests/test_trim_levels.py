from dataclasses import replace

import pytest

from dectile import loopdeck

SETUP = loopdeck.LoopSetup(band=20, trim=64, icp=10, vctrl=0.3)


def trim_levels(code):
    levels = loopdeck.levels_of(replace(SETUP, trim=code))
    return [levels[f"trim{bit}"] for bit in range(6, -1, -1)]


def test_mid_code_sets_trim6_alone():
    assert trim_levels(64) == [1, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("code, expected", [(63, [0, 1, 1, 1, 1, 1, 1]), (127, [1] * 7), (0, [0] * 7),
                                            (37, [0, 1, 0, 0, 1, 0, 1]), (90, [1, 0, 1, 1, 0, 1, 0])])
def test_every_code_drives_seven_bits_msb_first(code, expected):
    assert trim_levels(code) == expected


@pytest.mark.parametrize("code", [128, -1, 255])
def test_a_code_outside_seven_bits_is_refused(code):
    with pytest.raises(ValueError, match="trim code"):
        trim_levels(code)
