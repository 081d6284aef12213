* model fit: dropout of the output stage at 1 mA
* The pass gate sits at the amplifier's lowest output and the input under the range's
* minimum, so the stage is fully on and the output is as high as 1 mA allows.
* The bench writes the .include lines of the corner's models and cells above this deck
* and sets vin_low and gate_floor.

vsupply vin 0 dc {vin_low}
xbias vin 0 iamp igate ibleed bias_reference
vamp iamp amp_level dc 0
vamp_level amp_level 0 dc {vin_low - 1}
xgatebias vin out vg igate 0 gate_bias
xdivider out out fb selpin vin 0 feedback_divider
vsel selpin 0 dc {sel > 0.5 ? vin_low : 0}
vadapt adapt_level adapt dc 0
vadapt_level adapt_level 0 dc {vin_low - 1}
vgate gate 0 dc {gate_floor}
iload out 0 dc 1m
xpass vin vg gate out out out out slew_down slew_up boost_down boost_hold ibleed adapt 0 pass_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vg) v(xpass.vs)
dc iload 0.5m 1m 0.5m
wrdata dropout_sweep.txt v(out) v(vg) v(xpass.vs)
.endc
.end
