* Loop gain of A2, broken where the In line leaves A2's output
.include corner.inc
.include core.inc
.include a2.spice

Vdd vdd 0 3.3
Viref iref 0 1
Cvref vref 0 1p

* A2: the top of Rn raises its output
XA2 rntop q1 a2out a2bias vdd 0 a2

* Middlebrook's double injection at A2's output
Vinj inline a2out dc 0 ac 1
Iinj 0 inline dc 0 ac 0

* The cell's zero state is stable below about 60 C, so the operating point
* starts from the Ip line pull at this corner and temperature.
.include nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* operating point for the hand value of the crossover
let i_n = @n.xin_mp3_1.nsg13_hv_pmos[ids]
let rn = v(rntop) / i_n
let gm_line = @n.xin_mp3_1.nsg13_hv_pmos[gm]
let gm_pair = @n.xa2.xmpa_1.nsg13_hv_pmos[gm]
let c_mp3 = @n.xin_mp3_1.nsg13_hv_pmos[cgg]
let c_b = @n.xin_b_1.nsg13_hv_pmos[cgg]
let c_d = @n.xin_d_1.nsg13_hv_pmos[cgg]
let line = v(inline)
let error = (v(rntop) - v(q1)) * 1e3
let vbe = v(q1)
let dvbe = (v(q2ea) + v(q2eb)) / 2

* output range and saturation margins of A2, vds - vdsat
let out_low = @n.xa2.xmncb_1.nsg13_hv_nmos[vds] - @n.xa2.xmncb_1.nsg13_hv_nmos[vdss]
let out_high = @n.xa2.xmplb_1.nsg13_hv_pmos[vds] - @n.xa2.xmplb_1.nsg13_hv_pmos[vdss]
let pair = min(@n.xa2.xmpa_1.nsg13_hv_pmos[vds] - @n.xa2.xmpa_1.nsg13_hv_pmos[vdss], @n.xa2.xmpb_1.nsg13_hv_pmos[vds] - @n.xa2.xmpb_1.nsg13_hv_pmos[vdss])
let fold = min(@n.xa2.xmnfa_1.nsg13_hv_nmos[vds] - @n.xa2.xmnfa_1.nsg13_hv_nmos[vdss], @n.xa2.xmnfb_1.nsg13_hv_nmos[vds] - @n.xa2.xmnfb_1.nsg13_hv_nmos[vdss])
let tail = @n.xa2.xmpt_1.nsg13_hv_pmos[vds] - @n.xa2.xmpt_1.nsg13_hv_pmos[vdss]
echo "point $&i_n $&rn $&gm_line $&gm_pair $&c_mp3 $&c_b $&c_d $&line $&error $&out_low $&out_high $&pair $&fold $&tail $&vbe $&dvbe" > loop.txt

* voltage injection, then current injection
ac dec 20 0.01 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 100meg

* both injections for the loop gain, taken in benches/loop.py
let out_re = real(ac1.v(a2out))
let out_im = imag(ac1.v(a2out))
let line_re = real(ac1.v(inline))
let line_im = imag(ac1.v(inline))
let probe_re = real(ac2.i(vinj))
let probe_im = imag(ac2.i(vinj))
let rest_re = real(1 - ac2.i(vinj))
let rest_im = imag(1 - ac2.i(vinj))
wrdata loop.data out_re out_im line_re line_im probe_re probe_im rest_re rest_im
.endc
.end
