* model fit: supply feed-through with the loop open
* The gate bias drives VG, and the pass gate and the output are held as in the output
* stage's deck.
* The bench writes the .include lines of the corner's models and cells above this deck
* and sets vin_level, nominal and load.

vsupply vin 0 dc {vin_level} ac 0
xbias vin 0 iamp igate ibleed bias_reference
vamp iamp amp_level dc 0
vamp_level amp_level 0 dc {vin_level - 1}
xgatebias vin out vg igate 0 gate_bias

vout out 0 dc {nominal} ac 0
iload out 0 dc {load}
xdivider out out fb selpin vin 0 feedback_divider
vsel selpin 0 dc {sel > 0.5 ? vin_level : 0}
vadapt adapt_level adapt dc 0
vadapt_level adapt_level 0 dc {vin_level - 1}

* gate servo, DC only
bservo servo 0 v = max(0, min(v(vin), {vin_level - 1.4} + 1e8 * i(vout)))
lgate servo gate 1e12
cgate gate 0 1

xpass vin vg gate out out out out slew_down slew_up boost_down boost_hold ibleed adapt 0 pass_stage
.nodeset v(gate) = {vin_level - 1.4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vg) v(xpass.vs) v(gate) i(vout)
op
wrdata supply_feed_op.txt v(vg) v(xpass.vs) v(gate) i(vout)

foreach source vsupply
  alter $source acmag = 1
  ac dec 10 10 1e7
  wrdata supply_feed_ac_{$source}.txt v(vg) v(xpass.vs) i(vout)
  alter $source acmag = 0
end
.endc
.end
