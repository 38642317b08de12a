import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from pixelfront.figures import read_figures
from pixelfront.trim import (MIDDLE_CODE, Pixel, chosen_code, code_reach, ideal_code, mismatch_free,
                             range_margin, threshold_electrons)

TARGET_FC = 0.5
SERVO_TOLERANCE = 0.2

DECK = """trim search {label}
.include {header}
.include {netlist}
.include {root}/circuits/channel.spice
.include {root}/benches/detector.spice
.include {root}/benches/pixel.spice
.include {root}/benches/held.spice
.param vddd={vddd} cdet=80f ileak=0 qin=1f tq=1u code={middle} vinj_lo=0.4 vinj_hi=0.4 vth=1.6 servo=0
.param awake=1
.csparam supply_volts={{vddd}}

vdd vdd 0 {{vdd}}
* awake=0 wakes the channel from sleep at 0.2 us; awake=1 starts awake, from the levels the
* wake-up left on the held gates (benches/held.spice)
ven ens 0 pwl(0 {{awake * vddd}} 0.2u {{awake * vddd}} 0.205u {{vddd}})
vvth vth_set 0 {{vth}}
xp vdd 0 ens vth hit pixel

* threshold servo
* With servo on, the operating point moves vth until hit sits at mid-supply, which is
* the comparator's switching level with the shaper at its baseline.
bvth vth 0 v = v(vth_set) + servo * (v(hit) - {{vddd / 2}})

.control
set num_threads=1
save v(xp.xch.shp) v(vth) v(hit) v(xp.xch.xcore.xshp_ref) v(xp.xch.xcore.xshp_fbf) v(xp.xch.xcore.xpre_sinkgate) v(xp.xch.xcore.xpre_loadgate) v(xp.xch.xcore.xpre_repgate)

* the sample's levels: meant as the held gates' sleep levels, but no reset follows the
* alterparam, so this op is the awake one (signoff/pending, awake-start); then a wake-up,
* whose held levels start every awake run below
alterparam awake = 0
op
foreach node ref fbf
  let level = v(xp.xch.xcore.xshp_$node)
  alterparam h_xshp_$node = $&level
end
foreach node sinkgate loadgate repgate
  let level = v(xp.xch.xcore.xpre_$node)
  alterparam h_xpre_$node = $&level
end
destroy all
alterparam tq = 1
reset
tran 2n 8u
foreach node ref fbf
  meas tran level find v(xp.xch.xcore.xshp_$node) at=7.9u
  alterparam h_xshp_$node = $&level
end
foreach node sinkgate loadgate repgate
  meas tran level find v(xp.xch.xcore.xpre_$node) at=7.9u
  alterparam h_xpre_$node = $&level
end
destroy all

* baseline and gain from a 1 fC pulse
alterparam awake = 1
alterparam tq = 1u
reset
tran 0.2n 2.5u
meas tran base find v(xp.xch.shp) at=0.99u
meas tran top max v(xp.xch.shp) from=1u to=2.5u
let gain = top - base
echo "gain_v_fc = $&gain"
echo "baseline_v = $&base"
set base = $&base
destroy all

* switching level at each code, from the operating point that a transient finds with the held
* gates forced (an op analysis would leave them where the switches' junctions put them)
foreach code {codes}
  alterparam code = $code
  alterparam servo = 1
  alterparam vth = $base
  reset
  tran 1n 2n
  meas tran switch find v(vth) at=0
  meas tran hit_level find v(hit) at=0
  let servo_error = abs(hit_level - supply_volts / 2)
  echo "switch_$code = $&switch"
  echo "servo_error_$code = $&servo_error"
  destroy all
end
.endc
.end
"""


def simulate(label, header, codes):
    deck = Path(os.environ["SIGNOFF_DIR"]) / f"{label}.sp"
    deck.write_text(DECK.format(label=label, header=header, netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, vddd=os.environ["SIGNOFF_VDDD"], middle=MIDDLE_CODE,
                                codes=" ".join(str(code) for code in codes)))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=1500)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*error\b|failed!\s*$", line, re.I)]
    if result.returncode != 0 or errors:
        sys.exit(f"{label}: ngspice failed: {errors[:3] or result.returncode}")
    figures = read_figures(log, ["gain_v_fc", "baseline_v"] + [f"{name}_{code}" for code in codes
                                                 for name in ("switch", "servo_error")])
    for code in codes:
        if figures[f"servo_error_{code}"] > SERVO_TOLERANCE:
            sys.exit(f"{label}: the threshold servo did not settle at code {code}")
    return figures


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    nominal_header = Path(os.environ["SIGNOFF_DIR"]) / "nominal_header.spice"
    nominal_header.write_text(mismatch_free(header.read_text()))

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
    print(f"code_reach = {code_reach(ideal):.3f}")
    print(f"code = {code}")
    print(f"step_mv = {pixel.step * 1e3:.4f}")
    print(f"step_e = {threshold_electrons(abs(pixel.step), 0, pixel.gain):.2f}")
    print(f"gain_mv_fc = {pixel.gain * 1e3:.3f}")
    print(f"baseline_mv = {first['baseline_v'] * 1e3:.2f}")


if __name__ == "__main__":
    main()
