* unit: current, output resistance and off-side current of one unit
* VCAS stands in for the cascode bias, which the core does not have yet
* vcas_v and outp_fs_v come from build/sizing/unit_bench.spice, written by guidearray size

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u
VCAS VCAS 0 {vcas_v}
VD D 0 {vdd}
VP OUTP 0 {outp_fs_v}
VN OUTN 0 {vdd}
XDUT VDD VSS IREF VCAS D OUTP OUTN unit_slice

.control
* sweep OUTP from the full-scale level to 1.2 V with the unit steered to it
* The control section cannot read parameters, so the start is taken from the source's own value.
let outp_low = @vp[dc]
let outp_step = (1.2 - outp_low) / 10
dc VP $&outp_low 1.2 $&outp_step

* take the figures at the two ends of the sweep
let ip = -i(VP)
let in = -i(VN)
let outp = v(OUTP)
let last = length(ip) - 1
let low = ip[0]
let high = ip[last]
let unit_current = low * 1e6
let unit_rout = (outp[last] - outp[0]) / (high - low) / 1e6
let unit_off = in[0] / low * 100
echo "unit_current = $&unit_current"
echo "unit_rout = $&unit_rout"
echo "unit_off = $&unit_off"
.endc
.end
