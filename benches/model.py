import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from pixelfront.figures import read_figures
from pixelfront.pulse import measure_pulse

ELECTRON = 1.602176634e-19
MIDDLE_CODE = 16
SEGMENTS = 5
SERVO_TOLERANCE = 0.2

CHANNEL = """.include {header}
.include {netlist}
.include {root}/circuits/channel.spice
.param vddd={vddd} cdet={cdet} ileak=0 code={middle} vth=1.6 servo=0 strobe_on=0 qin=0
.csparam supply_volts={{vddd}}

vdd vdd 0 {{vdd}}
xch vdd 0 en in vth trim0 trim1 trim2 trim3 trim4 strobe vinj_lo vinj_hi hit channel
chit hit 0 5f
cdetector in 0 {{cdet}}
ileakage 0 in {{ileak}}

* tester levels through their source resistance
vtrim0 trim0s 0 {{vddd * (floor(code) - 2 * floor(code / 2))}}
vtrim1 trim1s 0 {{vddd * (floor(code / 2) - 2 * floor(code / 4))}}
vtrim2 trim2s 0 {{vddd * (floor(code / 4) - 2 * floor(code / 8))}}
vtrim3 trim3s 0 {{vddd * (floor(code / 8) - 2 * floor(code / 16))}}
vtrim4 trim4s 0 {{vddd * (floor(code / 16) - 2 * floor(code / 32))}}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k
rtrim4 trim4s trim4 1k
vstrobe strobes 0 {{strobe_on * vddd}}
rstrobe strobes strobe 1k
vinjlo lo 0 0.4
rinjlo lo vinj_lo 1k
vinjhi hi 0 dc 0.6 ac 0
rinjhi hi vinj_hi 1k
"""

# small-signal runs: preamplifier and shaper transfer, injector, noise, threshold servo
BLOCKS = """model block runs, small signal
""" + CHANNEL + """
ven ens 0 {{vddd}}
ren ens en 1k
iin 0 in dc 0 ac 1
iq 0 in pulse(0 {{qin / 5n}} 1u 0.5n 0.5n 4.5n 1)
vvths vths 0 dc {{vth}} ac 0
* threshold servo: with servo on the operating point moves vth until hit sits at mid-supply
bvth vth 0 v = v(vths) + servo * (v(hit) - {{vddd / 2}})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let baseline_v = v(xch.shp)
echo "baseline_v = $&baseline_v"
ac dec 20 1k 100meg
wrdata {dir}/transfer.txt real(v(xch.xcore.pre)) imag(v(xch.xcore.pre)) real(v(xch.shp)) imag(v(xch.shp))

* injector: plate on vinj_hi, ac on that level
alterparam strobe_on=1
reset
alter iin acmag=0
alter vinjhi acmag=1
ac dec 20 1k 100meg
wrdata {dir}/injector.txt real(v(xch.shp)) imag(v(xch.shp))
alterparam strobe_on=0
reset
alter iin acmag=0

* output noise at shp
alter vvths acmag=1
noise v(xch.shp) vvths dec 20 1k 10g
let noise_v = onoise_total
echo "noise_v = $&noise_v"
alter vvths acmag=0

* switching levels at codes 0, 16 and 31, the servo started from the baseline
set baseline = $&op1.baseline_v
foreach code 0 16 31
  alterparam code = $code
  alterparam servo = 1
  alterparam vth = $baseline
  reset
  op
  let switch = v(vth)
  let servo_error = abs(v(hit) - supply_volts / 2)
  echo "switch_$code = $&switch"
  echo "servo_error_$code = $&servo_error"
end

* peaks of 0.4 and 4 fC, the ends of the linear range
alterparam code = {middle}
alterparam servo = 0
alterparam vth = 1.6
alterparam qin = 0.4f
reset
save v(xch.shp)
tran 0.2n 1.6u
wrdata {dir}/charge_low.txt v(xch.shp)
alterparam qin = 4f
reset
save v(xch.shp)
tran 0.2n 1.6u
wrdata {dir}/charge_high.txt v(xch.shp)
.endc
.end
"""

