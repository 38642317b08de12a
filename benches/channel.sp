whole channel with the test-mode sequencer, bursts above and below threshold from sleep
.param cdet=80f ileak=0 qin=1f tq=4u code=16 vth=1.6
.csparam supply_volts={vddd}
.param cinj_nominal=5f q_above=2f q_below=0.1f vinj_lo=0.4
.param vinj_hi={vinj_lo + q_above / cinj_nominal}
.param vinj_below={vinj_lo + q_below / cinj_nominal}
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice

vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 0.2u 0 0.205u {vddd})
ren ens en 1k
xch vdd 0 en in vth trim0 trim1 trim2 trim3 trim4 strobe vinj_lo vinj_hi hit channel
xdet in 0 detector
chit hit 0 5f

* tester levels
vtrim4 trim4s 0 {vddd}
rtrim4 trim4s trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
vinjlo lo 0 {vinj_lo}
rinjlo lo vinj_lo 1k
vinjhi hi 0 pwl(0 {vinj_hi} 22.5u {vinj_hi} 22.6u {vinj_below})
rinjhi hi vinj_hi 1k

* threshold at the 0.5 fC level, set from a 1 fC calibration pulse as a tester would
ebuffer level 0 xch.shp 0 1
sbase level held window 0 hold
.model hold sw vt=0.5 vh=0 ron=100 roff=1e15
vwindow window 0 pwl(0 0 3.5u 0 3.501u 1 3.95u 1 3.951u 0)
cbase held 0 1p
bpeak 0 peak i = time < 3.98u ? (v(held) - v(peak)) * 1e-4 : (v(level) > v(peak) && time < 4.6u ? (v(level) - v(peak)) * 1e-4 : 0)
cpeak peak 0 1p
bthreshold vths 0 v = v(held) + 0.5 * (v(peak) - v(held))
rthreshold vths vth 1k

* sequencer clock and commands
vclk clk 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 {vddd} 20n {vddd} 21n 0 0.1u 0 0.101u {vddd})
vstart start 0 pwl(0 0 5u 0 5.001u {vddd} 5.1u {vddd} 5.101u 0 23u 0 23.001u {vddd} 23.1u {vddd} 23.101u 0)
vshift shift 0 pwl(0 0 21.5u 0 21.501u {vddd} 22u {vddd} 22.001u 0 39.5u 0 39.501u {vddd} 40u {vddd} 40.001u 0)
vone one 0 {vddd}
vzero zero 0 0

* sequencer in Icarus through digital bridges
.model to_digital adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
abridge_in [clk rst_n start one one zero zero zero zero zero zero hit shift]
+ [d_clk d_rst_n d_start d_n0 d_n1 d_n2 d_n3 d_n4 d_n5 d_n6 d_n7 d_hit d_shift] to_digital
aseq [d_shift d_hit d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_start d_rst_n d_clk] [d_sdo d_busy d_strobe] sequencer
abridge_out [d_strobe d_busy d_sdo] [strobe_drive busy sdo] to_analog
rstrobe strobe_drive strobe 1k

.control
set num_threads=1
save v(sdo) v(busy) v(strobe) v(hit) v(vth) v(xch.shp)
tran 1n 40.2u

* counts shifted out MSB first
set counts = ( )
foreach first 21.51u 39.51u
  let count = 0
  let bit = 0
  while bit lt 8
    let at = $first + bit * 50n
    meas tran sdo_level find v(sdo) at=$&at
    let count = count * 2 + floor(sdo_level / supply_volts + 0.5)
    let bit = bit + 1
  end
  set counts = ( $counts $&count )
end
compose count values $counts
let count_errors = abs(count[0] - 3) + abs(count[1] - 0)
let count_above = count[0]
let count_below = count[1]
meas tran threshold_v find v(vth) at=5u
echo "count_above = $&count_above"
echo "count_below = $&count_below"
echo "count_errors = $&count_errors"
.endc
.end
