import argparse
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pixelfront.figures import read_figures
from pixelfront.scurve import electrons, fit_scurve

STROBES = 100
POINTS = 17

BENCH = """`timescale 1ns / 1ps
module scurve_tb;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, shift = 1'b0;
    logic strobe, busy, sdo, hit, ready;
    real shp, vth, step;
    int strobes, count;

    always #25 clk = ~clk;

    channel_model #(.PARAMS("{params}"), .DT_NS(2.0)) channel (
        .en(1'b1), .strobe(strobe), .trim(5'd16), .vth(vth), .vinj_lo(0.4), .vinj_hi(0.4 + step),
        .photon(1'b0), .photon_fc(0.0), .ready(ready), .hit(hit), .shp(shp));

    sequencer tester (
        .clk(clk), .rst_n(rst_n), .start(start), .n_strobes(strobes[7:0]), .hit(hit), .shift(shift),
        .strobe(strobe), .busy(busy), .sdo(sdo));

    initial begin
        if (!$value$plusargs("vth=%f", vth) || !$value$plusargs("step=%f", step)
            || !$value$plusargs("strobes=%d", strobes))
            $fatal(1, "scurve_tb: +vth, +step and +strobes are needed");
        wait (ready);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(negedge clk);
        wait (!busy);

        // count out, most significant bit first
        @(negedge clk) shift = 1'b1;
        count = 0;
        repeat (8) begin
            count = 2 * count + sdo;
            @(negedge clk);
        end
        $display("hits = %0d", count);
        $finish;
    end
endmodule
"""


def scan_point(binary, vth, step, seed):
    result = subprocess.run(["vvp", "-n", str(binary), f"+vth={vth:.6f}", f"+step={step:.6f}",
                             f"+strobes={STROBES}", f"+seed={seed}"], capture_output=True, text=True, timeout=900)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"vvp failed at vth {vth}: {(result.stdout + result.stderr)[-300:]}")
    return int(read_figures(result.stdout, ["hits"])["hits"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model/params_tt.txt"))
    parser.add_argument("--figures", required=True, help="figures printed by the model bench of the same run")
    parser.add_argument("--charges", default="1,2", help="injected charges in fC")
    parser.add_argument("--out", default=str(ROOT / "build/scurves"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    parameters = read_figures(Path(options.params).read_text(), ["baseline_v", "offset_v", "cinj_f", "noise_v"])
    figures = read_figures(Path(options.figures).read_text(), ["line_slope_mv_fc", "line_offset_mv", "enc_e"])

    # the model's peak is the transistors' straight line in the charge, peak = offset + gain q
    gain = figures["line_slope_mv_fc"] * 1e-3
    zero = parameters["baseline_v"] + parameters["offset_v"] + figures["line_offset_mv"] * 1e-3

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    bench = out / "scurve_tb.sv"
    bench.write_text(BENCH.format(params=options.params))
    binary = out / "scurve_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "model/channel.sv"),
                    str(ROOT / "rtl/sequencer.sv"), str(bench)], check=True)

    rows = []
    for charge in (float(value) for value in options.charges.split(",")):
        # thresholds over the pulse top, plus and minus four noise sigmas
        centre = zero + charge * gain
        span = 4 * parameters["noise_v"]
        thresholds = np.linspace(centre - span, centre + span, POINTS)
        seeds = [1000 * int(charge * 10) + index for index in range(POINTS)]
        step = charge * 1e-15 / parameters["cinj_f"]
        with ThreadPoolExecutor(options.jobs) as pool:
            hits = list(pool.map(lambda item: scan_point(binary, item[0], step, item[1]), zip(thresholds, seeds)))
        fit = fit_scurve(thresholds, hits, [STROBES] * POINTS, edge="falling")
        rows.append((charge, thresholds, hits, fit))
        np.savetxt(out / f"scurve_{charge:g}fc.txt", np.column_stack([thresholds, hits]), header="vth_v hits")
        print(f"charge_{charge:g}fc_threshold_e = {electrons(fit.mu - zero, gain):.1f} "
              f"+- {electrons(fit.mu_error, gain):.1f}")
        print(f"charge_{charge:g}fc_width_e = {electrons(fit.sigma, gain):.1f} +- {electrons(fit.sigma_error, gain):.1f}")

    print(f"injected_e = " + ", ".join(f"{electrons(charge * gain, gain):.0f}" for charge, *_ in rows))
    print(f"transistor_enc_e = {figures['enc_e']:.1f}")
    print(f"model_noise_e = {electrons(parameters['noise_v'], gain):.1f}")


if __name__ == "__main__":
    main()
