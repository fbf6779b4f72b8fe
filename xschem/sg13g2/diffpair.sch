v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -200 180 -200 {lab=GA}
N 620 -200 700 -200 {lab=GB}
N 220 -280 220 -230 {lab=DA}
N 100 -280 220 -280 {lab=DA}
N 580 -280 580 -230 {lab=DB}
N 580 -280 700 -280 {lab=DB}
N 220 -170 220 -120 {lab=S}
N 580 -170 580 -120 {lab=S}
N 100 -120 580 -120 {lab=S}
N 220 -200 320 -200 {lab=B}
N 480 -200 580 -200 {lab=B}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=GA}
C {devices/ipin.sym} 700 -200 0 1 {name=p2 lab=GB}
C {devices/iopin.sym} 100 -280 0 1 {name=p3 lab=DA}
C {devices/iopin.sym} 700 -280 0 0 {name=p4 lab=DB}
C {devices/iopin.sym} 100 -120 0 1 {name=p5 lab=S}
C {devices/iopin.sym} 700 -120 0 0 {name=p6 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=N1
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 1 {name=N2
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -200 0 1 {name=p7 lab=B}
C {devices/lab_pin.sym} 480 -200 0 0 {name=p8 lab=B}
