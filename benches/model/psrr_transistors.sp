* model bench: supply rejection of the transistors at 10 kHz and 1 mA
* The bench writes the .include lines of the corner's models and cells above this deck
* and sets vin_level.

.param cload_side = 70.7
vsupply supply 0 dc {vin_level} ac 1
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

.include cells/oveldo.spice
xdut vdd vout vout vref selpin 0 oveldo

xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 1m

.nodeset v(vout) = {sel > 0.5 ? 1.8 : 1.2}
.nodeset v(xdut.xcore.xamp.reference) = 0.6 v(xdut.xcore.xgatebias.sense) = {sel > 0.5 ? 1.8 : 1.2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd)
* where Newton fails, the transient that finishes the operating point must outlast the
* filters inside the amplifier and the gate bias
optran 1 1 1 100n 300u 0
foreach side 70.7 223.6
  alterparam cload_side = $side
  reset
  ac dec 10 1k 100k
  wrdata psrr_transistors_{$side}.txt v(vout) v(vdd)
end
.endc
.end
