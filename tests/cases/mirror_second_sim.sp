* 1:4 mirrors drawn flat, output at VDD/2
* Second simulation of the mirror bench's ratio error; a header with the models goes first.
.param vdd=3.3
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

* nmos: 2 reference fingers and 8 output fingers of 2 um, L = 1 um
IREFN vdd refn 10u
XMN1 refn refn 0 0 sg13_hv_nmos w=4u l=1u ng=2
XMN2 outn refn 0 0 sg13_hv_nmos w=16u l=1u ng=8
VOUTN half outn 0

* pmos: the same sizes, reference current drawn out of the diode
IREFP refp 0 10u
XMP1 refp refp vdd vdd sg13_hv_pmos w=4u l=1u ng=2
XMP2 outp refp vdd vdd sg13_hv_pmos w=16u l=1u ng=8
VOUTP outp half 0

.control
op
let nmos_out_a = i(voutn)
let pmos_out_a = i(voutp)
print nmos_out_a
print pmos_out_a
.endc
.end
