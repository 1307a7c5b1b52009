* In line pulled by A2 from VDD to its operating point
.include corner.inc
.include core.inc
.include a2.spice

Vdd vdd 0 3.3
Viref iref 0 1
Cvref vref 0 1p
XA2 rntop q1 inline a2bias vdd 0 a2

* hold the In line at VDD until the transient starts; the rest runs live
.ic v(inline)=3.3

* The cell's zero state is stable below about 60 C, so both operating points
* start from the Ip line pull at this corner and temperature.
.include nodeset.inc

.control
set num_threads=1
option numdgt=9
op

* release and follow the line
tran 20n 100u
let final = op1.v(inline)
let bias = op1.@n.xip_a2_bias_1.nsg13_hv_pmos[ids]
let c_mp3 = op1.@n.xin_mp3_1.nsg13_hv_pmos[cgg]
let c_b = op1.@n.xin_b_1.nsg13_hv_pmos[cgg]
let c_d = op1.@n.xin_d_1.nsg13_hv_pmos[cgg]
let dvbe = (op1.v(q2ea) + op1.v(q2eb)) / 2
let least_dvbe = vecmin((v(q2ea) + v(q2eb)) / 2)
let target = final + 0.01
meas tran pull when v(inline) = $&target fall = 1
let swing = 3.3 - final
let high = 3.3 - 0.5 * swing
let low = 3.3 - 0.9 * swing
meas tran start when v(inline) = $&high fall = 1
meas tran stop when v(inline) = $&low fall = 1
let slew = 0.4 * swing / (stop - start) * 1e-6
let last = v(inline)[length(v(inline)) - 1] - final
echo "slew $&final $&bias $&c_mp3 $&c_b $&c_d $&pull $&slew $&last $&dvbe $&least_dvbe" > slew.txt
.endc
.end
