v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {oveldo.sym} 0 0 0 0 {name=xldo}
C {iopin.sym} -100 -40 0 1 {name=p1 lab=n_vin}
C {ipin.sym} -100 0 0 0 {name=p2 lab=n_vref}
C {ipin.sym} -100 40 0 0 {name=p3 lab=n_sel}
C {opin.sym} 100 -40 0 0 {name=p4 lab=n_vout}
C {ipin.sym} 100 0 0 1 {name=p5 lab=n_sense}
C {iopin.sym} 0 80 1 0 {name=p6 lab=n_gnd}
