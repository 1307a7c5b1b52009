# the bottom plate of the larger array on the ring net
dict create device cap_cmim unit {w 8 l 8} \
    groups {A 8 B 8} pattern common_centroid rows 4 dummies 1 \
    nets {A {top ca bottom vss} B {top cc bottom vss}} ring vss
