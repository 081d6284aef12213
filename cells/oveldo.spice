* oveldo top level, instances only
* oveldo_core brings the pass device's drain out apart from VOUT, so the loop
* bench can open the loop there with every feedback path inside the loop.
.subckt oveldo_core VIN DRAIN VOUT SENSE VREF SEL GND
xbias VIN GND iamp igate ibleed bias_reference
xgatebias VIN VOUT vg igate GND gate_bias
xamp VIN GND fb VREF gate iamp error_amp
xpass VIN vg gate DRAIN DRAIN VOUT VOUT slew_down slew_up ibleed iamp GND pass_stage
xdivider VOUT SENSE fb SEL VIN GND feedback_divider
.ends oveldo_core

.subckt oveldo VIN VOUT SENSE VREF SEL GND
xcore VIN VOUT VOUT SENSE VREF SEL GND oveldo_core
.ends oveldo
