.subckt loop_filter OUT VSS
* R1 30k, C1 29.4p, C2 1.18p: crossover near 400 kHz at Icp 5 uA and
* Kvco 15 MHz/V, at most f_ref/20 at the high-gain corner.

* R1 (rppd, 260 ohm/sq, 115 squares)
XR1 OUT n1 VSS rppd w=1u l=115u

* C1 (four 70 um squares)
XC1a n1 VSS cap_cmim w=70u l=70u
XC1b n1 VSS cap_cmim w=70u l=70u
XC1c n1 VSS cap_cmim w=70u l=70u
XC1d n1 VSS cap_cmim w=70u l=70u

* C2
XC2 OUT VSS cap_cmim w=28u l=28u
.ends loop_filter
