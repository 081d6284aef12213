* Output divider with the range taps and the SEL decode
.subckt feedback_divider VOUT SENSE FB SEL VIN GND

* VOUT to SENSE, about 1 kOhm
* The tie at the load shorts it in use. With SENSE left open it keeps the divider on
* VOUT, at under 1% of output error.
xsense_tie VOUT SENSE GND sky130_fd_pr__res_high_po w=1 l=3

* six equal units, about 25 kOhm each
* W=1 keeps the ratio's 3 sigma near 0.4 percent; L=75 sets 150 kOhm in all
xunit6 SENSE tap5 GND sky130_fd_pr__res_high_po w=1 l=75
xunit5 tap5 tap4 GND sky130_fd_pr__res_high_po w=1 l=75
xunit4 tap4 tap3 GND sky130_fd_pr__res_high_po w=1 l=75
xunit3 tap3 tap2 GND sky130_fd_pr__res_high_po w=1 l=75
xunit2 tap2 tap1 GND sky130_fd_pr__res_high_po w=1 l=75
xunit1 tap1 GND GND sky130_fd_pr__res_high_po w=1 l=75

* tap switches, FB carries gate leakage only
* 3/6 tap for 1.2 V, 2/6 tap for 1.8 V
xswitch_low tap3 sel_low FB GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_high tap2 sel_high FB GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SEL decode on VIN
xinv1p sel_low SEL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n sel_low SEL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p sel_high sel_low VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n sel_high sel_low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEL keeper, on only while SEL is low
* two L=20 devices in series hold its current under 1 uA against a strap driven high
xkeeper1 SEL sel_low keeper_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeeper2 keeper_mid sel_low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends feedback_divider
