list device sg13_hv_pmos unit
