* Error amplifier: PMOS-input recycling folded cascode

.subckt error_amp VIN GND INP INN OUT IAMP

* bias
xreference IAMP IAMP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the current reference is characterised with this diode
xtail TAIL IAMP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; two reference units, 4 uA
xbias CASCODE_N IAMP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one reference unit, 2 uA

* cascode gates
* The narrow diode runs at several times the density of the NMOS cascodes, so the folding
* nodes sit about 4 kT/q above ground: 80 mV at ss -40 C, 130 mV at ff 125 C.
xcascode_n_diode CASCODE_N CASCODE_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; narrow for the folding node level above
xcascode_p_sink CASCODE_P CASCODE_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one finger of the diode, 1 uA
xcascode_p_diode CASCODE_P CASCODE_P VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, leaves 0.4 to 0.6 V on the output mirror

* reference filter, about 9 us
* starts from zero with the supply, so the output rises with it as a soft start
xrfilter INN REFERENCE GND sky130_fd_pr__res_high_po w=0.35 l=1000
xcfilter REFERENCE GND sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* input pair
* Each input is split in halves: one feeds its own folding node, the other the opposite
* diode, whose 1:4 mirror sinks at that folding node and adds to the signal there.
* L=1 keeps clear of the PMOS model bins near L=2 that carry percent-level impact
* ionisation current at 1.5 V.
xinp_fold FOLD_LEFT INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; 200 um2 per input over both halves, weak inversion
xinp_cross DIODE_RIGHT INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; as xinp_fold
xinn_fold FOLD REFERENCE TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; as xinp_fold
xinn_cross DIODE_LEFT REFERENCE TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; as xinp_fold

* folding sinks
xdiode_left DIODE_LEFT DIODE_LEFT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mismatch traded against the mirror pole
xdiode_right DIODE_RIGHT DIODE_RIGHT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as xdiode_left
xsink_left FOLD_LEFT DIODE_LEFT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; four diode fingers, weak inversion at 80 mV
xsink_right FOLD DIODE_RIGHT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; as xsink_left

* NMOS cascodes
xcascode_n_left MIRROR CASCODE_N FOLD_LEFT GND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; wide for gain with OUT at 0.15 V
xcascode_n_right OUT CASCODE_N FOLD GND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; as xcascode_n_left

* output mirror
* The PMOS cascodes sit in n-wells tied to their own sources: their impact ionisation
* current then stays in the branch instead of lowering the output resistance at 5 V.
xmirror_left SOURCE_LEFT MIRROR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; area for offset, small gate load on MIRROR
xmirror_right SOURCE_RIGHT MIRROR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as xmirror_left
xcascode_p_left MIRROR CASCODE_P SOURCE_LEFT SOURCE_LEFT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L=4 for low impact ionisation up to 5.5 V
xcascode_p_right OUT CASCODE_P SOURCE_RIGHT SOURCE_RIGHT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as xcascode_p_left


.ends error_amp
