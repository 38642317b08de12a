import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from pixelfront.figures import read_figures
from pixelfront.trim import (MIDDLE_CODE, Pixel, chosen_code, ideal_code, range_margin,
                             threshold_electrons)

TARGET_FC = 0.5
SWEEP_HALF_SPAN = 0.15
SWEEP_STEP = 0.25e-3

DECK = """trim search {label}
.include {header}
.include {netlist}
.include {root}/circuits/channel.spice
.include {root}/benches/detector.spice
.include {root}/benches/pixel.spice
.param vddd={vdd} cdet=80f ileak=0 qin=1f tq=1u code={middle} vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.csparam supply_volts={{vddd}}

vdd vdd 0 {{vddd}}
ven ens 0 {{vddd}}
ren ens en 1k
vvth vth 0 {{vth}}
vstrobe strobe 0 0
xp vdd 0 en vth strobe hit pixel

.control
set num_threads=1
let half_supply = supply_volts / 2
set half_supply = $&half_supply

* baseline and gain from a 1 fC pulse
save v(xp.xch.shp)
tran 0.2n 2.5u
meas tran base find v(xp.xch.shp) at=0.99u
meas tran top max v(xp.xch.shp) from=1u to=2.5u
let gain = top - base
echo "gain_v_fc = $&gain"
let low = base - {span}
let high = base + {span}
set low = $&low
set high = $&high
destroy all

* switching level of the threshold at each code, shaper at its baseline
foreach code {codes}
  alterparam code = $code
  reset
  save v(hit)
  dc vvth $low $high {step}
  meas dc switch when v(hit)=$half_supply fall=1
  echo "switch_$code = $&switch"
  destroy all
end
.endc
.end
"""


def simulate(label, header, codes):
    deck = Path(os.environ["SIGNOFF_DIR"]) / f"{label}.sp"
    deck.write_text(DECK.format(label=label, header=header, netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, vdd=os.environ["SIGNOFF_VDD"], middle=MIDDLE_CODE,
                                span=SWEEP_HALF_SPAN, step=SWEEP_STEP,
                                codes=" ".join(str(code) for code in codes)))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=1500)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*error\b|failed!\s*$", line, re.I)]
    if result.returncode != 0 or errors:
        sys.exit(f"{label}: ngspice failed: {errors[:3] or result.returncode}")
    return read_figures(log, ["gain_v_fc"] + [f"switch_{code}" for code in codes])


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    nominal_header = Path(os.environ["SIGNOFF_DIR"]) / "nominal_header.spice"
    nominal_header.write_text(re.sub(r"^\.param MC_MM_SWITCH=1\b", ".param MC_MM_SWITCH=0",
                                     header.read_text(), flags=re.M))

    # threshold that puts the mismatch-free pixel at the target charge at code 16
    nominal = simulate("nominal", nominal_header, [MIDDLE_CODE])
    threshold = nominal[f"switch_{MIDDLE_CODE}"] + TARGET_FC * nominal["gain_v_fc"]

    first = simulate("untrimmed", header, [0, MIDDLE_CODE, 31])
    pixel = Pixel(first["gain_v_fc"], first["switch_0"], first[f"switch_{MIDDLE_CODE}"], first["switch_31"])
    ideal = ideal_code(pixel, threshold, TARGET_FC)
    code = chosen_code(ideal)

    trimmed = simulate("trimmed", header, [code])
    print(f"untrimmed_e = {threshold_electrons(threshold, pixel.switch_middle, pixel.gain):.2f}")
    print(f"threshold_e = {threshold_electrons(threshold, trimmed[f'switch_{code}'], trimmed['gain_v_fc']):.2f}")
    print(f"range_margin_codes = {range_margin(ideal):.3f}")
    print(f"ideal_code = {ideal:.3f}")
    print(f"code = {code}")
    print(f"step_mv = {pixel.step * 1e3:.4f}")
    print(f"step_e = {threshold_electrons(abs(pixel.step), 0, pixel.gain):.2f}")
    print(f"gain_mv_fc = {pixel.gain * 1e3:.3f}")


if __name__ == "__main__":
    main()
