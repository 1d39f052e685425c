v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w l=@l nfr=@nfr nfo=@nfo ndum=@ndum"
template="name=x1 spiceprefix=X w=2u l=1u nfr=2 nfo=2 ndum=2"
}
V {}
S {}
E {}
L 4 -40 -20 -30 -20 {}
L 4 30 -20 40 -20 {}
L 4 0 20 0 30 {}
L 4 0 -30 0 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=REF dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=OUT dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=S dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=BULK dir=inout}
P 4 5 -30 -20 30 -20 30 20 -30 20 -30 -20 {}
T {REF} -27 -25 0 0 0.15 0.15 {}
T {OUT} 27 -25 0 1 0.15 0.15 {}
T {S} 4 12 0 0 0.15 0.15 {}
T {pmirror} -25 0 0 0 0.2 0.2 {}
T {@name} 35 5 0 0 0.2 0.2 {}
T {1:@nfo/@nfr w=@w l=@l} 35 20 0 0 0.15 0.15 {}
