* Ideal class-B stage, a half-sine current into a tank tuned at the fundamental
* The load is the class-B optimum with no knee, R = 2 VDD / Imax, so the drain swings by VDD.
.param vdd=3.3 imax=20m freq=100meg q=50
.param rload={2*vdd/imax} omega={2*3.141592653589793*freq}
.param ctank={q/(omega*rload)}
.param ltank={1/(omega**2*ctank)}

VDD vdd 0 {vdd}
BDRAIN vdd drain I={imax}*max(sin({omega}*time), 0)
LTANK drain 0 {ltank}
CTANK drain 0 {ctank}
RLOAD drain 0 {rload}

* Q = 50 rings up with a time constant of Q/pi periods, so 300 periods leave the last ones steady.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 50p 3u 0 50p
let vout = v(drain)
let idd = -i(vdd)
wrdata efficiency.dat vout vdd idd
.endc
.end
