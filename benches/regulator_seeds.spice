* operating point seeds of an oveldo_core instance xdut, set by the deck's control section
* The amplifier's folding node is left to the decks that want it: a planted short of its
* output cascode merges it into the output, and a nodeset on a missing node stops ngspice.
.param seed_vg = 0 seed_gate = 0 seed_fb = 0 seed_iamp = 0
+ seed_igate = 0 seed_ibleed = 0 seed_slew_down = 0 seed_slew_up = 0 seed_boost_down = 0
+ seed_reference = 0 seed_tail = 0 seed_fold_left = 0 seed_mirror = 0
+ seed_cascode_n = 0 seed_cascode_p = 0 seed_diode_left = 0 seed_diode_right = 0 seed_source_left = 0
+ seed_source_right = 0 seed_vs = 0 seed_boost_drain = 0 seed_boost_hold = 0 seed_lift = 0
+ seed_sense_drain = 0 seed_sense = 0 seed_pgate = 0 seed_stack_top = 0 seed_start = 0
+ seed_cascode = 0 seed_pullup1 = 0 seed_pullup2 = 0 seed_pullup3 = 0 seed_pullup4 = 0
+ seed_pullup5 = 0 seed_pullup6 = 0 seed_pullup7 = 0 seed_pullup8 = 0 seed_pullup9 = 0
+ seed_sel_low = 0 seed_sel_high = 0
+ seed_adapt_gated = 0 seed_clamp_excess = 0 seed_clamp_tail = 0 seed_clamp_sense_drain = 0 seed_clamp_sense = 0 seed_clamp_bias = 0 seed_clamp_sel_low = 0
.nodeset v(xdut.vg) = {seed_vg} v(xdut.gate) = {seed_gate}
+ v(xdut.fb) = {seed_fb} v(xdut.iamp) = {seed_iamp} v(xdut.igate) = {seed_igate}
+ v(xdut.ibleed) = {seed_ibleed} v(xdut.slew_down) = {seed_slew_down} v(xdut.slew_up) = {seed_slew_up}
+ v(xdut.boost_down) = {seed_boost_down}
.nodeset v(xdut.xamp.reference) = {seed_reference} v(xdut.xamp.tail) = {seed_tail}
+ v(xdut.xamp.fold_left) = {seed_fold_left} v(xdut.xamp.mirror) = {seed_mirror} v(xdut.xamp.cascode_n) = {seed_cascode_n}
+ v(xdut.xamp.cascode_p) = {seed_cascode_p} v(xdut.xamp.diode_left) = {seed_diode_left} v(xdut.xamp.diode_right) = {seed_diode_right}
+ v(xdut.xamp.source_left) = {seed_source_left} v(xdut.xamp.source_right) = {seed_source_right}
.nodeset v(xdut.xpass.vs) = {seed_vs} v(xdut.xpass.boost_drain) = {seed_boost_drain} v(xdut.boost_hold) = {seed_boost_hold}
+ v(xdut.xpass.lift) = {seed_lift} v(xdut.xpass.sense_drain) = {seed_sense_drain}
.nodeset v(xdut.xgatebias.sense) = {seed_sense}
.nodeset v(xdut.xbias.pgate) = {seed_pgate} v(xdut.xbias.stack_top) = {seed_stack_top} v(xdut.xbias.start) = {seed_start}
+ v(xdut.xbias.cascode) = {seed_cascode} v(xdut.xbias.pullup1) = {seed_pullup1} v(xdut.xbias.pullup2) = {seed_pullup2}
+ v(xdut.xbias.pullup3) = {seed_pullup3} v(xdut.xbias.pullup4) = {seed_pullup4} v(xdut.xbias.pullup5) = {seed_pullup5}
+ v(xdut.xbias.pullup6) = {seed_pullup6} v(xdut.xbias.pullup7) = {seed_pullup7} v(xdut.xbias.pullup8) = {seed_pullup8}
+ v(xdut.xbias.pullup9) = {seed_pullup9}
.nodeset v(xdut.xdivider.sel_low) = {seed_sel_low} v(xdut.xdivider.sel_high) = {seed_sel_high}
.nodeset v(xdut.xpass.adapt_gated) = {seed_adapt_gated}
.nodeset v(xdut.xclamp.excess) = {seed_clamp_excess} v(xdut.xclamp.tail) = {seed_clamp_tail} v(xdut.xclamp.sense_drain) = {seed_clamp_sense_drain} v(xdut.xclamp.sense) = {seed_clamp_sense} v(xdut.xclamp.bias) = {seed_clamp_bias} v(xdut.xclamp.sel_low) = {seed_clamp_sel_low}
