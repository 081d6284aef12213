* oveldo dc: plateaus of load, input and reference from one transient
.csparam sel_value = {sel}
.param vin_low_range = {vdd}
.param vin_corner_level = {sel > 0.5 ? vin_1v8 : vin_low_range}
.csparam vin_corner = {vin_corner_level}
.param vmin = {sel > 0.5 ? 3.0 : 2.5}
.param nominal = {sel > 0.5 ? 1.8 : 1.2}

* schedule: A (vmin, 0), B (vmin, 1 mA), the corner's input at 1 mA, C (5 V, 1 mA), D (5 V, 0),
* E (5 V, 0, 0.64 V reference)
vsupply supply 0 pwl(0 0 50u {vmin} 210u {vmin} 220u {vin_corner_level} 280u {vin_corner_level} 290u 5.0)
rsupply supply vdd 1
vreference reference 0 pwl(0 0.6 430u 0.6 431u 0.64)
rreference reference vref 10k
rstrap_high vdd selpin {sel > 0.5 ? 1 : 1e12}
rstrap_low selpin 0 {sel > 0.5 ? 1e12 : 1}

.include cells/oveldo.spice
xdut vdd vout vout clamp vout vref selpin 0 oveldo_core

* the release clamp's current, which must stay near zero in regulation
vclamp clamp vout 0

xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 0 130u 0 131u 1m 350u 1m 351u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.gate) v(xdut.xpass.vs) v(xdut.xamp.fold) v(xdut.xamp.source_right) i(vclamp)
tran 100n 510u uic
wrdata dc.txt v(vout) v(xdut.gate) v(xdut.xpass.vs) v(xdut.xamp.fold) v(xdut.xamp.source_right) i(vclamp)
let nominal = 1.2 + 0.6*sel_value
let vmin = 2.5 + 0.5*sel_value
echo "file=dc.txt nominal=$&nominal vin=$&vmin load=0 vref=0.6 t0=110e-6 t1=130e-6 stop=510e-6" > dc.manifest
echo "file=dc.txt nominal=$&nominal vin=$&vmin load=1e-3 vref=0.6 t0=190e-6 t1=210e-6 stop=510e-6" >> dc.manifest
if (vin_corner > vmin + 1e-3) & (vin_corner < 5.0 - 1e-3)
  echo "file=dc.txt nominal=$&nominal vin=$&vin_corner load=1e-3 vref=0.6 t0=260e-6 t1=280e-6 stop=510e-6" >> dc.manifest
end
echo "file=dc.txt nominal=$&nominal vin=5.0 load=1e-3 vref=0.6 t0=330e-6 t1=350e-6 stop=510e-6" >> dc.manifest
echo "file=dc.txt nominal=$&nominal vin=5.0 load=0 vref=0.6 t0=410e-6 t1=430e-6 stop=510e-6" >> dc.manifest
echo "file=dc.txt nominal=$&nominal vin=5.0 load=0 vref=0.64 t0=490e-6 t1=510e-6 stop=510e-6" >> dc.manifest
.endc
.end
