* release_clamp trip point: VOUT ramped slowly until the sink carries 1 uA
.csparam sel_value = {sel}
.param nominal = {sel > 0.5 ? 1.8 : 1.2}
.csparam nominal_value = {nominal}
* the corner's input, at least the range's minimum (3.0 V in the 1.8 V range)
.param vin_low_range = {vdd}
.param vin_level = {sel > 0.5 ? vin_1v8 : vin_low_range}

* supply, strap, reference and hold-off
vsupply vin 0 {vin_level}
rstrap_high vin selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}
vreference reference 0 0.6
rreference reference vref 10k
vhold hold 0 1

* bleed reference, as in the regulator
ibleed vin ibleed 1u
xbleed ibleed ibleed 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output from nominal to 8 % above in 400 us, SINK held on it
vsource source 0 pwl(0 {nominal} 20u {nominal} 420u {1.08 * nominal})
rsource source vout 100
vsink vout sink 0

xdut vin vout sink vref selpin ibleed hold 0 release_clamp

.control
set num_threads=1
save v(vout) i(vsink)
tran 50n 420u
let sink_rest = 1
let vout_trip = 0
meas tran sink_rest avg i(vsink) from=15u to=20u
meas tran vout_trip find v(vout) when i(vsink)=1u rise=1
let trip_pct = 100 * (vout_trip / nominal_value - 1)

* a sink already on at nominal, or one that never reaches 1 uA, leaves no trip point
if sink_rest > 0.5u
  let trip_pct = -99
end
if vout_trip < nominal_value
  let trip_pct = -99
end
echo "trip_pct = $&trip_pct"
.endc
.end
