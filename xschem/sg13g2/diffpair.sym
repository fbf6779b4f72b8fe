v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GA dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=GB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=DA dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=DB dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=S dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=B dir=inout}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -60 -76 0 0 0.2 0.2 {}
T {GA} -55 -26 0 0 0.2 0.2 {}
T {GB} -55 14 0 0 0.2 0.2 {}
T {DA} 55 -46 0 1 0.2 0.2 {}
T {DB} 55 -26 0 1 0.2 0.2 {}
T {S} 55 14 0 1 0.2 0.2 {}
T {B} 55 34 0 1 0.2 0.2 {}