# whole chain from sleep: reference, release, baseline settling and ready
WAKE = """model block runs, wake-up from sleep
""" + CHANNEL + """
ven ens 0 pwl(0 0 0.5u 0 0.505u {{vddd}})
ren ens en 1k
vvth vth 0 {{vth}}

.control
set num_threads=1
save v(xch.shp) v(xch.ready) v(xch.ib_pre)
tran 1n 12u
let enable_at = 0.5u
meas tran park_v find v(xch.shp) at=0.45u
meas tran final avg v(xch.shp) from=11.5u to=12u
meas tran ib_final avg v(xch.ib_pre) from=11.5u to=12u
let far = abs(v(xch.shp) - final) gt 30m
let released = vecmax(far * time)
let outside = abs(v(xch.shp) - final) gt 3m
let settled = vecmax(outside * time)
let off_reference = abs(v(xch.ib_pre) - ib_final) gt 0.02 * abs(supply_volts - ib_final)
let referenced = vecmax(off_reference * time)
let ready_at = 0
meas tran ready_at when v(xch.ready)={half} rise=1 td=0.5u
let ref_us = (referenced - enable_at) * 1e6
let release_us = (released - enable_at) * 1e6
let settle_us = (settled - enable_at) * 1e6
let ready_us = (ready_at - enable_at) * 1e6
echo "park_v = $&park_v"
echo "ref_us = $&ref_us"
echo "release_us = $&release_us"
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
.endc
.end
"""

# whole chain on transistors, the figure the model is compared with
PULSE = """model comparison, 1 fC at the detector
""" + CHANNEL + """
ven ens 0 {{vddd}}
ren ens en 1k
vvth vth 0 {{vth}}
iq 0 in pulse(0 {{1f / 5n}} 1u 0.5n 0.5n 4.5n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(xch.shp)
tran 0.2n 2.5u
wrdata {dir}/pulse_spice.txt v(xch.shp)
.endc
.end
"""

MODEL_BENCH = """`timescale 1ns / 1ps
module model_tb;
    logic en = 1'b0, strobe = 1'b0, photon = 1'b0;
    logic ready, hit;
    real shp, vth, wake_at, charge_at;
    string out_name;
    integer out;

    channel_model #(.PARAMS("{params}")) dut (
        .en(en), .strobe(strobe), .trim(5'd16), .vth(vth), .vinj_lo(0.4), .vinj_hi(0.4),
        .photon(photon), .photon_fc(1.0), .ready(ready), .hit(hit), .shp(shp));

    initial begin
        if (!$value$plusargs("vth=%f", vth) || !$value$plusargs("wake_at=%f", wake_at)
            || !$value$plusargs("charge_at=%f", charge_at) || !$value$plusargs("out=%s", out_name))
            $fatal(1, "model_tb: +vth, +wake_at, +charge_at and +out are needed");
        out = $fopen(out_name, "w");
        #(wake_at);
        en = 1'b1;
        #(charge_at - wake_at);
        photon = 1'b1;
        #4000;
        $fclose(out);
        $finish;
    end

    always #1 $fwrite(out, "%.6e %.9e\\n", $realtime * 1e-9, shp);
    always @(posedge hit) $fwrite(out, "# hit %.6e\\n", $realtime * 1e-9);
endmodule
"""


def run_spice(name, text):
    directory = Path(os.environ["SIGNOFF_DIR"])
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=1500)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*error\b|failed!\s*$|aborted|not converge|source stepping failed|singular matrix", line, re.I)]
    if result.returncode != 0 or errors:
        sys.exit(f"{name}: ngspice failed: {errors[:3] or result.returncode}")
    return log


def icarus(command):
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(Path(os.environ["SIGNOFF_DIR"]) / "icarus.log", "a") as file:
        file.write(log)
    if result.returncode != 0 or re.search(r"fatal|error", log, re.I):
        sys.exit(f"{command[0]} failed: {log[-400:]}")


def read_columns(path, columns):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 10 or not np.all(np.isfinite(data)):
        sys.exit(f"{path.name}: expected {columns} finite columns")
    return data


def ladder_transimpedance(parameters, s):
    """pre / i of an ideal amplifier with cf across a line of equal rc segments from in to pre, and one pole."""
    cf, line_ohm, line_f, amp_tau = parameters
    # the line's short-circuit transfer impedance is the b entry of its abcd matrix
    a, b, c, d = np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s)
    for segment in range(SEGMENTS):
        a, b, c, d = a, a * line_ohm / SEGMENTS + b, c, c * line_ohm / SEGMENTS + d
        if segment < SEGMENTS - 1:
            admittance = s * line_f / SEGMENTS
            a, b, c, d = a + b * admittance, b, c + d * admittance, d
    return -1 / (s * cf + 1 / b) / (1 + s * amp_tau)


def shaper_transfer(parameters, s):
    """shp / pre = -(k s + k0) / ((1 + c1 s + c2 s^2) (1 + tau s)): C1 and the copy of the feedback
    take pre's step and its decay into g, so the decay's pole is cancelled by the zero at k0 / k."""
    k, k0, c1, c2, tau = parameters
    return -(k * s + k0) / ((1 + c1 * s + c2 * s * s) * (1 + tau * s))


