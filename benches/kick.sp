* kick: disturbance of the bias nets of dac6_core by the switching of its drives
* The drives are the edged behavioural sources of build/benches/edged_drives.spice, typed out by
* guidearray drives from the placement's sequence. guidearray kick reads kick_dc.dat and kick_samples.dat.

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u
VLP VDD LOADP 0
VLN VDD LOADN 0

* The code is a held level, swept for the operating points, in series with the steps of the transient:
* 63, 0, 31 and 32 on the first four clock edges.
.param period = {1 / fclk}
.param slope = 10p
VHOLD CODE STEP 0
VSTEP STEP 0 PWL(0 0 {period} 0 {period + slope} 63 {2 * period} 63 {2 * period + slope} 0
+ {3 * period} 0 {3 * period + slope} 31 {4 * period} 31 {4 * period + slope} 32)
XDRV CODE VDD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44 D45 D46 D47
+ D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 edged_drives
XDUT VDD VSS IREF LOADP LOADN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44 D45 D46 D47
+ D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 dac6_core

* Both outputs are left free through 1 TOhm for the first operating point, and then held through 1 mOhm
* at the mean of their voltages at code 0.
RHP OUTP HOLDP 1e12
RHN OUTN HOLDN 1e12
VOP HOLDP 0 0
VON HOLDN 0 0

* the clock period, read back by the control section
VPERIOD period 0 {period}

* The differential current at the samples is a small difference of the two held outputs' currents. Under
* the trapezoidal rule it rings from point to point. In trial runs a sample moved by up to 0.17 LSB with
* reltol at 1e-5 and the largest step from 20 to 500 ps, and by 0.26 LSB at reltol 3e-5. With Gear's
* method the samples of four runs agreed within 0.001 LSB, at largest steps of 20 and 100 ps and reltol
* from 1e-3 to 1e-5.
.option method=gear reltol=1e-4

.control
* ngspice variables keep the timing, because vectors stay in the plot they were made in
let period = @vperiod[dc]
let stop = 5 * period
let most = 100e-12
set period = $&period
set stop = $&stop
set most = $&most

* hold the outputs at the mean of their free levels at code 0
op
let hold = (v(OUTP) + v(OUTN)) / 2
echo "hold_v = $&hold"
alter VOP dc = $&hold
alter VON dc = $&hold
alter RHP = 1e-3
alter RHN = 1e-3

* The DC values at every code, each from the code before. ngspice reads the kit in its HSPICE
* compatibility mode, whose DC sweep starts every point afresh, so the mode is left first as in the
* static bench.
unset ngbehavior
echo "*ng_script" > dcwarm.ngs
source dcwarm.ngs
dc VHOLD 0 63 1
set wr_singlescale
set wr_vecnames
option numdgt=12
let iref = v(IREF)
let vcas = v(xdut.vcas)
let idiff = i(VON) - i(VOP)
wrdata kick_dc.dat iref vcas idiff

* the steps, sampled 1 ns before each edge and before the end
tran $most $stop 0 $most
echo "* code iref vcas idiff" > kick_samples.dat
let edge = 0
foreach code 0 63 0 31 32
  let at = (edge + 1) * $period - 1e-9
  meas tran iref_at find v(IREF) at=$&at
  meas tran vcas_at find v(xdut.vcas) at=$&at
  meas tran ip_at find i(VOP) at=$&at
  meas tran in_at find i(VON) at=$&at
  let idiff_at = in_at - ip_at
  echo "$code $&iref_at $&vcas_at $&idiff_at" >> kick_samples.dat
  let edge = edge + 1
end
.endc
.end
