* oveldo quiescent: input current at 3.3 V and no load
.csparam sel_value = {sel}

* the row holds this bench at tt, where vdd is 3.3 V
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vdd 1
vreference reference 0 0.6
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

.include cells/oveldo.spice
xdut vdd vout vout vref selpin 0 oveldo
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) v(vout)
tran 100n 300u uic
wrdata quiescent.txt i(vsupply) v(vout)
let nominal = 1.2 + 0.6*sel_value
echo "file=quiescent.txt t0=250e-6 t1=300e-6 nominal=$&nominal stop=300e-6" > quiescent.manifest
.endc
.end
