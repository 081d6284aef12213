* Self-biased current reference: beta multiplier with a stacked diode
.subckt bias_reference VIN GND IAMP IGATE IBLEED

* Resistor branch
xm3a pgate pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low density keeps VSG near 1.2 V for the 2.5 V headroom
xm3b pgate pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second unit, branch carries 1 uA
xm2 pgate stack_top resistor_top GND sky130_fd_pr__nfet_g5v0d10v5 w=384 l=3 nf=32 ad=111.36 as=111.36 pd=786.56 ps=786.56 $ 8x xm1 at twice its current: density ratio 4 sets the PTAT share
xr1 resistor_top resistor1 GND sky130_fd_pr__res_high_po w=0.35 l=240 $ 0.96 Mohm in four bars sets 1 uA
xr2 resistor1 resistor2 GND sky130_fd_pr__res_high_po w=0.35 l=240 $ bar 2 of 4
xr3 resistor2 resistor3 GND sky130_fd_pr__res_high_po w=0.35 l=240 $ bar 3 of 4
xr4 resistor3 GND GND sky130_fd_pr__res_high_po w=0.35 l=240 $ bar 4 of 4

* Diode stack branch
* xm4 has no cascode: the cascode bias comes from this stack, and a cascode
* here gave a second DC solution at 2.5 V, ss, with the core at half current.
xm4 stack_top pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of xm3, 0.5 uA
xm1 stack_top stack_top stack_mid GND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ same finger as xm2
xm1b stack_mid stack_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ moderate inversion: its VGS falls about 1.1 mV/K against the PTAT rise

* Output mirror input
xm5 mirror_drain pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of xm3, 0.5 uA
xm5c sink_gate cascode mirror_drain VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L=5 keeps impact ionization low at 5 V, 125 C
xm6 sink_gate sink_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units of the output finger; L=16 for output resistance

* Supply-step hold
* On a 1 us input edge the diode gates lagged VIN by up to 0.2 V (pgate) and 1 V (cascode),
* so every mirrored current surged while the input rose and the pass gate was pulled down.
xcpgate VIN pgate sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, about ten times the gate node's estimated capacitance to ground
xccascode VIN cascode sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF across the 0.2 uA cascode diode
* Cascode bias
xm7 cascode cascode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long: leaves about 0.4 V across xm5 and xm9a/b
xm8 cascode stack_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4x xm1b, 0.2 uA

* Outputs
xmamp IAMP sink_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=16 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 4x xm6, 2 uA
xmgate IGATE sink_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=16 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 4x xm6, 2 uA
xm9a bleed_drain pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xm3a, 0.5 uA
xm9b bleed_drain pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xm3b, 0.5 uA
xm9c IBLEED cascode bleed_drain VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xm5c
xm9d IBLEED cascode bleed_drain VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xm5c

* Start-up
* The pull-up is ten long devices in series: once the core runs it draws
* under 0.01 uA at 3.3 V and 0.15 uA at 5 V, 125 C.
xs1 pullup1 stack_top VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 1 of 10
xs2 pullup2 stack_top pullup1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 2 of 10
xs3 pullup3 stack_top pullup2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 3 of 10
xs4 pullup4 stack_top pullup3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 4 of 10
xs5 pullup5 stack_top pullup4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 5 of 10
xs6 pullup6 stack_top pullup5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 6 of 10
xs7 pullup7 stack_top pullup6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 7 of 10
xs8 pullup8 stack_top pullup7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 8 of 10
xs9 pullup9 stack_top pullup8 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 9 of 10
xs10 start stack_top pullup9 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up 10 of 10
xsn start stack_mid GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.7x xm1b: sinks several times the pull-up at every corner
xsi pgate start GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: the start-up surge from VIN stays near 40 uA
xsv cascode start GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the cascodes on while the core starts

* Estimated wire load
cw1 pgate GND 5f
cw2 stack_top GND 5f
cw3 stack_mid GND 5f
cw4 resistor_top GND 5f
cw5 resistor1 GND 5f
cw6 resistor2 GND 5f
cw7 resistor3 GND 5f
cw8 mirror_drain GND 5f
cw9 sink_gate GND 5f
cw10 cascode GND 5f
cw11 bleed_drain GND 5f
cw12 start GND 5f
cw13 pullup1 GND 5f
cw14 pullup2 GND 5f
cw15 pullup3 GND 5f
cw16 pullup4 GND 5f
cw17 pullup5 GND 5f
cw18 pullup6 GND 5f
cw19 pullup7 GND 5f
cw20 pullup8 GND 5f
cw21 pullup9 GND 5f
.ends bias_reference
