* model fit: the gate bias alone, VG against the input and the output
* The follower's gate draws no current, so VG's levels need no pass stage. VG carries
* the pass stage's 20 pF hold-off.
* The bench writes the .include lines of the corner's models and cells above this deck
* and sets vin_level, vin_low and nominal.

vsupply vin 0 dc {vin_level}
xbias vin 0 iamp igate ibleed bias_reference
vamp vin iamp dc 0
vbleed vin ibleed dc 0
vout out 0 dc {nominal} ac 0
xgatebias vin out vg igate 0 gate_bias
cvg vg 0 20p
iprobe 0 vg dc 0 ac 0

.csparam sweep_low = {vin_low}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vg)

* output admittance of VG at the fit's input
alter iprobe acmag = 1
ac dec 10 10 1e7
wrdata gate_bias_ac_vg.txt v(vg)
alter iprobe acmag = 0

* output to VG at 5.0 V, where VG regulates
alter vsupply dc = 5.0
alter vout acmag = 1
ac dec 10 10 1e7
wrdata gate_bias_ac_vout.txt v(vg)

dc vsupply $&sweep_low 5.0 0.05
wrdata gate_bias_sweep.txt v(vg)
.endc
.end
