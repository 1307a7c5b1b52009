* Reference with the self-biased cell in ideal form, npn Monte Carlo at 125 C
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ

* Q1, Q2 halves, strip chains and mirror weights, written for each run
.include reference_parts.inc

* mc_source parses the deck again and would drop a temperature set in .control.
.temp 125

* The VCE equaliser as an ideal follower: Q2's collectors sit at Q1's node,
* and Vip carries Ip, the collector current that MP2 takes.
Efollow hold 0 q1 0 1
Vip hold q2c 0

* MP1 feeds Q1's node with a copy of Ip that never sinks, with a start-up
* term of 1 uA at zero current that is exactly nothing above 0.3 uA
* (reference_ideal.sp gives the reasons).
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
echo "# seed vref ip, V and A" > reference_ideal_mc.txt
* Reach 125 C from 27 C in two steps of a sweep. An op at 125 C starts the
* npn self-heating at NaN and needs gmin stepping, about six times slower.
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  setseed $seed
  mc_source
  destroy all
  dc temp 27 125 49
  let last = length(v(vref)) - 1
  let vref_value = v(vref)[last]
  let ip_value = i(vip)[last]
  echo "seed $seed $&vref_value $&ip_value" >> reference_ideal_mc.txt
end
.endc
.end
