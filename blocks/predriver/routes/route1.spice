* Route 1 pre-driver, DC-coupled class-AB
.subckt predriver VDD VSS IBIAS INP INN OUTP OUTN EN
.param tail_current=650e-6 cascode_current=150e-6 output_current=250e-6
.param stack_current=20e-6 error_current=20e-6
.param width_out_n=160e-6 width_out_p=220e-6 width_in=1600e-6
.param width_ab_n=10e-6 width_ab_p=20e-6 width_cascode=60e-6
.param resistor_between=15e3 resistor_sense=20e3 compensation=0.12e-12
.param unit_n=4e-6 unit_p=4e-6
.param sink_scale=1.1 fixed_share=0.42
.param width_error=4e-6 length_error=1e-6

* enable inverter
XENP ENB EN VDD VDD sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1
XENN ENB EN VSS VSS sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1

* reference
XSIB IBIAS EN VNC VSS sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1
XRC VNC VNC VNB VSS sg13_hv_nmos w={unit_n} l=0.45e-6 ng=1
XR0 VNB VNB VSS VSS sg13_hv_nmos w={unit_n} l=1e-6 ng=1
XSNC VNC ENB VSS VSS sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1
XSNB VNB ENB VSS VSS sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1

* PMOS line
* Feed the line with 40 uA: at 20 uA its gate load left VPB 0.7 V short 100 ns after EN in a larger sizing.
XFP0 FP0 VNB VSS VSS sg13_hv_nmos w={4*unit_n} l=1e-6 ng=4
XFP1 VPB VNC FP0 VSS sg13_hv_nmos w={4*unit_n} l=0.45e-6 ng=4
XPB VPB VPB VDD VDD sg13_hv_pmos w={4*unit_p} l=0.5e-6 ng=4
XSPB VPB EN VDD VDD sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1

* termination
XRTP INP VSS VSS rppd w=10e-6 l=1.65e-6 b=0
XRTN INN VSS VSS rppd w=10e-6 l=1.65e-6 b=0

* input pair
* Tie the pair's well to its sources: with the well at VDD the tail sat at 1.36 V instead of 0.74 V.
XTL TAIL VPB VDD VDD sg13_hv_pmos w={tail_current/10e-6*unit_p} l=0.5e-6 ng={max(1,floor(tail_current/10e-6*unit_p/8e-6))}
XINA FA INP TAIL TAIL sg13_hv_pmos w={width_in} l=0.4e-6 ng={max(1,floor(width_in/10e-6))}
XINB FB INN TAIL TAIL sg13_hv_pmos w={width_in} l=0.4e-6 ng={max(1,floor(width_in/10e-6))}

* fold sinks
* Widen the sinks by sink_scale: at 0.3 V drain they read about a tenth low against their diode.
XSKA FA VNB VSS VSS sg13_hv_nmos w={sink_scale*(tail_current/2+cascode_current)/10e-6*unit_n} l=1e-6 ng={max(1,floor((tail_current/2+cascode_current)/10e-6*unit_n/8e-6))}
XSKB FB VNB VSS VSS sg13_hv_nmos w={sink_scale*(tail_current/2+cascode_current)/10e-6*unit_n} l=1e-6 ng={max(1,floor((tail_current/2+cascode_current)/10e-6*unit_n/8e-6))}

* cascode bias
XVC0 VCN VPB VDD VDD sg13_hv_pmos w={unit_p} l=0.5e-6 ng=1
XVC1 VCN VCN VCR VSS sg13_hv_nmos w={width_cascode*10e-6/cascode_current} l=0.45e-6 ng=1
XVCR VCR VSS VSS rppd w=1e-6 l={30e3/260*1e-6} b=0
XSVC VCN ENB VSS VSS sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1

* cascodes
XCSA GNA VCN FA VSS sg13_hv_nmos w={width_cascode} l=0.45e-6 ng={max(1,floor(width_cascode/10e-6))}
XCSB GNB VCN FB VSS sg13_hv_nmos w={width_cascode} l=0.45e-6 ng={max(1,floor(width_cascode/10e-6))}

* top sources, fixed and trimmed
XTPA GPA VPB VDD VDD sg13_hv_pmos w={fixed_share*cascode_current/10e-6*unit_p} l=0.5e-6 ng={max(1,floor(fixed_share*cascode_current/10e-6*unit_p/8e-6))}
XTPB GPB VPB VDD VDD sg13_hv_pmos w={fixed_share*cascode_current/10e-6*unit_p} l=0.5e-6 ng={max(1,floor(fixed_share*cascode_current/10e-6*unit_p/8e-6))}
XTRA GPA ED VDD VDD sg13_hv_pmos w={cascode_current/error_current*unit_p} l=0.5e-6 ng={max(1,floor(cascode_current/error_current*unit_p/8e-6))}
XTRB GPB ED VDD VDD sg13_hv_pmos w={cascode_current/error_current*unit_p} l=0.5e-6 ng={max(1,floor(cascode_current/error_current*unit_p/8e-6))}

* floating class-AB control
XAPA GNA VABP GPA VDD sg13_hv_pmos w={width_ab_p} l=0.4e-6 ng={max(1,floor(width_ab_p/10e-6))}
XANA GPA VABN GNA VSS sg13_hv_nmos w={width_ab_n} l=0.45e-6 ng={max(1,floor(width_ab_n/10e-6))}
XAPB GNB VABP GPB VDD sg13_hv_pmos w={width_ab_p} l=0.4e-6 ng={max(1,floor(width_ab_p/10e-6))}
XANB GPB VABN GNB VSS sg13_hv_nmos w={width_ab_n} l=0.45e-6 ng={max(1,floor(width_ab_n/10e-6))}

