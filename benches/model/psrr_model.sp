* model bench: supply rejection of the Verilog-A model at 10 kHz and 1 mA
* The bench writes the .include line of the corner's models, the model card and the
* pre_osdi line above this deck and sets vin_level.

.param cload_side = 70.7
vsupply supply 0 dc {vin_level} ac 1
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

noveldo vdd vout vout vref selpin 0 oveldo_fit
.nodeset v(vout) = {sel > 0.5 ? 1.8 : 1.2}

xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd)
foreach side 70.7 223.6
  alterparam cload_side = $side
  reset
  ac dec 10 1k 100k
  wrdata psrr_model_{$side}.txt v(vout) v(vdd)
end
op
wrdata psrr_model_op.txt v(vout) v(vdd)
.endc
.end
