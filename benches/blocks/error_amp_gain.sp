* error_amp open-loop gain and unity-gain frequency

vin vin 0 {vdd}
iamp iamp 0 2u
vinp inp 0 0.6 ac 1
x1 vin 0 inp inn out iamp error_amp
cl out 0 2p

* DC servo
* The 1 G / 1 F low pass holds OUT at 0.5 V in DC and leaves the loop open at every AC
* point from 0.1 Hz up.
rservo out filtered 1g
cservo filtered 0 1
vshift inn filtered 0.1

.control
set num_threads=1
op
set out_dc = $&v(out)

ac dec 20 0.1 1g
let gain_db = db(v(out) / (v(inp) - v(inn)))
meas ac gain_low find gain_db at=0.1
meas ac ugf when gain_db=0

* a servo that lost OUT leaves no open-loop figure to read
if abs($out_dc - 0.5) > 0.05
  let gain_low = 0
end
echo "out_v = $out_dc"
echo "dc_gain_db = $&gain_low"
echo "unity_gain_hz = $&ugf"
.endc

.end
