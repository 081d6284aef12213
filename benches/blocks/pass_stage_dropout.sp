* pass_stage dropout: the pass gate voltage for 1 mA into 1.2 V, VG 0.4 V under the input

* supply, follower gate and bleed reference
vsupply vin 0 pwl(0 0 10u {vdd})
vhold hold 0 pwl(0 0 10u {vdd - 0.4})
rhold hold vg 10k
ibleed vin ibleed 1u
radapt vin adapt 100k

* load held at 1.2 V, DRAIN and MILLER through the probe
vprobe drain out 0
rload out load 1
vload load 0 1.2

xdut vin vg gate drain drain out out slew_down slew_up boost_down boost_hold ibleed adapt 0 pass_stage

* gate servo
* An integrator sets the source behind the 100 kOhm gate resistor so that the
* pass carries 1 mA. Its unity-gain frequency, about 15 kHz, sits well below the
* gate pole of 100 kOhm against about 20 pF.
cservo level 0 1n
fservo 0 level vprobe 10m
iservo level 0 10u
egate drive 0 level 0 1
rgate drive gate 100k
.ic v(level)={vdd - 1.8}
* The integrator has no DC path, so the run starts from rest (uic) with its
* level set a little above the answer at every corner.

.control
set num_threads=1
save v(gate) v(level) i(vprobe)
tran 20n 300u uic
meas tran gate_mean avg v(gate) from=280u to=300u
meas tran gate_early avg v(gate) from=240u to=260u
meas tran pass_mean avg i(vprobe) from=280u to=300u
let gate_1ma_mv = 1000 * gate_mean
if abs(pass_mean - 1m) > 10u
  let gate_1ma_mv = -9999
end
if abs(gate_mean - gate_early) > 1m
  let gate_1ma_mv = -9999
end
echo "gate_1ma_mv = $&gate_1ma_mv"
.endc
.end
