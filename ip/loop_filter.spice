.subckt loop_filter OUT VSS
* R1 40k, C1 18 pF, C2 0.7 pF. Acquisition slews at Icp/(C1+C2), and at a
* fixed crossover and zero that rate is fixed too, so the loop is placed at
* the highest crossover that f_ref/20 allows at the high-gain corner.
* Hand analysis with 1 ns of pump delay and the PFD's sampling delay T/2.
* Icp is the loop bench's at the CI corners and the tune bench's at the
* crossings, Kvco the vco bench's range (VCO extracted), and R and C those
* of the loop bench at the corner's passive corner. Each line gives the
* crossover at the high-gain end, against f_ref/20 = 600 kHz, and the lower
* margin over the Kvco range:
*   tt                        4.95 uA, 14.7 to 15.6 MHz/V, 510 kHz, 53.1 deg
*   ss_cold                   4.52 uA, 13.3 to 14.0 MHz/V, 452 kHz, 55.1 deg
*   ss_cold at 85 C           4.58 uA, 12.5 to 13.4 MHz/V, 440 kHz, 54.7 deg
*   ff_hot                    5.29 uA, 15.4 to 16.8 MHz/V, 547 kHz, 50.0 deg
*   ff, 1.08 V, 85 C          5.00 uA, 17.5 to 19.7 MHz/V, 595 kHz, 50.7 deg
*   ss, fast passives, -20 C  4.62 uA, 17.4 to 18.8 MHz/V, 536 kHz, 49.9 deg
*   ss, fast passives, 85 C   4.75 uA, 16.2 to 18.1 MHz/V, 531 kHz, 49.4 deg
*   ff, slow passives, -20 C  5.15 uA, 12.7 to 13.2 MHz/V, 480 kHz, 55.7 deg
*   ff, slow passives, 85 C   5.19 uA, 11.6 to 12.5 MHz/V, 460 kHz, 55.1 deg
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
