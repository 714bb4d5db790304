.subckt loop_filter OUT VSS
* R1 40k, C1 18 pF, C2 0.7 pF. Acquisition slews at Icp/(C1+C2), and at a
* fixed crossover and zero that rate is fixed too, so the loop is placed at
* the highest crossover that f_ref/20 allows at the high-gain corner.
* Hand analysis with Icp times Kvco from the tune and vco benches, the PFD's
* sampling delay T/2 and 1 ns of pump delay, nominal R and C:
*   tt       5.11 uA, 15.0 MHz/V   crossover 510 kHz   phase margin 53.8 deg
*   ss_cold  4.63 uA, 13.7 MHz/V   crossover 435 kHz   phase margin 52.2 deg
*   ss 85 C  4.63 uA, 12.7 MHz/V   crossover 409 kHz   phase margin 51.4 deg
*   ff_hot   5.45 uA, 16.2 MHz/V   crossover 577 kHz   phase margin 54.6 deg
* The res and cap corners move R and C by 10% each, which raises the margin
* at ss_cold and lowers the crossover at ff_hot.

* R1 (rppd, 260 ohm/sq, 154 squares)
XR1 OUT n1 VSS rppd w=1u l=154u

* C1 (four 54.8 um squares)
XC1a n1 VSS cap_cmim w=54.8u l=54.8u
XC1b n1 VSS cap_cmim w=54.8u l=54.8u
XC1c n1 VSS cap_cmim w=54.8u l=54.8u
XC1d n1 VSS cap_cmim w=54.8u l=54.8u

* C2
XC2 OUT VSS cap_cmim w=21.6u l=21.6u
.ends loop_filter
