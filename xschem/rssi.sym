v {xschem version=3.4.7 file_version=1.2}
G {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 160 60 160 {}
L 4 -60 0 -60 160 {}
L 4 60 0 60 160 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdda dir=inout sim_pinnumber=1}
T {vdda} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vssa dir=inout sim_pinnumber=2}
T {vssa} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vint dir=inout sim_pinnumber=3}
T {vint} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vref dir=inout sim_pinnumber=4}
T {vref} -55 74 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ploop dir=inout sim_pinnumber=5}
T {ploop} -55 94 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=en dir=inout sim_pinnumber=6}
T {en} -55 114 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=pdsense dir=inout sim_pinnumber=7}
T {pdsense} -55 134 0 0 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=rssi dir=inout sim_pinnumber=8}
T {rssi} 55 14 0 1 0.15 0.15 {}
T {@symname} -50 165 0 0 0.2 0.2 {}
T {@name} -50 -20 0 0 0.2 0.2 {}
