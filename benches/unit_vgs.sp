* Mirror and pair units, diode-connected at 1 uA
.lib cornerMOShv.lib mos_tt

Vdd vdd 0 3.3
Ip1 dp1 0 1u
XP1 dp1 dp1 vdd vdd sg13_hv_pmos w=4u l=20u ng=2
In1 vdd dn1 1u
XN1 dn1 dn1 0 0 sg13_hv_nmos w=4u l=20u ng=2
Ip2 dp2 0 1u
XP2 dp2 dp2 vdd vdd sg13_hv_pmos w=16u l=4u ng=2

.control
foreach temp -40 27 125
  set temp = $temp
  op
  let vsg_pmos_w4_l20 = v(vdd) - v(dp1)
  let vgs_nmos_w4_l20 = v(dn1)
  let vsg_pmos_w16_l4 = v(vdd) - v(dp2)
  echo "temp = $temp"
  print vsg_pmos_w4_l20 vgs_nmos_w4_l20 vsg_pmos_w16_l4
end
.endc
.end
