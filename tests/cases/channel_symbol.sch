v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {channel.sym} 0 0 0 0 {name=xip}
C {iopin.sym} -140 -100 0 0 {name=l1 lab=vdd}
C {iopin.sym} -140 -70 0 0 {name=l2 lab=vss}
C {iopin.sym} -140 -20 0 0 {name=l3 lab=pd}
C {ipin.sym} -140 10 0 0 {name=l4 lab=ref}
C {ipin.sym} -140 60 0 0 {name=l5 lab=code0}
C {ipin.sym} -140 90 0 0 {name=l6 lab=code1}
C {ipin.sym} -140 120 0 0 {name=l7 lab=code2}
C {ipin.sym} -140 150 0 0 {name=l8 lab=code3}
C {opin.sym} 140 -20 0 1 {name=l9 lab=adc}
