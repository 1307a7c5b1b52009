pmos mirror, four units in ABBA {
