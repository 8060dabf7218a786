v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist wetcoil lspread=@lspread"
template="name=x1 spiceprefix=X lspread=0"
generator="written by tclsh xschem/draw.tcl; edit the script, not this file"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 120 -150 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -150 {}
L 4 0 -180 0 -150 {}
L 4 0 200 0 220 {}
L 4 -160 -120 -120 -120 {}
L 4 -160 -100 -120 -100 {}
L 4 -160 -60 -120 -60 {}
L 4 -160 -20 -120 -20 {}
L 4 -160 0 -120 0 {}
L 4 -160 20 -120 20 {}
L 4 -160 40 -120 40 {}
L 4 -160 80 -120 80 {}
L 4 -160 100 -120 100 {}
L 4 -160 120 -120 120 {}
L 4 -160 140 -120 140 {}
L 4 -160 180 -120 180 {}
L 4 120 -120 160 -120 {}
L 4 120 -100 160 -100 {}
L 4 120 60 160 60 {}
L 4 120 80 160 80 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=gnd dir=inout}
B 5 -162.5 -122.5 -157.5 -117.5 {name=inp dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=inn dir=in}
B 5 157.5 -122.5 162.5 -117.5 {name=outp dir=out}
B 5 157.5 -102.5 162.5 -97.5 {name=outn dir=out}
B 5 -162.5 -62.5 -157.5 -57.5 {name=iref dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=gain0 dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=gain1 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=gain2 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=gain3 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=trim0 dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=trim1 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=trim2 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=trim3 dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=en dir=in}
B 5 157.5 57.5 162.5 62.5 {name=det dir=out}
B 5 157.5 77.5 162.5 82.5 {name=detref dir=out}
T {@name} 125 -175 0 0 0.2 0.2 {}
T {wetcoil} -45 -20 0 0 0.35 0.35 {}
T {lspread=@lspread} -45 15 0 0 0.15 0.15 {}
T {vdd} 5 -145 0 0 0.15 0.15 {}
T {gnd} 5 180 0 0 0.15 0.15 {}
T {inp} -115 -127 0 0 0.15 0.15 {}
T {inn} -115 -107 0 0 0.15 0.15 {}
T {iref} -115 -67 0 0 0.15 0.15 {}
T {gain0} -115 -27 0 0 0.15 0.15 {}
T {gain1} -115 -7 0 0 0.15 0.15 {}
T {gain2} -115 13 0 0 0.15 0.15 {}
T {gain3} -115 33 0 0 0.15 0.15 {}
T {trim0} -115 73 0 0 0.15 0.15 {}
T {trim1} -115 93 0 0 0.15 0.15 {}
T {trim2} -115 113 0 0 0.15 0.15 {}
T {trim3} -115 133 0 0 0.15 0.15 {}
T {en} -115 173 0 0 0.15 0.15 {}
T {outp} 115 -127 0 1 0.15 0.15 {}
T {outn} 115 -107 0 1 0.15 0.15 {}
T {det} 115 53 0 1 0.15 0.15 {}
T {detref} 115 73 0 1 0.15 0.15 {}
