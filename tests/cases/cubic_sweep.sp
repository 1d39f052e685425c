* Power sweep of a cubic stand-in for the pre-driver, written as the p1db bench writes it
* The balanced 100 ohm source drives a matched 100 ohm input, so the delivered power is the level.
.param level_dbm=-40 a1=2.5 a3=-3.58
.param emf={sqrt(8*100*1e-3*10**(level_dbm/10))}

VSP inp_s 0 sin(0 {emf/2} 100meg)
VSN inn_s 0 sin(0 {-emf/2} 100meg)
RSP inp_s inp_x 50
VSENSEIN inp_x inp 0
RSN inn_s inn 50
RIN inp inn 100

* Spell the cube as a product, because a B-source's x**3 and pow(x, 3) give |x|^3 for a negative x.
BOUTP outp 0 V=0.5*({a1}*v(inp,inn) + {a3}*v(inp,inn)*v(inp,inn)*v(inp,inn))
BOUTN outn 0 V=-0.5*({a1}*v(inp,inn) + {a3}*v(inp,inn)*v(inp,inn)*v(inp,inn))
RL outp outn 100

* 2 mA from VDD and 10 uA into IBIAS at 0.75 V
VDD vdd 0 3.3
RDD vdd 0 1.65k
IBIAS 0 bias 10u
VSENSEBIAS bias biaspin 0
RBIAS biaspin 0 75k

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10p 300n 0 50p
let vin = v(inp) - v(inn)
let iin = i(vsensein)
let vout = v(outp) - v(outn)
wrdata ac.dat vin iin vout
foreach level -30 -29 -28 -23 -18 -13 -8 -7.5 -7 -6.5 -6 -5.5 -5 -4.5 -4 -3.5 -3 -2.5 -2
  alterparam level_dbm = $level
  reset
  tran 10p 300n 0 50p
  let vin = v(inp) - v(inn)
  let iin = i(vsensein)
  let vout = v(outp) - v(outn)
  let idd = -i(vdd)
  let vbias = v(bias)
  let ibias = i(vsensebias)
  set name = "p1db_{$level}.dat"
  wrdata $name vin iin vout vdd idd vbias ibias
  echo "$name $level" >> levels.txt
end
.endc
.end
