* feedback_divider ratio: VOUT ramped to the range's nominal, SENSE fed through the tie
.csparam sel_value = {sel}
.param nominal = {sel > 0.5 ? 1.8 : 1.2}

* supply, output and strap
vsupply supply 0 {vdd}
rsupply supply vin 1
vsource source 0 pwl(0 0 1u {nominal})
rsource source vout 1
rstrap_high vin selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

* SENSE is left to the internal tie, so FB is taken against SENSE
xdut vout sense fb selpin vin 0 feedback_divider

* amplifier input and wiring, about 1 pF
xcfb fb 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
set num_threads=1
save v(fb) v(sense) v(vout)
tran 10n 20u
let fb_mean = 0
let sense_mean = 1
meas tran fb_mean avg v(fb) from=18u to=20u
meas tran sense_mean avg v(sense) from=18u to=20u
let ideal = 0.5 - sel_value / 6
let ratio_error_pct = 100 * (fb_mean / sense_mean / ideal - 1)
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
