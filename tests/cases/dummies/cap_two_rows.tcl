dict create device cap_cmim unit {w 8 l 8} \
    groups {A 2 B 2} pattern common_centroid rows 2 dummies 1 \
    nets {A {top ca bottom cb} B {top cc bottom cb}} ring vss
