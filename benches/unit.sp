* unit: current, output resistance and off-side current of one unit
* VCAS stands in for the cascode bias, which the core does not have yet

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u
VCAS VCAS 0 1.3
VD D 0 {vdd}
VP OUTP 0 0.863
VN OUTN 0 {vdd}
XDUT VDD VSS IREF VCAS D OUTP OUTN unit_slice

.control
* sweep OUTP over the output range with the unit steered to it
dc VP 0.863 1.2 0.0337
let ip = -i(VP)
let in = -i(VN)
let last = length(ip) - 1
let low = ip[0]
let high = ip[last]
let unit_current = low * 1e6
let unit_rout = (1.2 - 0.863) / (high - low) / 1e6
let unit_off = in[0] / low * 100
echo "unit_current = $&unit_current"
echo "unit_rout = $&unit_rout"
echo "unit_off = $&unit_off"
.endc
.end
