.subckt loop_filter OUT VSS
* R1 40k, C1 18 pF, C2 0.7 pF. Acquisition slews at Icp/(C1+C2), and at a
* fixed crossover and zero that rate is fixed too, so the loop is placed at
* the highest crossover that f_ref/20 allows at the high-gain corner.
* Hand analysis with Icp and Kvco from the tune and vco benches (VCO
* extracted), the PFD's sampling delay T/2, 1 ns of pump delay, and R and C
* at the corner's own passive corner. Each line gives the lower margin over
* the corner's Kvco range:
*   tt                        5.11 uA, 14.6 to 15.7 MHz/V, 499 kHz, 53.6 deg
*   ss_cold                   4.63 uA, 13.3 to 14.0 MHz/V, 448 kHz, 55.7 deg
*   ss_cold at 85 C           4.63 uA, 12.9 to 13.4 MHz/V, 436 kHz, 55.5 deg
*   ff_hot                    5.45 uA, 15.4 to 16.8 MHz/V, 521 kHz, 50.3 deg
*   ff, 1.08 V, 85 C          5.00 uA, 17.5 to 19.7 MHz/V, 539 kHz, 50.6 deg
*   ss, fast passives, 85 C   4.75 uA, 17.0 to 18.0 MHz/V, 505 kHz, 49.9 deg
* Fast passives lower the margin because the zero moves up by about 23%.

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
