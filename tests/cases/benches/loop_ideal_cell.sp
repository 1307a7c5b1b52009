* Ideal positive loop broken like the cell at MP2's diode
.param gp=10u ro=200k co=1p rd=50k cd=2p rf=100k cf=4p sense=1

* the diode: a low impedance on the line
Rd ipline 0 {rd}
Cd ipline 0 {cd}

* the path through the core, with a pole, into the cascode's drain
Ebuffer scaled 0 ipline 0 1
Rf scaled fb {rf}
Cf fb 0 {cf}
Gpath 0 celld fb 0 {sense*gp}
Ro celld 0 {ro}
Co celld 0 {co}

* Middlebrook's double injection between the cascode's drain and the diode
Vinj ipline celld dc 0 ac 1
Iinj 0 ipline dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* voltage injection, then current injection
ac dec 20 0.01 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 100meg

* both injections, read by loop.read_loop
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
