* Loop gain of the self-biased cell, broken where the cascode feeds MP2's diode
.include corner.inc
.include core.inc
.include a2.spice

Vdd vdd 0 3.3
Viref iref 0 1
Cvref vref 0 1p
XA2 rntop q1 inline a2bias vdd 0 a2

* Middlebrook's double injection between the cascode's drain and the diode
Vinj ipline celld dc 0 ac 1
Iinj 0 ipline dc 0 ac 0

* The cell's zero state is stable below about 60 C, so the operating point
* starts from the Ip line pull at this corner and temperature.
.include nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* operating point: the Ip line, Q2's VCE, VBE of Q1 and dVBE across R1
let line = v(ipline)
let vce = v(q2c) - (v(q2ea) + v(q2eb)) / 2
let vbe = v(q1)
let dvbe = (v(q2ea) + v(q2eb)) / 2
echo "point $&line $&vce $&vbe $&dvbe" > loop.txt

* voltage injection, then current injection
ac dec 20 0.01 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 100meg

* both injections for the loop gain, taken in benches/loop.py
let out_re = real(ac1.v(celld))
let out_im = imag(ac1.v(celld))
let line_re = real(ac1.v(ipline))
let line_im = imag(ac1.v(ipline))
let probe_re = real(ac2.i(vinj))
let probe_im = imag(ac2.i(vinj))
let rest_re = real(1 - ac2.i(vinj))
let rest_im = imag(1 - ac2.i(vinj))
wrdata loop.data out_re out_im line_re line_im probe_re probe_im rest_re rest_im
.endc
.end
