* Reference with the self-biased cell in ideal form, tt over temperature
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

* Q1, Q2 halves, strip chains and mirror weights, written for each run
.include reference_parts.inc

* The VCE equaliser as an ideal follower: Q2's collectors sit at Q1's node,
* and Vip carries Ip, the collector current that MP2 takes.
Efollow hold 0 q1 0 1
Vip hold q2c 0

* MP1 feeds Q1's node with a copy of Ip, so the node carries Q1's collector
* current and every base current. Like the pmos mirror, it never sinks: a
* two-way copy let the cell settle with Q1's node at -0.42 V, fed through
* the collector-substrate diodes. The zero-current state is a solution as
* well, so a start-up term adds 1 uA at zero current. Its tanh reaches 1
* exactly in double precision above 0.3 uA, which leaves nothing of it in
* the live state.
Bmirror 0 q1 I = max(i(vip), 0) + 0.5u * (1 - tanh(1e8 * (i(vip) - 0.1u)))

* A2 copies VBE of Q1 across Rn
Ecopy drive 0 q1 0 1
Vin drive rntop 0

* output copies of Ip and In
Fvref_a 0 vref Vip {weight_a}
Fvref_b 0 mid Vin {weight_b}
Firef_c 0 iref Vip {weight_c}
Firef_d 0 iref Vin {weight_d}
Viref iref 0 0

.nodeset v(q1)=0.6 v(hold)=0.6 v(q2c)=0.6 v(q2ea)=0.055 v(q2eb)=0.055

.control
set num_threads=1
echo "# figure celsius value, V and A" > reference_ideal.txt

* sweep out from 27 C, each point starting from the last, so that the core
* stays in its live state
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
let dvbe_value = v(q2ea)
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
let dvbe_value = v(q2ea)[last]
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
let dvbe_value = v(q2ea)[last]
echo "vref -40 $&vref_value" >> reference_ideal.txt
echo "ip -40 $&ip_value" >> reference_ideal.txt
echo "in -40 $&in_value" >> reference_ideal.txt
echo "iref -40 $&iref_value" >> reference_ideal.txt
echo "vbe -40 $&vbe_value" >> reference_ideal.txt
echo "dvbe -40 $&dvbe_value" >> reference_ideal.txt
.endc
.end
