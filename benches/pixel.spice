.subckt pixel vdd vss enable vth hit charge_period=1
xch vdd vss en in vth trim0 trim1 trim2 trim3 trim4 strobe vinj_lo vinj_hi hit channel
xdet in vss detector period={charge_period}

* enable through the tester's source resistance, strobe held low
ren enable en 1k
rstrobe strobe vss 1k

* trim code, tester levels
vtrim0 trim0s vss {vddd * (floor(code) - 2 * floor(code / 2))}
vtrim1 trim1s vss {vddd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2s vss {vddd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3s vss {vddd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4s vss {vddd * (floor(code / 16) - 2 * floor(code / 32))}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k
rtrim4 trim4s trim4 1k

* injection levels
vinjlo lo vss {vinj_lo}
vinjhi hi vss {vinj_hi}
rinjlo lo vinj_lo 1k
rinjhi hi vinj_hi 1k

* sequencer input
chit hit vss 5f
.ends pixel
