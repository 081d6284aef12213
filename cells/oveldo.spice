* oveldo top level: instances, and the estimated loads of the routes between blocks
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
xroutes fb gate vg iamp VOUT ibleed boost_hold GND oveldo_routes
.ends oveldo_core

* estimated loads of the routes between blocks, which no drawn block holds; the benches
* that build the regulator from its blocks, to open one of its loops, place them too
.subckt oveldo_routes FB GATE VG IAMP VOUT IBLEED BOOST_HOLD GND
cwire_fb FB GND 50f
cwire_gate GATE GND 50f
cwire_vg VG GND 30f
cwire_iamp IAMP GND 20f
cwire_vout VOUT GND 50f
cwire_ibleed IBLEED GND 30f
cwire_hold BOOST_HOLD GND 30f
.ends oveldo_routes

.subckt oveldo VIN VOUT SENSE VREF SEL GND
xcore VIN VOUT VOUT VOUT SENSE VREF SEL GND oveldo_core
.ends oveldo
