* static: all 64 codes of dac6_core in one DC sweep of the code source
* The drives are the behavioural sources of build/benches/static_drives.spice, typed out by guidearray drives
* from the placement's sequence. guidearray linearity reads static.dat and prints the figures.

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u
VLP VDD LOADP 0
VLN VDD LOADN 0
VCODE CODE 0 0
XDRV CODE VDD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44 D45 D46 D47
+ D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 static_drives
XDUT VDD VSS IREF LOADP LOADN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44 D45 D46 D47
+ D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 dac6_core

* The first code's operating point fails by direct Newton iteration from the simulator's starting guess at
* tt, ss and ff, and converges by gmin stepping. Its second direct attempt is skipped, as it only adds iterations.
.option noopiter

* the corner's bounds of one run, read back by the control section
VINL inl_limit 0 {inl_limit_lsb}
VDNL dnl_limit 0 {dnl_limit_lsb}

.control
let inl_limit_lsb = @vinl[dc]
let dnl_limit_lsb = @vdnl[dc]
echo "inl_limit_lsb = $&inl_limit_lsb"
echo "dnl_limit_lsb = $&dnl_limit_lsb"

* Sweep every code, each from the solution of the code before. The kit is read in ngspice's HSPICE
* compatibility mode (ngbehavior hsa in .spiceinit), and in that mode a DC sweep solves every point as a
* new operating point from the starting guess, which on this core takes gmin stepping at every code.
* ngspice sets the compatibility flags again from ngbehavior whenever it reads a file, so the deck unsets
* ngbehavior and reads an empty command file once the netlist is in.
unset ngbehavior
echo "*ng_script" > dcwarm.ngs
source dcwarm.ngs
dc VCODE 0 63 1

* write the transfer curve and both load currents
set wr_singlescale
set wr_vecnames
option numdgt=12
let vdiff = v(OUTP) - v(OUTN)
let iloadp = i(VLP)
let iloadn = i(VLN)
wrdata static.dat vdiff iloadp iloadn
.endc
.end
