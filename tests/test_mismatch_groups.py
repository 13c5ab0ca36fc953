import pytest

from tools.mismatch_groups import GroupError, sigmas, switch_off

NETLIST = """.subckt ptat_core VDDA VSSA
XMC1 V1 G1 L VSSA sg13_lv_nmos w=84u l=2u ng=28 ; IC about 0.08
XMSC1 Z1 B1 Y1 VSSA sg13_lv_nmos w=42u l=2u ng=28
XCM1 Z1 G1 cap_cmim w=14u l=14u ; not a transistor
CW_XMC1 XMC1 VSSA 5f
.ends ptat_core
"""


def test_switch_off_marks_only_matching_transistors():
    text, count = switch_off(NETLIST, r"XM[CS]\d$")
    assert count == 1
    lines = text.splitlines()
    assert lines[1] == "XMC1 V1 G1 L VSSA sg13_lv_nmos w=84u l=2u ng=28 mm_ok=0 ; IC about 0.08"
    assert lines[2].endswith("ng=28")
    assert "mm_ok" not in lines[3] and "mm_ok" not in lines[4]


def test_switch_off_counts_zero_for_an_unknown_group():
    assert switch_off(NETLIST, r"XQ\d$")[1] == 0


def test_sigmas_reads_the_mismatch_line():
    output = ("tempsweep slow: nonlinearity_c=0.3\n"
              "tempsweep slow mismatch: rise_mv=131.76..133.31(sigma 0.446), "
              "fall_mv=66.3..69.9(sigma 0.953), slope_mv_per_k=1.04..1.07(sigma 6.72e-3)\n")
    found = sigmas(output)
    assert found == {"rise_mv": 0.446, "fall_mv": 0.953, "slope_mv_per_k": 0.00672}


@pytest.mark.parametrize("output", ["tempsweep slow: rise_mv=1\n",
                                    "tempsweep slow mismatch: 30 of 30 runs failed\n", ""])
def test_sigmas_fails_without_figures(output):
    with pytest.raises(GroupError):
        sigmas(output)
