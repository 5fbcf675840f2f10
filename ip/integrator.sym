v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -200 140 -200 {}
L 4 -140 200 140 200 {}
L 4 -140 -200 -140 200 {}
L 4 140 -200 140 200 {}
L 4 -160 -160 -140 -160 {}
L 4 -160 -120 -140 -120 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 -160 80 -140 80 {}
L 4 -160 120 -140 120 {}
L 4 -160 160 -140 160 {}
L 4 -160 180 -140 180 {}
L 4 140 -160 160 -160 {}
L 4 140 -120 160 -120 {}
L 4 140 -60 160 -60 {}
L 4 140 120 160 120 {}
L 4 -40 -220 -40 -200 {}
L 4 40 -220 40 -200 {}
L 4 0 200 0 220 {}
B 5 -162.5 -162.5 -157.5 -157.5 {name=inp dir=inout sim_pinnumber=1}
B 5 -162.5 -122.5 -157.5 -117.5 {name=inn dir=inout sim_pinnumber=2}
B 5 157.5 -162.5 162.5 -157.5 {name=outp dir=inout sim_pinnumber=3}
B 5 157.5 -122.5 162.5 -117.5 {name=outn dir=inout sim_pinnumber=4}
B 5 -162.5 -62.5 -157.5 -57.5 {name=vcmi dir=inout sim_pinnumber=5}
B 5 157.5 -62.5 162.5 -57.5 {name=vcmo dir=inout sim_pinnumber=6}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vrefp dir=inout sim_pinnumber=7}
B 5 -162.5 17.5 -157.5 22.5 {name=vrefn dir=inout sim_pinnumber=8}
B 5 -162.5 77.5 -157.5 82.5 {name=dfb dir=in sim_pinnumber=9}
B 5 -162.5 117.5 -157.5 122.5 {name=clk dir=in sim_pinnumber=10}
B 5 -162.5 157.5 -157.5 162.5 {name=pd dir=in sim_pinnumber=11}
B 5 157.5 117.5 162.5 122.5 {name=ready dir=out sim_pinnumber=12}
B 5 -162.5 177.5 -157.5 182.5 {name=ibias dir=inout sim_pinnumber=13}
B 5 -42.5 -222.5 -37.5 -217.5 {name=vdda dir=inout sim_pinnumber=14}
B 5 37.5 -222.5 42.5 -217.5 {name=vddd dir=inout sim_pinnumber=15}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout sim_pinnumber=16}
T {@symname} -60 -10 0 0 0.4 0.4 {}
T {@name} 145 -230 0 0 0.3 0.3 {}
T {inp} -135 -166 0 0 0.2 0.2 {}
T {inn} -135 -126 0 0 0.2 0.2 {}
T {vcmi} -135 -66 0 0 0.2 0.2 {}
T {vrefp} -135 -26 0 0 0.2 0.2 {}
T {vrefn} -135 14 0 0 0.2 0.2 {}
T {dfb} -135 74 0 0 0.2 0.2 {}
T {clk} -135 114 0 0 0.2 0.2 {}
T {pd} -135 154 0 0 0.2 0.2 {}
T {ibias} -135 174 0 0 0.2 0.2 {}
T {outp} 135 -166 0 1 0.2 0.2 {}
T {outn} 135 -126 0 1 0.2 0.2 {}
T {vcmo} 135 -66 0 1 0.2 0.2 {}
T {ready} 135 114 0 1 0.2 0.2 {}
T {vdda} -36 -195 0 0 0.2 0.2 {}
T {vddd} 44 -195 0 0 0.2 0.2 {}
T {vss} 4 180 0 0 0.2 0.2 {}
