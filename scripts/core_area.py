"""Estimated footprint of the core's devices, summed from its schematic netlists.

Prints the MOS and MIM area of each block for doc/core_area.rst, with the footprint
rules given there. Estimated wire loads (plain capacitors) are not devices and are skipped."""
import re
import sys
from pathlib import Path

BLOCKS = ["preamp", "shaper", "injector"]
PARAMETER = re.compile(r"\b(w|l|m)=([0-9.]+)")


def footprints(path):
    mos = mim = 0.0
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith("x"):
            continue
        values = {key: float(value) for key, value in PARAMETER.findall(line)}
        if "sky130_fd_pr__cap_mim_m3_1" in line:
            mim += (values["w"] + 1.0) * (values["l"] + 1.0)
        elif "fet_01v8" in line:
            mos += values.get("m", 1) * (values["w"] + 0.8) * (values["l"] + 1.2)
        elif "sky130_fd_pr__" in line:
            model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
            sys.exit(f"{path}: no footprint rule for {model}")
    return mos, mim


def main():
    total_mos = total_mim = 0.0
    for block in BLOCKS:
        mos, mim = footprints(f"circuits/{block}.spice")
        total_mos += mos
        total_mim += mim
        print(f"{block:10s} mos {mos:7.0f} um2  mim {mim:7.0f} um2")
    print(f"{'total':10s} mos {total_mos:7.0f} um2  mim {total_mim:7.0f} um2  all {total_mos + total_mim:7.0f} um2")


if __name__ == "__main__":
    main()
