* oveldo regulate: 1 ms power-up ramp, then 1 mA
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.param vin_final = {sel > 0.5 ? vin_1v8 : vin_low_range}
.param nominal = {sel > 0.5 ? 1.8 : 1.2}

* supply, reference, strap
vsupply supply 0 pwl(0 0 1m {vin_final})
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

.include cells/oveldo.spice
xdut vdd vout vout vref selpin 0 oveldo

* load: 100 pF and 1 mA from 1.05 ms
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 0 1.05m 0 1.051m 1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 200n 1.2m uic
wrdata regulate.txt v(vout)
let nominal = 1.2 + 0.6*sel_value
echo "file=regulate.txt nominal=$&nominal t0=1.15e-3 t1=1.2e-3 stop=1.2e-3" > regulate.manifest
.endc
.end
