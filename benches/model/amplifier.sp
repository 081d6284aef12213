* model fit: error amplifier open loop
* The bench writes the .include lines of the corner's models and cells above this deck
* and sets vin_level, gate_level and adapt.

vsupply vin 0 dc {vin_level} ac 0
vreference reference 0 dc 0.6 ac 0

* main copy: OUT held at the pass gate's level, FB servoed at DC to zero output current
xbias vin 0 iamp igate ibleed bias_reference
vigate vin igate dc 0
vibleed vin ibleed dc 0
iadapt iamp 0 dc {adapt}
bservo servo 0 v = max(0, min(1.2, 0.6 - 1e6 * i(vout)))
lfb servo fb 1e12
cfb fb fb_ac 1
vfb fb_ac 0 dc 0 ac 0
vout out 0 dc {gate_level} ac 0
vout_pin out out_pin dc 0
xamp vin 0 fb reference out_pin iamp error_amp
.nodeset v(fb) = 0.6

* second copy: output current at full drive, OUT held
xbias_drive vin 0 iamp_drive igate_drive ibleed_drive bias_reference
vigate_drive vin igate_drive dc 0
vibleed_drive vin ibleed_drive dc 0
iadapt_drive iamp_drive 0 dc {adapt}
vfb_drive fb_drive 0 dc 0.6
vout_drive out_drive 0 dc {gate_level}
xamp_drive vin 0 fb_drive reference out_drive iamp_drive error_amp

* third copy: output swing, OUT into 2 pF
xbias_swing vin 0 iamp_swing igate_swing ibleed_swing bias_reference
vigate_swing vin igate_swing dc 0
vibleed_swing vin ibleed_swing dc 0
iadapt_swing iamp_swing 0 dc {adapt}
vfb_swing fb_swing 0 dc 0.6
cout_swing out_swing 0 2p
xamp_swing vin 0 fb_swing reference out_swing iamp_swing error_amp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb) i(vout_pin) i(vout) i(vout_drive) v(out_swing) v(xamp.reference)
op
wrdata amplifier_op.txt v(fb) i(vout_pin) v(xamp.reference)

* one AC run for each source, the others held
foreach source vfb vreference vout vsupply
  alter $source acmag = 1
  ac dec 10 10 1e8
  wrdata amplifier_ac_{$source}.txt i(vout_pin)
  alter $source acmag = 0
end

* full drive and swing, FB 0.3 V under and over the reference
dc vfb_drive 0.3 0.9 0.6
wrdata amplifier_drive.txt i(vout_drive)
dc vfb_swing 0.3 0.9 0.6
wrdata amplifier_swing.txt v(out_swing)
.endc
.end