* class-AB bias stacks
XSKN VABN VPB VDD VDD sg13_hv_pmos w={stack_current/10e-6*unit_p} l=0.5e-6 ng={max(1,floor(stack_current/10e-6*unit_p/8e-6))}
XSN2 VABN VABN SN1 VSS sg13_hv_nmos w={width_ab_n*stack_current/(cascode_current/2)} l=0.45e-6 ng={max(1,floor(width_ab_n*stack_current/(cascode_current/2)/10e-6+0.5))}
XSN1 SN1 SN1 VSS VSS sg13_hv_nmos w={width_out_n*stack_current/output_current} l=0.45e-6 ng={max(1,floor(width_out_n*stack_current/output_current/10e-6+0.5))}
XSKP0 SKP VNB VSS VSS sg13_hv_nmos w={stack_current/10e-6*unit_n} l=1e-6 ng={max(1,floor(stack_current/10e-6*unit_n/8e-6))}
XSKP1 VABP VNC SKP VSS sg13_hv_nmos w={stack_current/10e-6*unit_n} l=0.45e-6 ng={max(1,floor(stack_current/10e-6*unit_n/8e-6))}
XSP2 VABP VABP SP1 VDD sg13_hv_pmos w={width_ab_p*stack_current/(cascode_current/2)} l=0.4e-6 ng={max(1,floor(width_ab_p*stack_current/(cascode_current/2)/10e-6+0.5))}
XSP1 SP1 SP1 VDD VDD sg13_hv_pmos w={width_out_p*stack_current/output_current} l=0.4e-6 ng={max(1,floor(width_out_p*stack_current/output_current/10e-6+0.5))}

* gain-bounding resistors
XRDP GPA GPB VSS rppd w=1e-6 l={resistor_between/260*1e-6} b=0
XRDN GNA GNB VSS rppd w=1e-6 l={resistor_between/260*1e-6} b=0

* output devices
XONA OUTP GNA VSS VSS sg13_hv_nmos w={width_out_n} l=0.45e-6 ng={floor(width_out_n/10e-6)}
XOPA OUTP GPA VDD VDD sg13_hv_pmos w={width_out_p} l=0.4e-6 ng={floor(width_out_p/10e-6)}
XONB OUTN GNB VSS VSS sg13_hv_nmos w={width_out_n} l=0.45e-6 ng={floor(width_out_n/10e-6)}
XOPB OUTN GPB VDD VDD sg13_hv_pmos w={width_out_p} l=0.4e-6 ng={floor(width_out_p/10e-6)}

* power-down clamps
* Clamp the class-AB gate lines too: left floating they conduct between the clamped gate nodes.
* Hold the fold nodes at VSS as well: floating, they sat at 2.6 V and added about 7 ns to the enable at tt.
XCGPA GPA EN VDD VDD sg13_hv_pmos w=4e-6 l=0.4e-6 ng=1
XCGPB GPB EN VDD VDD sg13_hv_pmos w=4e-6 l=0.4e-6 ng=1
XCGNA GNA ENB VSS VSS sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1
XCGNB GNB ENB VSS VSS sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1
XCABP VABP EN VDD VDD sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1
XCABN VABN ENB VSS VSS sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1
XCFA FA ENB VSS VSS sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1
XCFB FB ENB VSS VSS sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1
XCED ED EN VDD VDD sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1

* common-mode reference
XSOC OCT ENB VDD VDD sg13_hv_pmos w=4e-6 l=0.4e-6 ng=1
XROT OCT VOCM VSS rppd w=0.5e-6 l={100e3/260*0.5e-6} b=0
XROB VOCM VSS VSS rppd w=0.5e-6 l={100e3/260*0.5e-6} b=0

* common-mode loop
XRSA OUTP VCMS VSS rppd w=1e-6 l={resistor_sense/260*1e-6} b=0
XRSB OUTN VCMS VSS rppd w=1e-6 l={resistor_sense/260*1e-6} b=0
XET0 ET0 VNB VSS VSS sg13_hv_nmos w={2*error_current/10e-6*unit_n} l=1e-6 ng=1
XET1 ET VNC ET0 VSS sg13_hv_nmos w={2*error_current/10e-6*unit_n} l=0.45e-6 ng=1
XE1 ED VCMS ET VSS sg13_hv_nmos w={width_error} l={length_error} ng=1
XE2 VDD VOCM ET VSS sg13_hv_nmos w={width_error} l={length_error} ng=1
XED ED ED VDD VDD sg13_hv_pmos w={unit_p} l=0.5e-6 ng=1

* common-mode compensation
* Split each capacitor between both outputs so that the differential signal sees no Miller gain; each gate node still carries twice the value to ground.
* At 0.05 pF, with an error pair of 8/0.45 um, the output common mode swung from 0.77 to 1.78 V at tt.
XCC1 OUTP GNA cap_cmim w={sqrt(compensation/1.5e-15)*1e-6} l={sqrt(compensation/1.5e-15)*1e-6}
XCC2 OUTN GNA cap_cmim w={sqrt(compensation/1.5e-15)*1e-6} l={sqrt(compensation/1.5e-15)*1e-6}
XCC3 OUTN GNB cap_cmim w={sqrt(compensation/1.5e-15)*1e-6} l={sqrt(compensation/1.5e-15)*1e-6}
XCC4 OUTP GNB cap_cmim w={sqrt(compensation/1.5e-15)*1e-6} l={sqrt(compensation/1.5e-15)*1e-6}
.ends
