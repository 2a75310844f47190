v {xschem version=3.4.7 file_version=1.2}
G {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 80 60 80 {}
L 4 -60 0 -60 80 {}
L 4 60 0 60 80 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=casc_p dir=inout sim_pinnumber=1}
T {casc_p} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=casc_n dir=inout sim_pinnumber=2}
T {casc_n} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vssa dir=inout sim_pinnumber=5}
T {vssa} -55 54 0 0 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=in_p dir=inout sim_pinnumber=3}
T {in_p} 55 14 0 1 0.15 0.15 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=in_n dir=inout sim_pinnumber=4}
T {in_n} 55 34 0 1 0.15 0.15 {}
T {@symname} -50 85 0 0 0.2 0.2 {}
T {@name} -50 -20 0 0 0.2 0.2 {}
