v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NMOS current mirror: nfr reference and nfo output fingers of width w, ndum shorted end dummies} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF l=\{l\} w=\{w*nfr\} ng=\{nfr\} m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=BULK}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MOUT l=\{l\} w=\{w*nfo\} ng=\{nfo\} m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=S}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=BULK}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MDUM l=\{l\} w=\{w*ndum\} ng=\{ndum\} m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=S}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=S}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=S}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=BULK}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=REF}
C {iopin.sym} -200 -110 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=S}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=BULK}
