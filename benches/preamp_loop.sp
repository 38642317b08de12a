preamp loop gain by two current injections
.param cdet=80f ileak=0

vdd vdd 0 {vdd}
ven en 0 {vddd}
vstrobe strobe 0 0
vlo vinj_lo 0 0.4
vhi vinj_hi 0 0.6

xb vdd 0 en ib_pre ib_cas ib_shp ib_cmp ib_dac ib_fb ref_shp ready bias
xc vdd 0 en in shp strobe vinj_lo vinj_hi ib_pre ib_cas ib_shp ib_fb core

* comparator bias inputs
xcmpload ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacload ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector
cdetector in 0 {cdet}
ileakage 0 in {ileak}

* test currents
iin 0 in dc 0 ac 1
ipre 0 xc.pre dc 0 ac 0

.control
set num_threads=1
ac dec 50 1k 10g
alter iin acmag=0
alter ipre acmag=1
ac dec 50 1k 10g

* two-port between in and pre from both runs
let v1a = ac1.v(in)
let v2a = ac1.v(xc.pre)
let v1b = ac2.v(in)
let v2b = ac2.v(xc.pre)
let det = v1a*v2b - v1b*v2a
let y11 = v2b/det
let y12 = -v1b/det
let y21 = -v2a/det
let y22 = v1a/det

* return ratio, positive at low frequency for negative feedback, so the margin is 180 plus its phase
let loopgain = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let magnitude = abs(loopgain)
let phasedeg = cph(loopgain)*180/pi

* first unity crossing, interpolated in log frequency
let count = length(magnitude)
let k = 1
let found = 0
let crossing = 0
let margin = 0
while k < count
  if found = 0
    if magnitude[k] < 1
      if magnitude[k-1] >= 1
        let w = ln(magnitude[k-1])/(ln(magnitude[k-1]) - ln(magnitude[k]))
        let crossing = exp(ln(real(frequency[k-1])) + w*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
        let margin = 180 + phasedeg[k-1] + w*(phasedeg[k] - phasedeg[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end

if found = 0
  echo "no unity crossing of the loop gain"
  quit 1
end
* cph unwraps from 1 kHz, where the loop's phase may already sit a whole turn away, so the
* margin is taken back into -180 to 180 degrees
let margin = margin - 360*floor((margin + 180)/360)
let crossingmhz = crossing/1e6
echo "phase_margin_deg = $&margin"
echo "unity_gain_mhz = $&crossingmhz"
.endc
.end
