v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -81 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=IN dir=in}
L 4 -150 -50 -130 -50 {}
T {IN} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=INREF dir=in}
L 4 -150 -30 -130 -30 {}
T {INREF} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=SUMP dir=inout}
L 7 130 -50 150 -50 {}
T {SUMP} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=SUMN dir=inout}
L 7 130 -30 150 -30 {}
T {SUMN} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=OUTP dir=in}
L 4 -150 -10 -130 -10 {}
T {OUTP} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=OUTN dir=in}
L 4 -150 10 -130 10 {}
T {OUTN} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VCMS dir=out}
L 4 130 -10 150 -10 {}
T {VCMS} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VCMREF dir=out}
L 4 130 10 150 10 {}
T {VCMREF} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VBLP dir=in}
L 4 -150 30 -130 30 {}
T {VBLP} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=VBLN dir=in}
L 4 -150 50 -130 50 {}
T {VBLN} -125 46 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VSS dir=inout}
L 7 130 30 150 30 {}
T {VSS} 125 26 0 1 0.2 0.2 {}
