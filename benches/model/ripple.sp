* model bench: full-wave rectified supply on the Verilog-A model
* The bench writes the .include line of the corner's models, the model card and the
* pre_osdi line above this deck and sets line, valley and stop. The load draws 1 mA at
* nominal output.

bsupply vdd 0 v = {valley} + ({5.0 - valley}) * abs(sin(2 * pi * {line} * time))
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

noveldo vdd vout vout vref selpin 0 oveldo_fit
.nodeset v(vout) = {sel > 0.5 ? 1.8 : 1.2}

xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
rload vout 0 {sel > 0.5 ? 1.8k : 1.2k}

.csparam stop_time = {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd)
tran 10u $&stop_time 0 10u
wrdata ripple.txt v(vout) v(vdd)
.endc
.end
