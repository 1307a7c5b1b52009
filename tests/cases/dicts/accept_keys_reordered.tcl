# keys and groups in another order
dict create ring vdd \
    nets {B {s vdd g bias d out} A {g bias s vdd d bias}} \
    dummies 1 pattern ABBA groups {B 2 A 2} unit {l 20 w 4} device sg13_hv_pmos
