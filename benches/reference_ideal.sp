* Reference with ideal amplifiers and mirrors, tt over temperature
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

* Q1, Q2 halves, strip chains and mirror weights, written for each run
.include reference_parts.inc

* A1 holds top at q1 and sets Ip, and the core mirror copies Ip to top.
* A1's output swings only from 0 to 5 V, so that the zero-current state is
* no solution. A linear gain of 1e6 fell into it at -40 and 125 C in spite
* of the .nodeset.
Bamp gate 0 V = 2.5 + 2.5 * tanh(1e6 * (v(q1) - v(top)))
Gamp 0 feed gate 0 1u
Vip feed q1 0
Fcore 0 top Vip 1

* A2 copies VBE of Q1 across Rn
Ecopy drive 0 q1 0 1
Vin drive rntop 0

* output copies of Ip and In
Fvref_a 0 vref Vip {weight_a}
Fvref_b 0 mid Vin {weight_b}
Firef_c 0 iref Vip {weight_c}
Firef_d 0 iref Vin {weight_d}
Viref iref 0 0

* Start the core away from its zero-current state.
.nodeset v(q1)=0.65 v(top)=0.65 v(gate)=1 v(feed)=0.65

.control
set num_threads=1
echo "# figure celsius value, V and A" > reference_ideal.txt

* sweep out from 27 C, each point starting from the last, so that the core
* stays in its live state; an op at 125 C alone fell to zero current
option temp = 27
op
dc temp 27 125 1
dc temp 27 -40 -1

* figures at 27 C, then the last point of each sweep
setplot op1
let vref_value = v(vref)
let ip_value = i(vip)
let in_value = i(vin)
let iref_value = i(viref)
let vbe_value = v(q1)
let dvbe_value = v(q1) - v(q2a)
echo "vref 27 $&vref_value" >> reference_ideal.txt
echo "ip 27 $&ip_value" >> reference_ideal.txt
echo "in 27 $&in_value" >> reference_ideal.txt
echo "iref 27 $&iref_value" >> reference_ideal.txt
echo "vbe 27 $&vbe_value" >> reference_ideal.txt
echo "dvbe 27 $&dvbe_value" >> reference_ideal.txt
setplot dc1
let last = length(v(vref)) - 1
let vref_value = v(vref)[last]
let ip_value = i(vip)[last]
let in_value = i(vin)[last]
let iref_value = i(viref)[last]
let vbe_value = v(q1)[last]
let dvbe_value = v(q1)[last] - v(q2a)[last]
echo "vref 125 $&vref_value" >> reference_ideal.txt
echo "ip 125 $&ip_value" >> reference_ideal.txt
echo "in 125 $&in_value" >> reference_ideal.txt
echo "iref 125 $&iref_value" >> reference_ideal.txt
echo "vbe 125 $&vbe_value" >> reference_ideal.txt
echo "dvbe 125 $&dvbe_value" >> reference_ideal.txt
setplot dc2
let last = length(v(vref)) - 1
let vref_value = v(vref)[last]
let ip_value = i(vip)[last]
let in_value = i(vin)[last]
let iref_value = i(viref)[last]
let vbe_value = v(q1)[last]
let dvbe_value = v(q1)[last] - v(q2a)[last]
echo "vref -40 $&vref_value" >> reference_ideal.txt
echo "ip -40 $&ip_value" >> reference_ideal.txt
echo "in -40 $&in_value" >> reference_ideal.txt
echo "iref -40 $&iref_value" >> reference_ideal.txt
echo "vbe -40 $&vbe_value" >> reference_ideal.txt
echo "dvbe -40 $&dvbe_value" >> reference_ideal.txt
.endc
.end