def linear_peak(transfer, step=0.25e-9, points=2 ** 16):
    """Peak of the response to 1 fC in 5 ns, by the discrete Fourier transform of the transfer."""
    frequency = np.fft.rfftfreq(points, step)
    s = 2j * np.pi * np.maximum(frequency, 1.0)
    time = np.arange(points) * step
    current = np.where((time >= 1e-6) & (time < 1e-6 + 5e-9), 1e-15 / 5e-9, 0.0)
    response = np.fft.irfft(np.fft.rfft(current) * transfer(s), points)
    return measure_pulse(time, response, 1e-6, baseline_window=100e-9).amplitude


def fit(transfer, frequency, response, guess):
    """Least squares of the relative complex error, on the logarithms of positive parameters."""
    s = 2j * np.pi * frequency

    def residual(logs):
        error = transfer(np.exp(logs), s) / response - 1
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, np.log(guess), x_scale=1.0)
    if not solution.success:
        sys.exit(f"{transfer.__name__} fit did not converge: {solution.message}")
    parameters = np.exp(solution.x)
    return parameters, np.max(np.abs(transfer(parameters, s) / response - 1))


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    values = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                  vddd=vddd, cdet=os.environ["SIGNOFF_CDET"], middle=MIDDLE_CODE, dir=directory,
                  half=vddd / 2)

    # block runs
    log = run_spice("blocks", BLOCKS.format(**values))
    figures = read_figures(log, ["baseline_v", "noise_v"] + [f"{name}_{code}" for code in (0, 16, 31)
                                                             for name in ("switch", "servo_error")])
    for code in (0, 16, 31):
        if figures[f"servo_error_{code}"] > SERVO_TOLERANCE:
            sys.exit(f"the threshold servo did not settle at code {code}")
    wake = read_figures(run_spice("wake", WAKE.format(**values)),
                        ["park_v", "ref_us", "release_us", "settle_us", "ready_us"])

    # each wake-up time must have found its event inside the 11.5 us before the final average,
    # long enough that a late ready is measured rather than lost
    if not 0 < wake["ref_us"] < wake["release_us"] < wake["settle_us"] < 11:
        sys.exit(f"wake-up times out of order or not found: {wake}")
    if not 0 < wake["ready_us"] < 11:
        sys.exit(f"ready did not rise after en: {wake['ready_us']} us")

    transfer = read_columns(directory / "transfer.txt", 5)
    frequency = transfer[:, 0]
    pre = transfer[:, 1] + 1j * transfer[:, 2]
    shp = transfer[:, 3] + 1j * transfer[:, 4]
    injector = read_columns(directory / "injector.txt", 3)
    shp_injected = injector[:, 1] + 1j * injector[:, 2]

    # preamplifier from its transimpedance, 10 kHz to 10 MHz
    band = (frequency >= 10e3) & (frequency <= 10e6)
    (cf, line_ohm, line_f, amp_tau), pre_error = fit(ladder_transimpedance, frequency[band], pre[band],
                                                      [25e-15, 15e6, 100e-15, 10e-9])

    # shaper from shp over pre, 100 kHz to 10 MHz
    band = (frequency >= 100e3) & (frequency <= 10e6)
    (k, k0, c1, c2, shaper_tau), shaper_error = fit(shaper_transfer, frequency[band], shp[band] / pre[band],
                                                    [1e-6, 3.0, 1.9e-7, 6e-15, 4e-9])

    # charge law: the peak is a straight line through the transient peaks at 0.4 and 4 fC, and the
    # fitted transfer gives the shape, so each charge enters the model scaled to that line
    low, high = (measure_pulse(*read_columns(directory / f"charge_{end}.txt", 2).T, 1e-6, baseline_window=100e-9)
                 for end in ("low", "high"))
    slope = (high.amplitude - low.amplitude) / (4 - 0.4)
    offset = low.amplitude - 0.4 * slope
    linear = linear_peak(lambda s: ladder_transimpedance((cf, line_ohm, line_f, amp_tau), s)
                         * shaper_transfer((k, k0, c1, c2, shaper_tau), s))

    # injector: shp from vinj_hi over shp from in is cinj s, at 0.3 to 3 MHz
    band = (frequency >= 0.3e6) & (frequency <= 3e6)
    cinj = np.mean((shp_injected[band] / shp[band]).imag / (2 * np.pi * frequency[band]))

    for name, value in [("cinj", cinj)]:
        if not np.isfinite(value) or value <= 0:
            sys.exit(f"fit gave {name} = {value}")

    step = (figures["switch_31"] - figures["switch_0"]) / 31
    parameters = {
        "ref_us": wake["ref_us"],
        "release_us": wake["release_us"],
        "settle_us": wake["settle_us"],
        "ready_us": wake["ready_us"],
        "park_v": wake["park_v"],
        "cf_f": cf,
        "line_ohm": line_ohm,
        "line_f": line_f,
        "amp_tau_s": amp_tau,
        "shaper_k_s": k,
        "shaper_k0": k0,
        "shaper_c1_s": c1,
        "shaper_c2_s2": c2,
        "shaper_tau_s": shaper_tau,
        "baseline_v": figures["baseline_v"],
        "noise_v": figures["noise_v"],
        "offset_v": figures["switch_16"] - figures["baseline_v"],
        "step_v": step,
        "cinj_f": cinj,
        "charge_scale": slope / linear,
        "charge_offset_c": offset / linear * 1e-15,
    }
    params_file = directory / "params.txt"
    params_file.write_text(f"# channel model parameters, {os.environ.get('SIGNOFF_CORNER', '?')} corner, "
                           "written by benches/model.py from block runs\n"
                           + "".join(f"{name} = {value:.6e}\n" for name, value in parameters.items()))

    # model in Icarus at 1 fC, transistors at 1 fC
    bench = directory / "model_tb.sv"
    bench.write_text(MODEL_BENCH.format(params=params_file))
    binary = directory / "model_tb.vvp"
    icarus(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "model/channel.sv"), str(bench)])
    ready_ns = max(parameters["settle_us"], parameters["ready_us"]) * 1e3
    arrival_ns = ready_ns + 1000
    icarus(["vvp", "-n", str(binary), "+vth=1.6", "+wake_at=0", f"+charge_at={arrival_ns:.1f}",
            f"+out={directory / 'pulse_model.txt'}"])
    run_spice("pulse", PULSE.format(**values))

    spice = read_columns(directory / "pulse_spice.txt", 2)
    model = np.loadtxt(directory / "pulse_model.txt", comments="#")
    # both pulses through the peak finder, baseline over the 100 ns before the charge
    spice_pulse = measure_pulse(spice[:, 0], spice[:, 1], 1e-6, baseline_window=100e-9)
    model_pulse = measure_pulse(model[:, 0], model[:, 1], arrival_ns * 1e-9, baseline_window=100e-9)
    spice_peak, model_peak = spice_pulse.amplitude, model_pulse.amplitude
    spice_peaking, model_peaking = spice_pulse.peaking_time, model_pulse.peaking_time

    # model wake-up: 1 fC sent once the baseline is within 3 mV and ready is high, threshold at 0.5 fC
    wake_at_ns = 1000
    vth = parameters["baseline_v"] + parameters["offset_v"] + 0.5 * model_peak
    hit_log = directory / "wake_model.txt"
    icarus(["vvp", "-n", str(binary), f"+vth={vth:.6f}", f"+wake_at={wake_at_ns}",
            f"+charge_at={wake_at_ns + ready_ns:.1f}", f"+out={hit_log}"])
    hits = [float(line.split()[2]) for line in hit_log.read_text().splitlines() if line.startswith("# hit")]
    charge_at = (wake_at_ns + ready_ns) * 1e-9
    early = [time for time in hits if time < charge_at]
    late = [time for time in hits if time >= charge_at]
    if not late:
        sys.exit("the model fired no hit after the wake-up charge")
    report = []
    report.append(f"wake_us = {(late[0] - wake_at_ns * 1e-9) * 1e6:.3f}")
    report.append(f"wake_hits = {len(early)}")

    report.append(f"spice_peak_mv = {spice_peak * 1e3:.3f}")
    report.append(f"model_peak_mv = {model_peak * 1e3:.3f}")
    report.append(f"spice_peaking_ns = {spice_peaking * 1e9:.2f}")
    report.append(f"model_peaking_ns = {model_peaking * 1e9:.2f}")
    report.append(f"peak_error_pct = {abs(model_peak / spice_peak - 1) * 100:.3f}")
    report.append(f"preamp_fit_error_pct = {pre_error * 100:.2f}")
    report.append(f"shaper_fit_error_pct = {shaper_error * 100:.2f}")
    report.append(f"cinj_ff = {cinj * 1e15:.3f}")
    report.append(f"linear_peak_mv = {linear * 1e3:.3f}")
    report.append(f"line_slope_mv_fc = {slope * 1e3:.3f}")
    report.append(f"line_offset_mv = {offset * 1e3:.3f}")
    report.append(f"spice_undershoot_pct = {spice_pulse.undershoot * 100:.2f}")
    report.append(f"model_undershoot_pct = {model_pulse.undershoot * 100:.2f}")
    report.append(f"enc_e = {figures['noise_v'] / (spice_peak / 1e-15) / ELECTRON:.1f}")
    for name, value in parameters.items():
        report.append(f"{name} = {value:.6e}")

    (directory / "figures.txt").write_text("".join(line + "\n" for line in report))
    print("\n".join(report))


if __name__ == "__main__":
    main()
