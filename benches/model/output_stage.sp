* model fit: output stage with its gate held
* The bench writes the .include lines of the corner's models and cells above this deck
* and sets vin_level, nominal and load.

vsupply vin 0 dc {vin_level} ac 0
xbias vin 0 iamp igate ibleed bias_reference
vamp iamp amp_level dc 0
vamp_level amp_level 0 dc {vin_level - 1}
xgatebias vin out vg_bias igate 0 gate_bias

* VG: the gate bias sets its level, the source below holds it for AC
lvg vg_bias vg 1e9
cvg vg vg_ac 1
vvg vg_ac 0 dc 0 ac 0
vvg_pin vg vg_pin dc 0

* output pins, each through its own source from the held output
vout out 0 dc {nominal}
vdrain out drain dc 0 ac 0
vmiller out miller dc 0 ac 0
vslew out slew dc 0 ac 0
vbleed out bleed dc 0 ac 0
vsense out sense dc 0 ac 0
iload out 0 dc {load}
xdivider out sense fb selpin vin 0 feedback_divider
vsel selpin 0 dc {sel > 0.5 ? vin_level : 0}

* the other range's tap, for the SEL decode
vout_other out_other 0 dc {nominal}
xdivider_other out_other out_other fb_other selpin_other vin 0 feedback_divider
vsel_other selpin_other 0 dc {sel > 0.5 ? 0 : vin_level}

* adaptive copy, held near the amplifier's bias diode
vadapt adapt_level adapt dc 0
vadapt_level adapt_level 0 dc {vin_level - 1}

* gate servo: DC only, the pass carries what the held output needs
bservo servo 0 v = max(0, min({vin_level}, {vin_level - 1.4} + 1e8 * i(vout)))
lgate servo gate 1e9
cgate gate gate_ac 1
vgate gate_ac 0 dc 0 ac 0
vgate_pin gate gate_pin dc 0

xpass vin vg_pin gate_pin drain miller bleed slew slew_down slew_up boost_down boost_hold ibleed adapt 0 pass_stage
.nodeset v(gate) = {vin_level - 1.4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(drain) v(miller) v(slew) v(gate) v(vg) v(xpass.vs) v(fb) v(fb_other) i(vdrain) i(vout) i(vadapt) i(vsense) i(vbleed) i(vslew) i(vmiller) i(vgate_pin) i(vvg_pin) i(vsupply)
op
wrdata output_stage_op.txt v(gate) v(vg) v(xpass.vs) v(fb) v(fb_other) i(vdrain) i(vout) i(vadapt) i(vsense) i(vbleed)

* one AC run for each source, the others held
foreach source vsupply vvg vgate vout vdrain vmiller vslew
  alter $source acmag = 1
  ac dec 10 10 1e7
  wrdata output_stage_ac_{$source}.txt v(vin) v(gate) v(drain) v(miller) v(slew) v(xpass.vs) v(vg) i(vdrain) i(vgate_pin) i(vmiller) i(vslew) i(vbleed) i(vsense) i(vvg_pin)
  alter $source acmag = 0
end
.endc
.end
