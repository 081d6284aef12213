* oveldo top level, instances only
* oveldo_core brings the pass device's drain and the release clamp's sink out apart
* from VOUT, so the loop bench can open the loop at the drain with every feedback path
* inside the loop, and a bench can read the clamp's current.
.subckt oveldo_core VIN DRAIN VOUT CLAMP SENSE VREF SEL GND
xbias VIN GND iamp igate ibleed bias_reference
xgatebias VIN VOUT vg igate GND gate_bias
xamp VIN GND fb VREF gate iamp error_amp
xpass VIN vg gate DRAIN DRAIN VOUT VOUT slew_down slew_up boost_down boost_hold ibleed iamp GND pass_stage
xdivider VOUT SENSE fb SEL VIN GND feedback_divider
xclamp VIN VOUT CLAMP VREF SEL ibleed boost_hold GND release_clamp

* estimated loads of the routes between blocks, which no drawn block holds
cwire_fb fb GND 50f
cwire_gate gate GND 50f
cwire_vg vg GND 30f
cwire_iamp iamp GND 20f
cwire_vout VOUT GND 50f
cwire_ibleed ibleed GND 30f
cwire_hold boost_hold GND 30f
.ends oveldo_core

.subckt oveldo VIN VOUT SENSE VREF SEL GND
xcore VIN VOUT VOUT VOUT SENSE VREF SEL GND oveldo_core
.ends oveldo
