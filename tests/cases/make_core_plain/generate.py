"""Writes the small core netlists in this folder. Rerun after changing a case."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# every line of the small core, with the two dummies marked
CORE = [
    "* small core for the make_core_plain tests",
    ".subckt ptat_core VDDA VSSA PBIAS VPTAT",
    "",
    "* cell 1",
    "XMC1 V1 G1 VSSA VSSA sg13_lv_nmos w=12u l=2u ng=2    ; 0.5 uA forward",
    "XMS1 X1 G1 V1 VSSA sg13_lv_nmos w=96u l=2u ng=16",
    "+ m=1",
    "XMD1 X1 X1 V1 VSSA sg13_lv_nmos w=1u l=2u ng=1",
    "CDX1 X1 VSSA 1f ; dummy",
    "",
    "* leakage-compensation dummies",
    "XDX2 X2 VSSA X2 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=1            ; dummy",
    "XDV1 V1 VSSA V1 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=19   ; dummy   ",
    "CW_V1 V1 VSSA 20f",
    ".ends ptat_core",
]
DUMMIES = (11, 12)
PLAIN = [line for number, line in enumerate(CORE) if number not in DUMMIES]
PLAIN[1] = ".subckt ptat_core_plain VDDA VSSA PBIAS VPTAT"
PLAIN[-1] = ".ends ptat_core_plain"


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


write("small_core.spice", CORE)
write("small_core_plain.spice", PLAIN)

# no marked dummy at all
write("no_dummies.spice", [line for number, line in enumerate(CORE) if number not in DUMMIES])

# a second ptat_core after the first
write("two_cores.spice", CORE + CORE[1:])

# XDV1 without its marker is an ordinary device and stays
unmarked = list(CORE)
unmarked[12] = "XDV1 V1 VSSA V1 VSSA sg13_lv_nmos w=12u l=2u ng=1 m=19"
write("unmarked.spice", unmarked)
