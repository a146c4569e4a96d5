v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist lna"
template="name=lna1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RFIN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=RFOUT dir=out}
T {VDD} -10 -37.5 0 0 0.2 0.2 {}
T {VSS} -10 25 0 0 0.2 0.2 {}
T {EN} -55 -27.5 0 0 0.2 0.2 {}
T {RFIN} -55 12.5 0 0 0.2 0.2 {}
T {RFOUT} 55 -7.5 0 1 0.2 0.2 {}
T {@symname} -15 -7.5 0 0 0.25 0.25 {}
T {@name} 65 -57.5 0 0 0.2 0.2 {}
