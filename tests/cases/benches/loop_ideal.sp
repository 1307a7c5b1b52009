* Ideal loop broken like the In line of A2
.param gm=10u ro=100meg co=1p rl=100meg cl=2p beta=0.5 rf=100k cf=4p sense=1

* amplifier of transconductance gm into Ro and Co
Gamp a2out 0 fb 0 {sense*gm}
Ro a2out 0 {ro}
Co a2out 0 {co}

* line impedance
Rl inline 0 {rl}
Cl inline 0 {cl}

* feedback factor with a second pole before the amplifier input
Ebeta scaled 0 inline 0 {beta}
Rf scaled fb {rf}
Cf fb 0 {cf}

* Middlebrook's double injection between the output and the line
Vinj inline a2out dc 0 ac 1
Iinj 0 inline dc 0 ac 0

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
