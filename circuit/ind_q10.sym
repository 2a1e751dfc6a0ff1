v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="X@name @pinlist ind_q10 l=@l"
template="name=L1 l=1n"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path ind_q10.spice]])"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=plus dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=minus dir=inout}
L 4 -20 0 -8 0 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=vss dir=inout}
T {vss} -30 -14 0 0 0.12 0.12 {}
T {@name} 10 -25 0 0 0.2 0.2 {}
T {l=@l Q=10 at 5.825 GHz} 10 -5 0 0 0.2 0.2 {}
