# Accepted structure sizes
#
# Every test runs on every entry, so the table holds what the reference
# and its users need and no more.

set accepted {
    {device sg13_hv_pmos unit {w 4 l 20} groups {A 2 B 2} pattern ABBA dummies 1}
    {device sg13_hv_nmos unit {w 4 l 20} groups {A 2 B 4} pattern interdigitated dummies 1}
    {device sg13_hv_nmos unit {w 4 l 20} groups {A 2 B 4} pattern interdigitated dummies 2}
    {device sg13_hv_pmos unit {w 16 l 4} groups {A 2 B 2} pattern ABBA dummies 1}
    {device sg13_hv_pmos unit {w 4 l 20} groups {A 4 B 4} pattern common_centroid rows 2 dummies 1}
    {device sg13_hv_nmos unit {w 4 l 20} groups {A 4 B 8} pattern common_centroid rows 2 dummies 1}
    {device npn13G2 unit {nx 1} groups {Q1 1 Q2 8} pattern common_centroid rows 3 dummies 1}
    {device npn13G2 unit {nx 1} groups {Q1 12 Q2 96} pattern common_centroid rows 9 dummies 1}
    {device rppd unit {w 1 l 20} groups {A 4 B 4} pattern interdigitated dummies 1}
    {device rppd unit {w 1 l 20} groups {A 2 B 8} pattern interdigitated dummies 1}
    {device rppd unit {w 0.5 l 20} groups {A 4 B 4} pattern interdigitated dummies 1}
    {device rppd unit {w 0.5 l 20} groups {A 4 B 16} pattern interdigitated dummies 1}
    {device rhigh unit {w 1 l 10} groups {A 4 B 4} pattern interdigitated dummies 1}
    {device cap_cmim unit {w 8 l 8} groups {A 2 B 2} pattern common_centroid rows 2 dummies 1}
    {device cap_cmim unit {w 8 l 8} groups {A 8 B 8} pattern common_centroid rows 4 dummies 1}
}
