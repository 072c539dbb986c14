bagdec ota: open-loop DC transfer in the charge-transfer configuration
* Non-inverting input on agnd, bias from its own bias block and 10 uA, as
* in the loop. A bench servo (es) drives the inverting input with
* out - agnd - vt, so the DC solution holds out near agnd + vt and vg =
* v(inn) - agnd is the input that the OTA needs there. The capacitors of
* the transfer carry no DC current and are left out. The sweep runs over
* agnd -0.4 V to +0.4 V in 10 mV steps and is written to ota.dat;
* benches/model.py fits the model's OTA to it. gain_db is the slope at agnd
* from the points 10 mV either side; vos_uv the input at out = agnd.
.param vdd=1.8
vdd vdd 0 {vdd}
vagnd agnd 0 {vdd/2}
ib vdd ibias 10u
xbias ibias vbn vbp vcn vcp vdd 0 bias
xdut agnd inn out vbn vbp vcn vcp vdd 0 ota
vt x agnd 0
es inn agnd out x 1

.control
set num_threads=1
dc vt -0.4 0.4 0.01
let vo = v(out) - v(agnd)
let vg = v(inn) - v(agnd)
wrdata ota.dat vo vg
meas dc vgp find vg at=0.01
meas dc vgm find vg at=-0.01
meas dc vop find vo at=0.01
meas dc vom find vo at=-0.01
meas dc vg0 find vg at=0
let gain = (vop - vom)/(vgm - vgp)
let gain_db = 20*log10(gain)
let vos_uv = vg0*1e6
echo "gain_db = $&gain_db"
echo "vos_uv = $&vos_uv"
.endc
.end
